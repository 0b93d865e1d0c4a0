# ============================================================================
# synth_seq.tcl : Yosys synthesis of the sequencer onto sky130_fd_sc_hd
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  [expr {[info exists ::env(SEQ_NETLIST)] ? $::env(SEQ_NETLIST) : "build/seq/cliresa_seq.v"}]

# Clock gates, low-power cells and probes carry extra supply pins or sit idle
# in the netlist, so neither mapper may pick them. Every flop is a dfrtp, with
# an inverter where it takes a falling edge, because vddl_return forces the
# power-up state on that cell's storage nodes.
set dont_use {*__dlclkp* *__sdlclkp* *__lpflow* *__probe* *__clkdly* *__dlygate* \
              *__dlymetal* *__sdf* *__edf* *__sedf* *__macro* *__conb* *__dfbbn* *__dfbbp* \
              *__dfrtn* *__dfxbp* *__dfxtp* *__dfstp* *__dfsbp* *__dfrbp*}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

# ---------------------------------------------------------------- read
read_liberty -lib $liberty
read_verilog -sv rtl/cliresa_seq.sv
hierarchy -check -top cliresa_seq

# ---------------------------------------------------------------- generic
synth -top cliresa_seq -flatten
opt -full

# ---------------------------------------------------------------- map
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args

# dfflegalize leaves one reset gate per flop, so merge the copies
opt_merge -share_all
opt_clean -purge

# ---------------------------------------------------------------- write
setundef -zero
splitnets
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
