Cliresa lift_delay testbench
* ---------------------------------------------------------------------------
* lift_delay.sp : lift block with both switches and a tank stub
* ---------------------------------------------------------------------------

* ------------------------------------------------------------ battery
VBATT   battery 0      {vdd}
RBATT   battery vbat   100
CBATT   vbat    0      100n

* ------------------------------------------------------------ ammeters
VILIFT  vbat    vlift  0
VITANK  vbat    vtank  0

* ------------------------------------------------------------ tank stub
* Coil current: 113 uA for the lift. In the watchdog event it falls at about
* VBAT/L and reverses as the battery drives the coil, as in a receiver run
* without STOP. Then 5 uA, so the third event cannot lift and ends on the
* time-out.
ICOIL   0       vsw    pwl(0 0  5n 0  10n 113u  440n 113u  3.0u -300u
+                          3.90u -300u  3.91u 5u)
CSW     vsw     0      1.3p
CRX     vc      0      1.4n

* ------------------------------------------------------------ controls
* event 1 normal, event 2 without STOP, event 3 starved
VOPEN   open_s  0      pwl(0 0  20n 0  21n {vdd}  320n {vdd}  321n 0
+                          400n 0  401n {vdd}  3.8u {vdd}  3.801u 0
+                          4.0u 0  4.001u {vdd}  4.4u {vdd}  4.401u 0)
VSTOP   stop_s  0      pwl(0 0  250n 0  251n {vdd}  320n {vdd}  321n 0)
VPD     pd_s    0      0
ROPEN   open_s  open   100
RSTOP   stop_s  stop   100
RPD     pd_s    pd     100
IREF    iref    0      2n

* ------------------------------------------------------------ blocks
XLIFT   vlift 0 vsw iref pd open stop sw1_off sw2_on lifted done  cliresa_lift
XSW1    vtank 0 vsw vc sw1_off                                     cliresa_tank_switch
XSW2    vbat  0 vsw sw2_on                                         cliresa_charge_switch

* ------------------------------------------------------------ measures
.csparam vdd={vdd}
.control
set num_threads=1
save vsw vbat vlift vc sw1_off sw2_on lifted done stop xsw1.gate xsw2.gate i(vilift) i(vitank)
save xlift.rst_stack1 xlift.armg_stack1 xlift.sw1g_stack1 xlift.en_stack1
save xlift.timeout_source xlift.watchdog_source
tran 0.5n 4.6u

let half = vdd/2
let lift_power = v(vbat)*i(vilift)
let tank_power = v(vbat)*i(vitank)

* normal event
meas tran t_trip   when v(vsw)=v(vbat)-0.15 rise=1
meas tran t_sw2on  when v(xsw2.gate)=half fall=1
let trip_to_sw2_ns = (t_sw2on - t_trip)*1e9
meas tran vsw_peak max v(vsw) from=20n to=250n
meas tran vbat_at  find v(vbat) at=240n
let overshoot_mv = (vsw_peak - vbat_at)*1e3
meas tran t_stop   when v(stop)=half rise=1
meas tran t_sw2off when v(xsw2.gate)=half rise=1
meas tran t_sw1on  when v(xsw1.gate)=half rise=1 td=250n
let stop_to_sw2_ns = (t_sw2off - t_stop)*1e9
let stop_to_sw1_ns = (t_sw1on - t_sw2off)*1e9

* block energy over the normal event, less the idle drain
meas tran idle_power avg lift_power from=3.95u to=3.999u
meas tran lift_energy integ lift_power from=15n to=395n
let event_energy_pj = (lift_energy - idle_power*380n)*1e12
meas tran tank_energy integ tank_power from=15n to=395n
let sw1_driver_pj = tank_energy*1e12
let idle_na = idle_power/v(vbat)[0]*1e9

* event without STOP
meas tran t_wd_on  when v(xsw2.gate)=half fall=1 td=400n
meas tran t_wd_off when v(xsw2.gate)=half rise=1 td=500n
let watchdog_us = (t_wd_off - t_wd_on)*1e6
meas tran watchdog_current avg i(vilift) from=600n to=2.95u
let watchdog_vbat_na = watchdog_current*1e9

* starved event
meas tran t_open3  when v(xsw1.gate)=half fall=3
meas tran t_close3 when v(xsw1.gate)=half rise=3
let timeout_ns = (t_close3 - t_open3)*1e9

* SW2 command after each end, and through the starved event
let t_end1 = t_sw2off + 2n
let t_end2 = t_wd_off + 2n
meas tran sw2_after1 max v(sw2_on) from=$&t_end1 to=395n
meas tran sw2_after2 max v(sw2_on) from=$&t_end2 to=3.99u
meas tran sw2_after3 max v(sw2_on) from=4.0u to=4.6u
let sw2_after_end_v = max(max(sw2_after1, sw2_after2), sw2_after3)

* inner stack nodes, n+ against VSS and p+ against VBAT
let n_forward = max(max(-v(xlift.rst_stack1), -v(xlift.armg_stack1)), -v(xlift.sw1g_stack1))
let p_forward = max(max(v(xlift.en_stack1), v(xlift.timeout_source)), v(xlift.watchdog_source))
let inner_junction_mv = max(vecmax(n_forward), vecmax(p_forward - v(vlift)))*1e3

echo "trip_to_sw2_ns = $&trip_to_sw2_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "stop_to_sw2_ns = $&stop_to_sw2_ns"
echo "stop_to_sw1_ns = $&stop_to_sw1_ns"
echo "timeout_ns = $&timeout_ns"
echo "watchdog_us = $&watchdog_us"
echo "event_energy_pj = $&event_energy_pj"
echo "sw1_driver_pj = $&sw1_driver_pj"
echo "idle_na = $&idle_na"
echo "watchdog_vbat_na = $&watchdog_vbat_na"
echo "sw2_after_end_v = $&sw2_after_end_v"
echo "inner_junction_mv = $&inner_junction_mv"
.endc

.end
