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

.PHONY: all netlists junctions cycle test signoff clean

all: netlists seq junctions

netlists: $(NETLISTS)

junctions: $(BUILD)/bench/junctions.inc

# ---------------------------------------------------------------- leaf cells
# xschem fails now and then without a user folder, so make one first
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) $(notdir $<)
	@test -s $@

# ---------------------------------------------------------------- bench support
$(BUILD)/bench/junctions.inc: spice/cliresa.spice $(NETLISTS) scripts/junctions.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/junctions.py --output $@ spice/cliresa.spice $(NETLISTS)

# ---------------------------------------------------------------- runs
cycle: all
	signoff sim signoff/cliresa.toml cycle --corner tt --samples 0 \
	  --at pin_uw=2.8 --at nreso=4 --at events=3

test: all
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- block fragments
-include mk/*.mk
