Cliresa vdet_offset testbench
* ---------------------------------------------------------------------------
* vdet_offset.sp : StrongARM threshold, energy, decision time, idle drain
* ---------------------------------------------------------------------------

* ------------------------------------------------------------ supplies
VBATT   battery 0      {vdd}
RBATT   battery vbat   100
CBATT   vbat    0      100n
VIBAT   vbat    vbat_in  0
VLOGIC  vddl_in 0      {vlogic}

* ------------------------------------------------------------ clock
* 25 MHz with 1 ns edges, stopped low after 5.2 us
VCKFREE clk_free 0     pulse(0 1 12n 1n 1n 19n 40n)
VCKGATE clk_gate 0     pwl(0 1  5.2u 1  5.201u 0)
BCLK    clk_s   0      V = {vlogic}*v(clk_free)*v(clk_gate)
RCLK    clk_s   clk    100

* ------------------------------------------------------------ switch node
* Ramp of 1 mV a clock period from 50 mV below VBAT, then 10 mV overdrive
* steps about the threshold held in vthr: below, above, below again. The
* first run steps about the design threshold of 21 mV, and the second about
* the threshold that the ramp of the first run found.
VSWS    vsw_r   0      pwl(0 {vdd-0.071}  10n {vdd-0.071}  4.81u {vdd+0.049}
+                          4.85u {vdd-0.010}  4.97u {vdd-0.010}  4.98u {vdd+0.010}
+                          5.09u {vdd+0.010}  5.10u {vdd-0.010}  6u {vdd-0.010})
VTHR    vsw_s   vsw_r  0.021
RSW     vsw_s   vsw    100

* ------------------------------------------------------------ comparator
XDET    vbat_in vddl_in 0 vsw clk below  cliresa_vdet
CLOAD   below   0      5f

* ------------------------------------------------------------ measures
.csparam vdd={vdd}
.csparam vlogic={vlogic}
.control
set num_threads=1
save vsw vbat below clk i(vibat) i(vlogic)
tran 0.2n 6u

let half = vdd/2
let power = v(vbat)*i(vibat) - vlogic*i(vlogic)

* threshold on the slow ramp
meas tran t_flip when v(below)=half fall=1 td=100n
meas tran vsw_flip find v(vsw) at=t_flip
meas tran vbat_flip find v(vbat) at=t_flip
let threshold_mv = (vsw_flip - vbat_flip)*1e3

* energy a comparison over 100 clocks, less the idle drain
meas tran idle_power avg power from=5.5u to=6u
meas tran ramp_energy integ power from=0.5u to=4.5u
let energy_pj = (ramp_energy - idle_power*4u)/100*1e12
let iq_na = idle_power/v(vbat)[0]*1e9

* decision time for 10 mV overdrive about the measured threshold, in a
* second run whose plot holds none of the vectors above
set threshold_mv = "$&threshold_mv"
set energy_pj = "$&energy_pj"
set iq_na = "$&iq_na"
let threshold = vsw_flip - vbat_flip
alter vthr dc = $&threshold
tran 0.2n 6u
let half = vdd/2
meas tran t_ck_up when v(clk)=vlogic/2 rise=1 td=4.99u
meas tran t_up when v(below)=half fall=1 td=4.99u
meas tran t_ck_dn when v(clk)=vlogic/2 rise=1 td=5.11u
meas tran t_dn when v(below)=half rise=1 td=5.11u
let decision_up = t_up - t_ck_up
let decision_dn = t_dn - t_ck_dn
let decision_ns = decision_up*1e9
if decision_dn > decision_up
  let decision_ns = decision_dn*1e9
end

echo "threshold_mv = $threshold_mv"
echo "energy_pj = $energy_pj"
echo "decision_ns = $&decision_ns"
echo "iq_na = $iq_na"
.endc

.end
