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

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# ---------------------------------------------------------------- leaf cells
# xschem fails now and then without a user folder, so make one first
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) $(notdir $<)
	@test -s $@

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- block fragments
-include mk/*.mk
