* bias_start.sp : bias start-up after supply rise and power-down release
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
* VBAT ramps in 10 us through 100 ohm onto 100 nF, PD_BAT low
vsupply  supply 0   pwl(0 0 1u 0 11u {vdd})
rsupply  supply vbat 100
csupply  vbat   0    100n
vcore    vbat   vcell 0

* ---------------------------------------------------------------- power-down pulse
* PD_BAT high from 300 us to 350 us, 1 ns edges through 1 kohm
vpd      pdsrc  0    pwl(0 0 300u 0 300.001u {vdd} 350u {vdd} 350.001u 0)
rpd      pdsrc  pd   1k

* ---------------------------------------------------------------- bias and its loads
xbias vcell 0 pd izcd ilift cliresa_bias

* diode-connected PMOS loads as in the ZCD and the lift block
vzcd     izcd   zload 0
vlift    ilift  lload 0
xzload   zload  zload vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlload   lload  lload vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=gear

.control
set num_threads=1
save i(vzcd) i(vlift) i(vcore) v(vbat) v(pd)
tran 0.1u 600u

let izcd  = -i(vzcd)
let ilift = -i(vlift)
let ibat  = i(vcore)

* ---------------------------------------------------------------- settled values
meas tran izcd_settled   avg izcd  from=250u to=295u
meas tran izcd_final     avg izcd  from=550u to=600u
meas tran ilift_final    avg ilift from=550u to=600u
meas tran ibat_final     avg ibat  from=550u to=600u
meas tran ibat_pd        avg ibat  from=330u to=349u
meas tran izcd_pd        avg izcd  from=330u to=349u

* ---------------------------------------------------------------- 90 percent times
* last entry into the band from either side, so an overshoot of the start-up kick counts
let band_supply = izcd/izcd_settled
let band_pd     = izcd/izcd_final
meas tran t_up_supply when band_supply=0.9 rise=last from=0   to=295u
meas tran t_dn_supply when band_supply=1.1 fall=last from=0   to=295u
meas tran t_up_pd     when band_pd=0.9     rise=last from=350u to=600u
meas tran t_dn_pd     when band_pd=1.1     fall=last from=350u to=600u

let startup_supply_us = (t_up_supply - 1u)/1u
let startup_pd_us     = (t_up_pd - 350u)/1u
if t_dn_supply > t_up_supply
  let startup_supply_us = (t_dn_supply - 1u)/1u
end
if t_dn_pd > t_up_pd
  let startup_pd_us = (t_dn_pd - 350u)/1u
end
let startup_us = startup_supply_us
if startup_pd_us > startup_us
  let startup_us = startup_pd_us
end

let izcd_na  = izcd_final/1n
let ilift_na = ilift_final/1n
let ibat_na  = ibat_final/1n
let ipd_na   = ibat_pd/1n
let izcd_pd_na = izcd_pd/1n

echo "startup_us = $&startup_us"
echo "startup_supply_us = $&startup_supply_us"
echo "startup_pd_us = $&startup_pd_us"
echo "izcd_na = $&izcd_na"
echo "ilift_na = $&ilift_na"
echo "ibat_na = $&ibat_na"
echo "ipd_na = $&ipd_na"
echo "izcd_pd_na = $&izcd_pd_na"
.endc
.end
