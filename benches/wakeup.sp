* wakeup.sp : Cliresa power-down release to the first valid crossing

* ---------------------------------------------------------------- parameters
.param pin_uw = 2.8  nreso = 4  zbias = 2
.param fclk   = 25.004Meg
.param tpd    = 40u
.param tstop  = {tpd + 230u}

.include $ROOT/spice/cliresa.spice
.include $ROOT/build/seq/cosim/cliresa_seq_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- logic rail
vvddl vddl 0 {vlogic}
vvclk vclk 0 {vlogic}

* ---------------------------------------------------------------- battery, coil and tank
.include $ROOT/benches/receiver.inc

.csparam pin_uw_c = {pin_uw}
.csparam fsrc_c   = {fsrc}
.csparam tstop_c  = {tstop}
.csparam tpd_c    = {tpd}
.csparam vlogic_c = {vlogic}

* ---------------------------------------------------------------- power-down
* PD is released while the tank is still ringing up from rest, at about a
* third of its steady amplitude, which is the slow side for the detector
vpd pd_src 0 pwl(0 {vlogic} {tpd} {vlogic} {tpd+1n} 0)
rpd pd_src pd 1k

* ---------------------------------------------------------------- detector clock
bclk    clk_raw 0 v={v(chg) > 0.5*vlogic ? vlogic*0.5*(1+tanh(sin(6.283185307*fclk*time)/0.07)) : 0}
xclkbuf clk_raw 0 0 vclk vclk clk sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- receiver
xdut vbat_pin vddl 0 vsw vc clk pd nreso0 nreso1 nreso2 nreso3 zbias0 zbias1
+    ready chg cliresa
cready ready 0 5f
cchg   chg 0 5f

.save v(port) i(vcoil) v(vc) v(vsw) v(pd) v(ready) v(chg) v(xdut.zc) v(xdut.pd_ack)
.save v(xdut.pd_bat) v(xdut.sw1_off_bat) v(xdut.sw2_on_bat)

.control
* the kit diodes' near-zero series resistance leaves the matrix ill-conditioned
source $ROOT/build/bench/diodes.ngs

* ---------------------------------------------------------------- P_IN calibration
* PD is high in the operating point, so the receiver is off and SW1 closed
ac lin 1 $&fsrc_c $&fsrc_c
let pin_unit = 0.5*real(v(port)*conj(i(vcoil)))
let amplitude = sqrt(pin_uw_c*1e-6/pin_unit)
alter @vsrc[sin] = [ 0 $&amplitude $&fsrc_c ]

* ---------------------------------------------------------------- wake-up
tran 10n $&tstop_c 0 50n
rusage all
write wakeup.raw

* The figure runs from PD falling to READY rising. It spans the up-shift of
* PD to PD_BAT, the bias start-up, the down-shift of PD_BAT that releases the
* sequencer's reset, and the two rising zc edges that the sequencer counts in
* WAKE. The crossing after READY is the first one counted towards N_RESO.
* READY is a valid decision only if it rises within a quarter period of a
* rising VC crossing, before VC peaks, because a ZCD pulse at PD release can
* also be counted. Every time starts negative, so a missing edge or a false
* decision leaves no number.
let half    = 0.5*vlogic_c
let quarter = 0.25/fsrc_c
let tready  = -1
let tcross  = -1
meas tran tready when v(ready)=$&half rise=1 from=$&tpd_c
if tready < 0
  echo "wakeup: READY did not rise by the end of the run"
else
  meas tran tcross when v(vc)=0 rise=last from=$&tpd_c to=$&tready
  let lag = tready - tcross
  if tcross < 0
    echo "wakeup: no rising VC crossing between PD release and READY"
  else
    let wakeup_lag_us = lag*1e6
    echo "wakeup_lag_us = $&wakeup_lag_us"
    if lag > quarter
      echo "wakeup: READY rose $&wakeup_lag_us us after the last rising VC crossing"
    else
      let wakeup_us = (tready - tpd_c)*1e6
      echo "wakeup_us = $&wakeup_us"
    end
  end
end
.endc
.end
