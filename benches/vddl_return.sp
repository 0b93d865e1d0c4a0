* vddl_return.sp : Cliresa logic rail returning with PD low and the field on

* ---------------------------------------------------------------- parameters
.param pin_uw = 2.8  nreso = 4  zbias = 2
.param fsrc   = 50k
.param lcoil  = 7.2m
.param rcoil  = {6.283185307*fsrc*lcoil/20}
.param tramp  = 30u
.param tstop  = {tramp + 200u}
.csparam pin_uw_c = {pin_uw}
.csparam fsrc_c   = {fsrc}
.csparam tstop_c  = {tstop}
.csparam tramp_c  = {tramp}
.csparam vlogic_c = {vlogic}

.include $ROOT/spice/cliresa.spice
.include $ROOT/build/seq/cliresa_seq.spice
.include $ROOT/build/bench/junctions.inc

* ---------------------------------------------------------------- supplies
* VDDL is absent at first and ramps up in 10 us; the logic pins follow it, so
* PD reads low as an unprogrammed controller pin would
vbattery bsrc 0 {vdd}
rbattery bsrc vbat 100
cbattery vbat 0 100n
vvddl    vddl 0 pwl(0 0 {tramp} 0 {tramp+10u} {vlogic})

* ---------------------------------------------------------------- coil and tank
vsrc  src 0 dc 0 ac 1 sin(0 30m {fsrc})
rcpl  src port 10
vcoil port coil_a 0
lcoil coil_a coil_b {lcoil}
rcoil coil_b vsw {rcoil}
cpsw  vsw 0 1p
cpc   vc 0 1p
crx   vc 0 1.4n

* ---------------------------------------------------------------- logic pins
rpd  pd 0 1k
rn0  nreso0 0 1k
rn1  nreso1 0 1k
rn2  nreso2 vddl 1k
rn3  nreso3 0 1k
rz0  zbias0 0 1k
rz1  zbias1 vddl 1k
rclk clk 0 1k

xdut vbat vddl 0 vsw vc clk pd nreso0 nreso1 nreso2 nreso3 zbias0 zbias1
+    ready chg cliresa
cready ready 0 5f
cchg   chg 0 5f

.save v(vc) v(vsw) v(ready) v(chg) v(xdut.sw1_off_bat)

.control
ac lin 1 $&fsrc_c $&fsrc_c
let pin_unit = 0.5*real(v(port)*conj(i(vcoil)))
let amplitude = sqrt(pin_uw_c*1e-6/pin_unit)
alter @vsrc[sin] = [ 0 $&amplitude $&fsrc_c ]

tran 50n $&tstop_c 0 200n
meas tran vfwd_peak max v(vfwd)
let vfwd_mv = vfwd_peak*1000
echo "vfwd_mv = $&vfwd_mv"

* SW1 must stay closed until the sequencer has woken and counted N_RESO
* crossings; an opening before READY is a start from a random state
let half = 0.5*vlogic_c
meas tran tready when v(ready)=$&half rise=1
meas tran topen when v(xdut.sw1_off_bat)=1.5 rise=1
let early = topen < tready
echo "early_opens = $&early"
let ready_us = (tready - tramp_c)*1e6
echo "ready_after_vddl_us = $&ready_us"
.endc
.end
