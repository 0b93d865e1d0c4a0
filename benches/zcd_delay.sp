* zcd_delay.sp : ZCD delay, boost codes, trip point, edges and junctions
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
vsupply  supply 0    {vdd}
rsupply  supply vbat 100
csupply  vbat   0    100n
vzcdsup  vbat   vzcd 0

* ---------------------------------------------------------------- tank voltage
* 50 kHz, 0.25 V sine until 300 us, then a slow triangle of +-30 mV for the
* static trip points, fed through 100 ohm onto 1 nF
vsine    sine   0    sin(0 0.25 50k)
vtri     tri    0    pwl(0 0 300u 0 360u -30m 480u 30m 600u -30m)
btank    tank   0    v = time < 300u ? v(sine) : v(tri)
rtank    tank   vc   100
ctank    vc     0    1n

* ---------------------------------------------------------------- control pins
* power-down asserted at 5 us (VC high, ZC high) and released at 25 us, so
* the bias has restarted long before the first measured crossing at 120 us
vpd      pdsrc    0  pwl(0 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0)

* boost around each rising crossing at 160, 200, 240 and 280 us, codes 0 to
* 3, from 3 us after the falling crossing before it to 3 us after the one
* after it, as the sequencer switches it on the falling ZC, with 1 ns edges
* through 1 kohm
vboost   boostsrc 0  pwl(0 0 153u 0 153.001u {vdd} 173u {vdd} 173.001u 0
+                        193u 0 193.001u {vdd} 213u {vdd} 213.001u 0
+                        233u 0 233.001u {vdd} 253u {vdd} 253.001u 0
+                        273u 0 273.001u {vdd} 293u {vdd} 293.001u 0)
vzb0     zb0src   0  pwl(0 0 185u 0 185.001u {vdd} 225u {vdd} 225.001u 0
+                        265u 0 265.001u {vdd} 300u {vdd} 300.001u 0)
vzb1     zb1src   0  pwl(0 0 225u 0 225.001u {vdd} 300u {vdd} 300.001u 0)
rpd      pdsrc    pd    1k
rboost   boostsrc boost 1k
rzb0     zb0src   zb0   1k
rzb1     zb1src   zb1   1k

* ---------------------------------------------------------------- bias and detector
xbias vbat 0 pd ibias ilift cliresa_bias
xlload   ilift  ilift vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzcd vzcd 0 vc ibias boost zb0 zb1 pd zc cliresa_zcd

* level_down input, wire and margin, estimate
cload    zc     0    10f

* ---------------------------------------------------------------- junction monitor
* largest forward voltage of any junction of the detector: n+ nodes on the
* substrate, p+ nodes against VBAT, and n+ nodes in the p-well on VC
.include $ROOT/build/bench/zcd_junctions.inc

.options method=gear
.csparam vdd_c = {vdd}

.control
set num_threads=1
save v(vc) v(zc) i(vzcdsup) v(vfwd)
tran 0.1u 600u

let zcn  = v(zc)/vdd_c
let izcd = i(vzcdsup)

* ---------------------------------------------------------------- delays
meas tran vc_base    when v(vc)=0 rise=1 td=118u
meas tran zc_base    when zcn=0.5 rise=1 td=118u
meas tran vc_code0   when v(vc)=0 rise=1 td=158u
meas tran zc_code0   when zcn=0.5 rise=1 td=158u
meas tran vc_code1   when v(vc)=0 rise=1 td=198u
meas tran zc_code1   when zcn=0.5 rise=1 td=198u
meas tran vc_code2   when v(vc)=0 rise=1 td=238u
meas tran zc_code2   when zcn=0.5 rise=1 td=238u
meas tran vc_code3   when v(vc)=0 rise=1 td=278u
meas tran zc_code3   when zcn=0.5 rise=1 td=278u
meas tran verr_code2 find v(vc) when zcn=0.5 rise=1 td=238u

* ---------------------------------------------------------------- slope at the crossing
meas tran vc_before  find v(vc) at=239.6u
meas tran vc_after   find v(vc) at=240.6u

* ---------------------------------------------------------------- static trip points
meas tran trip_rise  find v(vc) when zcn=0.5 rise=1 td=360u
meas tran trip_fall  find v(vc) when zcn=0.5 fall=1 td=480u

* ---------------------------------------------------------------- currents
meas tran iq         avg izcd from=100u to=140u
meas tran ibase_neg  avg izcd from=112u to=120u
meas tran iboost_neg avg izcd from=234u to=240u

* ---------------------------------------------------------------- output edges
* falling edge after the falling crossing at 110 us, rising edge after the
* rising crossing at 120 us, both without boost
meas tran fall90     when zcn=0.9 fall=1 td=105u
meas tran fall10     when zcn=0.1 fall=1 td=105u
meas tran rise10     when zcn=0.1 rise=1 td=118u
meas tran rise90     when zcn=0.9 rise=1 td=118u
meas tran fall50     when zcn=0.5 fall=1 td=105u
meas tran rise50     when zcn=0.5 rise=1 td=118u

* charge over 1 us around each edge, less the idle current of the same
* state taken where nothing switches
let fall_from = fall50 - 0.5u
let fall_to   = fall50 + 0.5u
let rise_from = rise50 - 0.5u
let rise_to   = rise50 + 0.5u
meas tran q_fall     integ izcd from=$&fall_from to=$&fall_to
meas tran q_rise     integ izcd from=$&rise_from to=$&rise_to
meas tran i_low      avg izcd from=117u to=119u
meas tran i_high     avg izcd from=124u to=126u

* ---------------------------------------------------------------- junctions
meas tran vfwd_max   max v(vfwd)

let delay_base_ns  = (zc_base - vc_base)/1n
let delay_code0_ns = (zc_code0 - vc_code0)/1n
let delay_code1_ns = (zc_code1 - vc_code1)/1n
let delay_code2_ns = (zc_code2 - vc_code2)/1n
let delay_code3_ns = (zc_code3 - vc_code3)/1n
let delay_ns       = delay_code2_ns
let slope_mv_us    = (vc_after - vc_before)/1m
let verr_mv        = verr_code2/1m
let trip_rise_mv   = trip_rise/1m
let trip_fall_mv   = trip_fall/1m
let hysteresis_mv  = trip_rise_mv - trip_fall_mv
let iq_na          = iq/1n
let iboost_na      = (iboost_neg - ibase_neg)/1n
let fall_edge_ns   = (fall10 - fall90)/1n
let rise_edge_ns   = (rise90 - rise10)/1n
let edge_energy_pj = vdd_c*(q_fall + q_rise - 1u*(i_low + i_high))/1p
let vfwd_mv        = vfwd_max/1m

echo "delay_base_ns = $&delay_base_ns"
echo "delay_ns = $&delay_ns"
echo "delay_code0_ns = $&delay_code0_ns"
echo "delay_code1_ns = $&delay_code1_ns"
echo "delay_code2_ns = $&delay_code2_ns"
echo "delay_code3_ns = $&delay_code3_ns"
echo "slope_mv_us = $&slope_mv_us"
echo "verr_mv = $&verr_mv"
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "iq_na = $&iq_na"
echo "iboost_na = $&iboost_na"
echo "fall_edge_ns = $&fall_edge_ns"
echo "rise_edge_ns = $&rise_edge_ns"
echo "edge_energy_pj = $&edge_energy_pj"
echo "vfwd_mv = $&vfwd_mv"
.endc
.end
