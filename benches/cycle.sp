* cycle.sp : Cliresa charge events at a set received power

* ---------------------------------------------------------------- parameters
.param zbias  = 2
.param fsrc   = 50k
.param fclk   = 25.004Meg
.param lcoil  = 7.2m
.param rcoil  = {6.283185307*fsrc*lcoil/20}
.param tpd    = 5u
.param twake  = 100u
.param tstop  = {tpd + twake + (events+1)*nreso/fsrc + 30u}
.csparam pin_uw_c = {pin_uw}
.csparam fsrc_c   = {fsrc}
.csparam tstop_c  = {tstop}
.csparam events_c = {events}

.include $ROOT/spice/cliresa.spice
.include $ROOT/build/seq/cliresa_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/bench/junctions.inc

* ---------------------------------------------------------------- battery
vbattery bsrc 0 {vdd}
rbattery bsrc vbat 100
cbattery vbat 0 100n
vbatm    vbat vbat_pin 0

* ---------------------------------------------------------------- logic rail
vvddl vddl 0 {vlogic}
vvclk vclk 0 {vlogic}

* ---------------------------------------------------------------- coil and tank
* the amplitude is set in .control from an AC run with the receiver off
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
* free-running source, not locked to the field, so its phase walks across the
* events; it is held low while CHG is low, which also keeps the simulator from
* stepping on idle clock edges
bclk clk_raw 0 v={v(chg) > 0.5*vlogic ? vlogic*0.5*(1+tanh(sin(6.283185307*fclk*time)/0.07)) : 0}
xclkbuf clk_raw 0 0 vclk vclk clk sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- receiver
xdut vbat_pin vddl 0 vsw vc clk pd nreso0 nreso1 nreso2 nreso3 zbias0 zbias1
+    ready chg cliresa
cready ready 0 5f
cchg   chg 0 5f

* ---------------------------------------------------------------- integrators
* energies in pJ and charges in pC, each a current into 1 F; the currents are
* held at zero in the operating point so the integrator nodes start at 0 V
bein  0 ein  i={(time>0)*1e12*v(port)*i(vcoil)}
bebat 0 ebat i={-(time>0)*1e12*v(vbat)*i(vbatm)}
bevdd 0 evdd i={-(time>0)*1e12*vlogic*i(vvddl)}
beclk 0 eclk i={-(time>0)*1e12*vlogic*i(vvclk)}
bqpin 0 qpin i={-(time>0)*1e12*i(vbatm)}
* SW2 current is the coil current less the switch node's 1.3 pF charging
bisw2 isw2 0 v={(v(xdut.sw2_on_bat) > 0.5*vdd) ? i(vcoil)-1.3p*ddt(v(vsw)) : 0}
bqfwd 0 qfwd i={(time>0)*1e12*max(v(isw2),0)}
bqrev 0 qrev i={(time>0)*1e12*max(-v(isw2),0)}
cein  ein  0 1
cebat ebat 0 1
cevdd evdd 0 1
ceclk eclk 0 1
cqpin qpin 0 1
cqfwd qfwd 0 1
cqrev qrev 0 1
rein  ein  0 1T
rebat ebat 0 1T
revdd evdd 0 1T
reclk eclk 0 1T
rqpin qpin 0 1T
rqfwd qfwd 0 1T
rqrev qrev 0 1T

.save v(port) i(vcoil) v(vc) v(vsw) v(chg) v(ready) v(xdut.zc) v(xdut.sw2_on_bat)
.save v(ein) v(ebat) v(evdd) v(eclk) v(qpin) v(qfwd) v(qrev)

.control
* ---------------------------------------------------------------- P_IN calibration
ac lin 1 $&fsrc_c $&fsrc_c
let pin_unit = 0.5*real(v(port)*conj(i(vcoil)))
let amplitude = sqrt(pin_uw_c*1e-6/pin_unit)
let amplitude_mv = amplitude*1000
print amplitude_mv
alter @vsrc[sin] = [ 0 $&amplitude $&fsrc_c ]

* ---------------------------------------------------------------- events
tran 50n $&tstop_c 0 200n
write cycle.raw v(vc) v(vsw) v(chg) v(ready) v(xdut.zc) v(xdut.sw2_on_bat) v(ein) v(ebat) v(evdd) v(eclk) v(qpin) v(qfwd) v(qrev) v(vfwd)
.endc
.end
