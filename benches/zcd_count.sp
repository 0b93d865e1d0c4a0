* zcd_count.sp : ZCD crossing count over event residues
* ----------------------------------------------------------------------------

.param tclose = 100u
.param afield = 29.4m

* ---------------------------------------------------------------- supply
vsupply  supply 0    {vdd}
rsupply  supply vbat 100
csupply  vbat   0    100n

* ---------------------------------------------------------------- case values
* altered by the case loop below
vverr    verr   0    dc 0
vires    ires   0    dc 0

* ---------------------------------------------------------------- control pins
* PD released at 2 us, which leaves the bias about 95 us before SW1 closes
vpd      pdsrc    0  pwl(0 {vdd} 2u {vdd} 2.001u 0)
vzb1     zb1src   0  {vdd}
rpd      pdsrc    pd    1k
rzb0     0        zb0   1k
rzb1     zb1src   zb1   1k

* ---------------------------------------------------------------- tank
* The field source starts in phase with the forward current at SW1's closing,
* as it is at the decisive crossing of the event before.
bfield   field  0    v = time < tclose ? 0 : afield*cos(2*pi*50k*(time - tclose))
rcouple  field  coil 10
lcoil    coil   coilr 7.2m
rcoil    coilr  vsw  113
cvsw     vsw    0    1p
crx      vc     0    1.4n
cvc      vc     0    1p
vsw1     sw1ctl 0    pwl(0 0 {tclose} 0 {tclose + 1n} 1)
ssw1     vsw    vc   sw1ctl 0 switch

* The coil carries the forward residue into the switch node until SW1 closes,
* then the sink ramps off in 10 ns so the residue turns into the tank.
bresidue vsw    0    i = v(ires)*max(0, min(1, (tclose + 11n - time)/10n))

* VC rises through zero at 75 mV/us to +60 mV, where ZC opens SW1 in the
* event before, then moves to the residue in 1 us and is released at SW1's
* closing.
bforce   vcforce 0   v = time < tclose - 2u ? min(60m, -0.15 + 75k*max(0, time - (tclose - 5u))) : 60m + (v(verr) - 60m)*min(1, (time - tclose + 2u)/1u)
vforce   forcectl 0  pwl(0 1 {tclose - 1n} 1 {tclose} 0)
sforce   vcforce vc  forcectl 0 switch

.model switch sw(vt=0.5 vh=0.1 ron=20 roff=1e12)

* ---------------------------------------------------------------- bias and detector
xbias    vbat 0 pd ibias ilift cliresa_bias
xlload   ilift ilift vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzcd     vbat 0 vc ibias boost zb0 zb1 pd zc cliresa_zcd

* level_down input, wire and margin, estimate
cload    zc     0    10f

* ---------------------------------------------------------------- boost
* As the sequencer does for N_RESO 5, BOOST switches on falling zc edges:
* it is held from 25 us before SW1's closing, with VC at -150 mV, until the
* first falling zc after the closing, and again from the falling zc after
* the fourth rising edge to the falling zc after the fifth.
aadczc   [zc]     [zcd]     adczc
aadcwin  [prev rstv] [pre rst] adcwindow
vpre     prev     0         pwl(0 0 {tclose - 25u} 0 {tclose - 25u + 1n} 1 {tclose} 1 {tclose + 1n} 0)
vrst     rstv     0         pwl(0 1 {tclose} 1 {tclose + 1n} 0)
apulldn  zero     pulldown
azcnot   zcd      zcdn      invert
acount0  one zcd  zero rst q0 q0b toggle
acount1  one q0b  zero rst q1 q1b toggle
acount2  one q1b  zero rst q2 q2b toggle
apullup  one      pullup
alast    [q2 q0b q1b] lastc all
aboostff lastc zcdn pre zero boostd boostdb latch
adacb    [boostd] [boostv] dacboost
bboost   boostsrc 0 v = {vdd}*v(boostv)
rboost   boostsrc boost 1k

.model adczc    adc_bridge(in_low=1.0 in_high=1.5)
.model adcwindow adc_bridge(in_low=0.4 in_high=0.6)
.model dacboost dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model pullup   d_pullup
.model pulldown d_pulldown
.model toggle   d_tff
.model latch    d_dff
.model invert   d_inverter
.model all      d_and

.control
set num_threads=1
set filetype=binary
save v(vc) v(zc) v(vbat) v(boost)

* ---------------------------------------------------------------- cases
* V_err -50, 0 and +50 mV against forward residue 0, 30 and 60 uA
compose verr_cases values (-50m) 0 50m (-50m) 0 50m (-50m) 0 50m
compose ires_cases values 0 0 0 30u 30u 30u 60u 60u 60u
let case = 0
while case < 9
  alter vverr dc = verr_cases[case]
  alter vires dc = ires_cases[case]
  tran 50n 210u
  write zcd_count_{$&case}.raw v(vc) v(zc) v(vbat) v(boost)
  echo "case $&case written"
  let case = case + 1
end
.endc
.end
