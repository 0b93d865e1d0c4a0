* standby.sp : Cliresa battery drain in power-down

.param tsettle = 60u
.param twindow = 20u
.csparam tsettle_c = {tsettle}
.csparam twindow_c = {twindow}

.include $ROOT/spice/cliresa.spice
.include $ROOT/build/seq/cliresa_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies
vbattery bsrc 0 {vdd}
rbattery bsrc vbat 100
cbattery vbat 0 100n
vbatm    vbat vbat_pin 0
vvddl    vddl_src 0 {vlogic}
rvddl    vddl_src vddl 10

* ---------------------------------------------------------------- tank at rest
lcoil vsw port 7.2m
rport port 0 113
cpsw  vsw 0 1p
cpc   vc 0 1p
crx   vc 0 1.4n

* ---------------------------------------------------------------- logic pins
* PD is driven from the logic rail, so it is absent with VDDL too
vpd  pd_src 0 {vlogic}
rpd  pd_src pd 1k
rn0  nreso0 0 1k
rn1  nreso1 0 1k
rn2  nreso2 0 1k
rn3  nreso3 0 1k
rz0  zbias0 0 1k
rz1  zbias1 0 1k
rclk clk 0 1k

xdut vbat_pin vddl 0 vsw vc clk pd nreso0 nreso1 nreso2 nreso3 zbias0 zbias1
+    ready chg cliresa
cready ready 0 5f
cchg   chg 0 5f

.save i(vbatm) v(xdut.pd_bat) v(xdut.sw2_on_bat) v(xdut.sw1_off_bat)

.control
let tend = tsettle_c + twindow_c
tran 10n $&tend 0 200n
meas tran ibat avg i(vbatm) from=$&tsettle_c to=$&tend
let drain_na = ibat*1e9
echo "drain_na = $&drain_na"

alter vvddl dc = 0
alter vpd dc = 0
tran 10n $&tend 0 200n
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
