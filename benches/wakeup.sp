* wakeup.sp : Cliresa power-down release to the first valid crossing

* ---------------------------------------------------------------- parameters
.param pin_uw = 2.8  nreso = 4  zbias = 2
.param fsrc   = 50k
.param fclk   = 25.004Meg
.param lcoil  = 7.2m
.param rcoil  = {6.283185307*fsrc*lcoil/20}
.param tpd    = 40u
.param tstop  = {tpd + 230u}
.csparam pin_uw_c = {pin_uw}
.csparam fsrc_c   = {fsrc}
.csparam tstop_c  = {tstop}
.csparam tpd_c    = {tpd}
.csparam vlogic_c = {vlogic}

.include $ROOT/spice/cliresa.spice
.include $ROOT/build/seq/cliresa_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies
vbattery bsrc 0 {vdd}
rbattery bsrc vbat 100
cbattery vbat 0 100n
vvddl vddl 0 {vlogic}
vvclk vclk 0 {vlogic}

* ---------------------------------------------------------------- coil and tank
* PD is released while the tank is still building up, about a third of its
* steady amplitude, which is the slow side for the detector
vsrc  src 0 dc 0 ac 1 sin(0 30m {fsrc})
rcpl  src port 10
vcoil port coil_a 0
lcoil coil_a coil_b {lcoil}
rcoil coil_b vsw {rcoil}
cpsw  vsw 0 1p
cpc   vc 0 1p
crx   vc 0 1.4n

* ---------------------------------------------------------------- logic pins
vpd  pd_src 0 pwl(0 {vlogic} {tpd} {vlogic} {tpd+1n} 0)
rpd  pd_src pd 1k
vn0  n0_src 0 {vlogic*(nreso-2*floor(nreso/2))}
vn1  n1_src 0 {vlogic*(floor(nreso/2)-2*floor(nreso/4))}
vn2  n2_src 0 {vlogic*(floor(nreso/4)-2*floor(nreso/8))}
vn3  n3_src 0 {vlogic*floor(nreso/8)}
rn0  n0_src nreso0 1k
rn1  n1_src nreso1 1k
rn2  n2_src nreso2 1k
rn3  n3_src nreso3 1k
vz0  z0_src 0 {vlogic*(zbias-2*floor(zbias/2))}
vz1  z1_src 0 {vlogic*floor(zbias/2)}
rz0  z0_src zbias0 1k
rz1  z1_src zbias1 1k

* ---------------------------------------------------------------- detector clock
bclk clk_raw 0 v={v(chg) > 0.5*vlogic ? vlogic*0.5*(1+tanh(sin(6.283185307*fclk*time)/0.07)) : 0}
xclkbuf clk_raw 0 0 vclk vclk clk sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- receiver
xdut vbat vddl 0 vsw vc clk pd nreso0 nreso1 nreso2 nreso3 zbias0 zbias1
+    ready chg cliresa
cready ready 0 5f
cchg   chg 0 5f

.save v(vc) v(ready) v(pd) v(xdut.zc)

.control
ac lin 1 $&fsrc_c $&fsrc_c
let pin_unit = 0.5*real(v(port)*conj(i(vcoil)))
let amplitude = sqrt(pin_uw_c*1e-6/pin_unit)
alter @vsrc[sin] = [ 0 $&amplitude $&fsrc_c ]

tran 10n $&tstop_c 0 50n
let half = 0.5*vlogic_c
meas tran tready when v(ready)=$&half rise=1
let wakeup_us = (tready - tpd_c)*1e6
echo "wakeup_us = $&wakeup_us"
.endc
.end
