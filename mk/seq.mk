# ----------------------------------------------------------------------------
# seq.mk : sequencer synthesis, gate netlist and smoke tests
# ----------------------------------------------------------------------------

SEQ_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_PORTS   := VDDL VSS clk pd pd_ack nreso_0 nreso_1 nreso_2 nreso_3 zc lifted \
               done below ready chg open stop boost clk_det
SEQ_TEST    := tests/seq_smoke_tb.sv

SEQ_COSIM   := $(BUILD)/seq/cosim

.PHONY: seq seq-smoke seq-smoke-gates

seq: $(BUILD)/seq/cliresa_seq.spice $(SEQ_COSIM)/cliresa_seq_cosim.so \
     $(SEQ_COSIM)/cliresa_seq_cosim.spice

# ---------------------------------------------------------------- synthesis
# abc writes its scratch files under TMPDIR
$(BUILD)/seq/cliresa_seq.v: rtl/cliresa_seq.sv scripts/synth_seq.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp SEQ_NETLIST=$@ yosys -q -l $(BUILD)/seq/yosys.log -c scripts/synth_seq.tcl

$(BUILD)/seq/cliresa_seq.spice: $(BUILD)/seq/cliresa_seq.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $@ \
	  --library $(SEQ_LIBRARY)/spice/sky130_fd_sc_hd.spice --ports "$(SEQ_PORTS)"

# ---------------------------------------------------------------- co-simulated view
# vlnggen names the library after the first .v source and builds in the
# current folder
$(SEQ_COSIM)/cliresa_seq_cosim.so: benches/cosim/cliresa_seq_cosim.v rtl/cliresa_seq.sv
	@mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && ngspice -b -- vlnggen $(abspath $^) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@if grep -q '%Error' $(dir $@)vlnggen.log || ! test -s $@; then \
	  cat $(dir $@)vlnggen.log; echo "vlnggen failed" >&2; exit 1; fi

$(SEQ_COSIM)/cliresa_seq_cosim.spice: $(BUILD)/seq/cliresa_seq.spice scripts/cosim_view.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/cosim_view.py $< $@ \
	  --cells $(SEQ_LIBRARY)/spice/sky130_fd_sc_hd.spice \
	  --liberty $(SEQ_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	  --library '$$ROOT/$(SEQ_COSIM)/cliresa_seq_cosim.so'

# ---------------------------------------------------------------- smoke tests
seq-smoke: rtl/cliresa_seq.sv $(SEQ_TEST)
	@mkdir -p $(BUILD)/seq
	iverilog -g2012 -o $(BUILD)/seq/smoke_rtl.vvp $(SEQ_TEST) rtl/cliresa_seq.sv
	vvp -n $(BUILD)/seq/smoke_rtl.vvp | tee $(BUILD)/seq/smoke_rtl.log
	@grep -q '^PASS' $(BUILD)/seq/smoke_rtl.log

seq-smoke-gates: $(BUILD)/seq/cliresa_seq.v $(SEQ_TEST)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o $(BUILD)/seq/smoke_gates.vvp \
	  $(SEQ_TEST) $< $(SEQ_LIBRARY)/verilog/primitives.v $(SEQ_LIBRARY)/verilog/sky130_fd_sc_hd.v
	vvp -n $(BUILD)/seq/smoke_gates.vvp | tee $(BUILD)/seq/smoke_gates.log
	@grep -q '^PASS' $(BUILD)/seq/smoke_gates.log
