* zcd_delay.sp : ZCD delay, boost codes, trip point and current
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
vsupply  supply 0    {vdd}
rsupply  supply vbat 100
csupply  vbat   0    100n
vzcdsup  vbat   vzcd 0

* ---------------------------------------------------------------- tank voltage
* 50 kHz, 0.25 V sine until 300 us, then a slow triangle of +-15 mV for the
* static trip points, fed through 100 ohm onto 1 nF
vsine    sine   0    sin(0 0.25 50k)
vtri     tri    0    pwl(0 0 300u 0 360u -15m 480u 15m 600u -15m)
btank    tank   0    v = time < 300u ? v(sine) : v(tri)
rtank    tank   vc   100
ctank    vc     0    1n

* ---------------------------------------------------------------- control pins
* boost from the falling crossing before each rising crossing at 160, 200, 240
* and 280 us, codes 0 to 3, 1 ns edges through 1 kohm
vboost   boostsrc 0  pwl(0 0 150u 0 150.001u {vdd} 165u {vdd} 165.001u 0
+                        190u 0 190.001u {vdd} 205u {vdd} 205.001u 0
+                        230u 0 230.001u {vdd} 245u {vdd} 245.001u 0
+                        270u 0 270.001u {vdd} 285u {vdd} 285.001u 0)
vzb0     zb0src   0  pwl(0 0 185u 0 185.001u {vdd} 225u {vdd} 225.001u 0
+                        265u 0 265.001u {vdd} 300u {vdd} 300.001u 0)
vzb1     zb1src   0  pwl(0 0 225u 0 225.001u {vdd} 300u {vdd} 300.001u 0)
vpd      pd       0  0
rboost   boostsrc boost 1k
rzb0     zb0src   zb0   1k
rzb1     zb1src   zb1   1k

* ---------------------------------------------------------------- bias and detector
xbias vbat 0 pd ibias ilift cliresa_bias
xlload   ilift  ilift vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzcd vzcd 0 vc ibias boost zb0 zb1 pd zc cliresa_zcd

* level_down input and wire, estimate
cload    zc     0    5f

.options method=gear
.csparam vdd_c = {vdd}

.control
set num_threads=1
save v(vc) v(zc) i(vzcdsup)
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
meas tran iboost_neg avg izcd from=232u to=240u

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
.endc
.end
