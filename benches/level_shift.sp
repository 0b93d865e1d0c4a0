* level_shift.sp : delay and idle drain of the level shifters
* ============================================================================

* ---------------------------------------------------------------- supplies
* each shifter has its own rails, so every drain is read alone
Vbat_up    bat_up    0  {vdd}
Vlogic_up  logic_up  0  {vlogic}
Vbat_off   bat_off   0  {vdd}
Vlogic_off logic_off 0  0
Vlogic_dn  logic_dn  0  {vlogic}

* ---------------------------------------------------------------- stimulus
* logic pins come through 1 kohm, VBAT-domain pins from a 3 kohm latch driver
Vin_up  in_up_src 0  PULSE(0 {vlogic} 100n 0.2n 0.2n 500n 2000n)
Rin_up  in_up_src in_up  1k
Vin_dn  in_dn_src 0  PULSE(0 {vdd} 100n 0.2n 0.2n 500n 2000n)
Rin_dn  in_dn_src in_dn  3k

* ---------------------------------------------------------------- shifters
Xup   bat_up  logic_up  0 in_up out_up   cliresa_level_up
Xoff  bat_off logic_off 0 0     out_off  cliresa_level_up
Xdn   logic_dn 0 in_dn out_dn            cliresa_level_down

* loads, wire and gate estimates
Cup   out_up  0  10f
Coff  out_off 0  10f
Cdn   out_dn  0  10f

.csparam vdd_c    = {vdd}
.csparam vlogic_c = {vlogic}

.control
set num_threads=1
save v(in_up) v(out_up) v(in_dn) v(out_dn) v(out_off) i(Vbat_up) i(Vbat_off) i(Vlogic_dn)
tran 0.05n 1100n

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

* ---------------------------------------------------------------- results
print up_delay_ns down_delay_ns up_static_na up_novddl_na up_novddl_out_v down_static_na
.endc

.end
