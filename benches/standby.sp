* standby.sp : Cliresa battery drain in power-down

* ---------------------------------------------------------------- parameters
.param nreso    = 4  zbias = 2
.param tsettle  = 60u
.param twindow  = 20u
.param pin_uw   = 2.8
.param tboost   = 20u
.param tring    = 300u
.param tcycles  = 100u

.include $ROOT/spice/cliresa.spice
.include $ROOT/build/seq/cosim/cliresa_seq_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- logic rail
vvddl vddl_src 0 {vlogic}
rvddl vddl_src vddl 10

* ---------------------------------------------------------------- battery, coil and tank
.include $ROOT/benches/receiver.inc

.csparam tsettle_c = {tsettle}
.csparam twindow_c = {twindow}
.csparam pin_uw_c  = {pin_uw}
.csparam fsrc_c    = {fsrc}
.csparam tboost_c  = {tboost}
.csparam tring_c   = {tring}
.csparam tcycles_c = {tcycles}

* ---------------------------------------------------------------- power-down
* PD is driven from the logic rail, so it is absent with VDDL too
vpd pd_src 0 {vlogic}
rpd pd_src pd 1k
rclk clk 0 1k

* ---------------------------------------------------------------- receiver
xdut vbat_pin vddl 0 vsw vc clk pd nreso0 nreso1 nreso2 nreso3 zbias0 zbias1
+    ready chg cliresa
cready ready 0 5f
cchg   chg 0 5f

.save i(vbatm) v(port) i(vcoil) v(vc) v(xdut.pd_bat) v(xdut.sw2_on_bat) v(xdut.sw1_off_bat)

.control
* the kit diodes' near-zero series resistance leaves the matrix ill-conditioned
source $ROOT/build/bench/diodes.ngs

let tend = tsettle_c + twindow_c

* ---------------------------------------------------------------- power-down, tank at rest
tran 10n $&tend 0 200n
rusage all
meas tran ibat avg i(vbatm) from=$&tsettle_c to=$&tend
let drain_na = ibat*1e9
echo "drain_na = $&drain_na"

* ---------------------------------------------------------------- power-down, field on
* PD is high in the operating point, so the receiver is off and SW1 closed.
* The tank rings up at five times the calibrated amplitude until tboost, a
* zero of the source, then runs at the calibrated amplitude. A subthreshold
* drain rises steeply with the swing, so it is taken over five whole tank
* cycles from tring, and only where VC's swing is within 1 % of the steady
* swing of the AC run.
ac lin 1 $&fsrc_c $&fsrc_c
let pin_unit  = 0.5*real(v(port)*conj(i(vcoil)))
let amplitude = sqrt(pin_uw_c*1e-6/pin_unit)
let vc_steady = abs(v(vc))*amplitude
let tfield    = tring_c + tcycles_c
let boosted   = 5*amplitude
set amplitude = "$&amplitude"
set vc_steady = "$&vc_steady"
set tfield    = "$&tfield"
alter @vsrc[sin] = [ 0 $&boosted $&fsrc_c ]
stop when time > $&tboost_c
tran 10n $tfield 0 200n
delete all
alter @vsrc[sin] = [ 0 $amplitude $&fsrc_c ]
resume
rusage all
meas tran ibatf avg i(vbatm) from=$&tring_c to=$tfield
meas tran vcmax max v(vc) from=$&tring_c to=$tfield
meas tran vcmin min v(vc) from=$&tring_c to=$tfield
let vc_swing_pct = 100*(vcmax - vcmin)/(2*$vc_steady)
let drain_field_na = ibatf*1e9
echo "field_vc_peak_v = $&vcmax"
echo "field_vc_swing_pct = $&vc_swing_pct"
if abs(vc_swing_pct - 100) > 1
  echo "standby: VC's swing is $&vc_swing_pct % of its steady swing"
else
  echo "drain_field_na = $&drain_field_na"
end
alter @vsrc[sin] = [ 0 0 $&fsrc_c ]

* ---------------------------------------------------------------- VDDL absent as VBAT rises
* The co-simulated sequencer has no supply and keeps its state when VDDL
* falls. Its outputs come from kit buffers on VDDL, so with the rail at 0 V
* they sit low whatever that state is, as those of an unpowered gate netlist
* would. The drain below therefore holds for both views. The state that the
* flip-flops take when VDDL returns is shown by vddl_return instead.
alter vvddl dc = 0
alter vpd dc = 0
tran 10n $&tend 0 200n
rusage all
meas tran ibat0 avg i(vbatm) from=$&tsettle_c to=$&tend
meas tran pdbat0 find v(xdut.pd_bat) at=$&tend
meas tran sw2on0 find v(xdut.sw2_on_bat) at=$&tend
meas tran sw1off0 find v(xdut.sw1_off_bat) at=$&tend
let drain_novddl_na = ibat0*1e9
echo "drain_novddl_na = $&drain_novddl_na"
echo "novddl_pd_bat_v = $&pdbat0"
echo "novddl_sw2_on_v = $&sw2on0"
echo "novddl_sw1_off_v = $&sw1off0"
.endc
.end
