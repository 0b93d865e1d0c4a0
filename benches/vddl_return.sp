* vddl_return.sp : Cliresa logic rail returning with PD low and the field on

* ---------------------------------------------------------------- parameters
* state (0 or 1) comes from the row and sets every flip-flop at power-up.
* N_RESO 15 keeps the first event beyond the end of the run, so every SW1
* opening in the run comes from the power-up. The run ends 60 us after VDDL
* is back, about 20 us after READY, because at the tolerance that holds the
* flip-flops' state it costs about 5 minutes for every 50 us.
.param pin_uw = 2.8  nreso = 15  zbias = 2
.param tboost = 20u
.param tramp  = 40u
.param tstop  = {tramp + 10u + 60u}
.param vstore = 0.5

* ---------------------------------------------------------------- solver
* At the default tolerances, and still at trtol 1 with chgtol 1e-17, a
* flip-flop of the gate netlist changes state with its clock and inputs
* steady, its master latch flipping within one solver step while the ZCD
* switches. The tighter reltol holds every state, and the post script fails
* the run when a flip-flop output rises without a clock edge.
.option trtol=1 chgtol=1e-17 reltol=1e-4

.include $ROOT/spice/cliresa.spice
.include $ROOT/build/seq/cliresa_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/bench/junctions.inc

* ---------------------------------------------------------------- logic rail
* VDDL is absent at first and ramps up in 10 us, and the logic pins follow it
vvddl vddl 0 pwl(0 0 {tramp} 0 {tramp+10u} {vlogic})

* ---------------------------------------------------------------- battery, coil and tank
.include $ROOT/benches/receiver.inc

.csparam pin_uw_c = {pin_uw}
.csparam fsrc_c   = {fsrc}
.csparam tboost_c = {tboost}
.csparam tstop_c  = {tstop}

* ---------------------------------------------------------------- logic pins
* PD reads low, as an unprogrammed controller pin would; CLK idles low
rpd  pd  0 1k
rclk clk 0 1k

* ---------------------------------------------------------------- receiver
xdut vbat_pin vddl 0 vsw vc clk pd nreso0 nreso1 nreso2 nreso3 zbias0 zbias1
+    ready chg cliresa
cready ready 0 5f
cchg   chg 0 5f

* ---------------------------------------------------------------- flip-flop states
* The rail is at 0 V when the transient starts, so each flop's state is
* held as a charge imbalance of vstore on its master and slave latches,
* which lasts until the ramp and decides how each latch resolves. The post
* script fails the run when a slave does not start with the imbalance.
.include $ROOT/build/bench/seq_states.inc

.save v(port) i(vcoil) v(vc) v(vsw) v(vddl) v(ready) v(chg) v(xdut.zc) v(xdut.pd_bat) v(xdut.pd_ack)
.save v(xdut.open_bat) v(xdut.stop_bat) v(xdut.sw1_off_bat) v(xdut.sw2_on_bat)
.save v(xdut.open) v(xdut.stop) v(xdut.boost)

.control
* the kit diodes' near-zero series resistance leaves the matrix ill-conditioned
source $ROOT/build/bench/diodes.ngs

* ---------------------------------------------------------------- P_IN calibration
* VDDL is absent in the operating point, so PD_BAT is high and SW1 closed
ac lin 1 $&fsrc_c $&fsrc_c
let pin_unit = 0.5*real(v(port)*conj(i(vcoil)))
let amplitude = sqrt(pin_uw_c*1e-6/pin_unit)
set amplitude = "$&amplitude"

* ---------------------------------------------------------------- VDDL return
* The tank rings up at four times the calibrated amplitude until tboost, a
* zero of the source, and then runs at the calibrated amplitude. With the
* receiver's loaded time constant of about 65 us that puts it within about
* 10% of its steady swing when VDDL ramps, instead of after 200 us of
* ring-up. The post script prints the swing that VDDL meets.
let boosted = 4*amplitude
alter @vsrc[sin] = [ 0 $&boosted $&fsrc_c ]
stop when time > $&tboost_c
tran 50n $&tstop_c 0 200n
delete all
alter @vsrc[sin] = [ 0 $amplitude $&fsrc_c ]
resume
rusage all
write vddl_return.raw
.endc
.end
