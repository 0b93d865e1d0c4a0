* standby.sp : Cliresa battery drain in power-down

* ---------------------------------------------------------------- parameters
.param nreso    = 4  zbias = 2
.param tsettle  = 60u
.param twindow  = 20u

.include $ROOT/spice/cliresa.spice
.include $ROOT/build/seq/cosim/cliresa_seq_cosim.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- logic rail
vvddl vddl_src 0 {vlogic}
rvddl vddl_src vddl 10

* ---------------------------------------------------------------- battery, coil and tank
* the source amplitude stays at zero, so the tank is at rest
.include $ROOT/benches/receiver.inc

.csparam tsettle_c = {tsettle}
.csparam twindow_c = {twindow}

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

.save i(vbatm) v(xdut.pd_bat) v(xdut.sw2_on_bat) v(xdut.sw1_off_bat)

.control
* the kit diodes' near-zero series resistance leaves the matrix ill-conditioned
source $ROOT/build/bench/diodes.ngs

let tend = tsettle_c + twindow_c

* ---------------------------------------------------------------- power-down
tran 10n $&tend 0 200n
rusage all
meas tran ibat avg i(vbatm) from=$&tsettle_c to=$&tend
let drain_na = ibat*1e9
echo "drain_na = $&drain_na"

* ---------------------------------------------------------------- VDDL absent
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
