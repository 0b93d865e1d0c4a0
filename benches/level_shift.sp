* level_shift.sp : delay, idle drain and junction bias of the level shifters
* ============================================================================

* ---------------------------------------------------------------- supplies
* each shifter has its own rails, so every drain is read alone
Vbat_up    bat_up    0  {vdd}
Vlogic_up  logic_up  0  {vlogic}
Vbat_off   bat_off   0  {vdd}
Vlogic_off logic_off 0  0
Vlogic_dn  logic_dn  0  {vlogic}

* ---------------------------------------------------------------- stimulus
* logic pins come through 1 kohm, VBAT-domain pins from a 3 kohm latch driver,
* both with 1 ns edges; IN_BAT then ramps up and down over 1 us each
Vin_up  in_up_src 0  PULSE(0 {vlogic} 100n 1n 1n 499n 2000n)
Rin_up  in_up_src in_up  1k
Vin_dn  in_dn_src 0  PWL(0 0  100n 0  101n {vdd}  600n {vdd}  601n 0
+                        1200n 0  2200n {vdd}  2700n {vdd}  3700n 0)
Rin_dn  in_dn_src in_dn  3k

* ---------------------------------------------------------------- shifters
Xup   bat_up  logic_up  0 in_up out_up   cliresa_level_up
Xoff  bat_off logic_off 0 0     out_off  cliresa_level_up
Xdn   logic_dn 0 in_dn out_dn            cliresa_level_down

* loads, wire and gate estimates
Cup   out_up  0  10f
Coff  out_off 0  10f
Cdn   out_dn  0  10f

* ---------------------------------------------------------------- junction monitor
* forward voltage of every drain, source and well junction, NMOS bodies on ground
Bfwd_up  fwd_up  0  V = {max(max(max(-v(xup.in_b), -v(xup.latch_a)), max(-v(xup.latch_b), -v(xup.absent))),
+   max(max(-v(out_up), v(xup.in_b) - v(logic_up)),
+   max(max(v(xup.latch_a) - v(bat_up), v(xup.latch_b) - v(bat_up)),
+       max(v(xup.absent) - v(bat_up), v(out_up) - v(bat_up)))))}
Bfwd_off fwd_off 0  V = {max(max(max(-v(xoff.in_b), -v(xoff.latch_a)), max(-v(xoff.latch_b), -v(xoff.absent))),
+   max(max(-v(out_off), v(xoff.in_b) - v(logic_off)),
+   max(max(v(xoff.latch_a) - v(bat_off), v(xoff.latch_b) - v(bat_off)),
+       max(v(xoff.absent) - v(bat_off), v(out_off) - v(bat_off)))))}
Bfwd_dn  fwd_dn  0  V = {max(max(-v(xdn.in_b), -v(out_dn)),
+   max(v(xdn.in_b) - v(logic_dn), v(out_dn) - v(logic_dn)))}
Bfwd     fwd     0  V = {max(max(v(fwd_up), v(fwd_off)), v(fwd_dn))}

.csparam vdd_c    = {vdd}
.csparam vlogic_c = {vlogic}

.control
set num_threads=1
save v(in_up) v(out_up) v(in_dn) v(out_dn) v(out_off) v(fwd) i(Vbat_up) i(Vbat_off) i(Vlogic_dn)
tran 0.05n 4000n

* ---------------------------------------------------------------- delays
let up_mid  = vlogic_c / 2
let bat_mid = vdd_c / 2
meas tran up_in_rise   when v(in_up)=$&up_mid rise=1
meas tran up_out_rise  when v(out_up)=$&bat_mid rise=1
meas tran up_in_fall   when v(in_up)=$&up_mid fall=1
meas tran up_out_fall  when v(out_up)=$&bat_mid fall=1
meas tran dn_in_rise   when v(in_dn)=$&bat_mid rise=1
meas tran dn_out_rise  when v(out_dn)=$&up_mid rise=1
meas tran dn_in_fall   when v(in_dn)=$&bat_mid fall=1
meas tran dn_out_fall  when v(out_dn)=$&up_mid fall=1
let up_delay_ns   = 1e9 * max(vecmax(up_out_rise - up_in_rise), vecmax(up_out_fall - up_in_fall))
let down_delay_ns = 1e9 * max(vecmax(dn_out_rise - dn_in_rise), vecmax(dn_out_fall - dn_in_fall))

* ---------------------------------------------------------------- idle drain
* windows start 300 ns after each edge
meas tran up_high   avg i(Vbat_up)   from=400n to=590n
meas tran up_low    avg i(Vbat_up)   from=900n to=1090n
meas tran off_drain avg i(Vbat_off)  from=400n to=1090n
meas tran off_out   avg v(out_off)   from=400n to=1090n
meas tran dn_high   avg i(Vlogic_dn) from=400n to=590n
meas tran dn_low    avg i(Vlogic_dn) from=900n to=1090n
let up_static_na    = 1e9 * max(abs(up_high), abs(up_low))
let up_novddl_na    = 1e9 * abs(off_drain)
let up_novddl_out_v = off_out
let down_static_na  = 1e9 * max(abs(dn_high), abs(dn_low))

* ---------------------------------------------------------------- slow input
* output edges are counted across the mid level within each 1.5 us ramp window
let out_high  = v(out_dn) gt up_mid
let points    = length(out_high)
let flips     = abs(out_high[1,points-1] - out_high[0,points-2])
let rise_win  = (time[1,points-1] gt 1150n) * (time[1,points-1] lt 2650n)
let fall_win  = (time[1,points-1] gt 2650n) * (time[1,points-1] lt 4000n)
let rise_glitches = mean(flips * rise_win) * length(flips)
let fall_glitches = mean(flips * fall_win) * length(flips)
let down_ramp_glitches = max(rise_glitches, fall_glitches)
meas tran ramp_rise_charge integ i(Vlogic_dn) from=1150n to=2650n
meas tran ramp_fall_charge integ i(Vlogic_dn) from=2650n to=4000n
let down_ramp_energy_pj = 1e12 * vlogic_c * max(abs(ramp_rise_charge), abs(ramp_fall_charge))

* ---------------------------------------------------------------- junctions
meas tran fwd_peak max v(fwd)
let vfwd_mv = 1000 * fwd_peak

* ---------------------------------------------------------------- results
print up_delay_ns down_delay_ns up_static_na up_novddl_na up_novddl_out_v down_static_na
print vfwd_mv down_ramp_glitches down_ramp_energy_pj rise_glitches fall_glitches
.endc

.end
