# ----------------------------------------------------------------------------
# Makefile : build the Cliresa receiver views from source
# ----------------------------------------------------------------------------

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
BUILD    := build

LEAVES := cliresa_bias cliresa_zcd cliresa_vdet cliresa_lift \
          cliresa_tank_switch cliresa_charge_switch \
          cliresa_level_up cliresa_level_down

NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all setup netlists junctions metered states cycle test clean

all: netlists seq junctions metered states

netlists: $(NETLISTS)

junctions: $(BUILD)/bench/junctions.inc $(BUILD)/bench/junctions.tsv \
           $(BUILD)/bench/zcd_junctions.inc

metered: $(BUILD)/bench/cliresa_metered.spice $(BUILD)/bench/diodes.ngs

states: $(BUILD)/bench/seq_states.inc

# ---------------------------------------------------------------- set-up
# the EDA tools and the PDK come with the machine image; a missing one fails
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -q >/dev/null
	DEBIAN_FRONTEND=noninteractive apt-get install -y -q make rsync patch g++ >/dev/null
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	@for tool in ngspice xschem yosys iverilog verilator g++ make signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/sky130A || { echo "setup: sky130A is not under PDK_ROOT" >&2; exit 1; }

# ---------------------------------------------------------------- leaf cells
# xschem fails now and then without a user folder, so make one first
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) $(notdir $<)
	@test -s $@

# ---------------------------------------------------------------- bench support
$(BUILD)/bench/junctions.inc $(BUILD)/bench/junctions.tsv &: spice/cliresa.spice $(NETLISTS) scripts/junctions.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/junctions.py --output $(BUILD)/bench/junctions.inc \
	  --table $(BUILD)/bench/junctions.tsv spice/cliresa.spice $(NETLISTS)

$(BUILD)/bench/zcd_junctions.inc: benches/zcd_delay.sp $(BUILD)/xschem/cliresa_zcd.spice scripts/junctions.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/junctions.py --deck benches/zcd_delay.sp --instance xzcd \
	  --monitor $@ $(BUILD)/xschem/cliresa_zcd.spice

$(BUILD)/bench/diodes.ngs: spice/cliresa.spice $(NETLISTS) scripts/kit_diodes.py scripts/junctions.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/kit_diodes.py --output $@ \
	  --models $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_diodes.spice \
	  spice/cliresa.spice $(NETLISTS)

$(BUILD)/bench/seq_states.inc: $(BUILD)/seq/cliresa_seq.spice scripts/seq_states.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/seq_states.py $< $@

$(BUILD)/bench/cliresa_metered.spice: spice/cliresa.spice scripts/metered_top.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/metered_top.py $< $@ --saves $(BUILD)/bench/meters.inc

# ---------------------------------------------------------------- runs
cycle: all
	signoff sim signoff/cliresa.toml cycle --corner tt --samples 0 \
	  --at pin_uw=2.8 --at nreso=4 --at events=3

# the smoke test runs on the RTL that the receiver benches co-simulate and on
# the gate netlist that the replay simulates, so both views agree
test: all seq-smoke seq-smoke-gates
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- block fragments
-include mk/*.mk
