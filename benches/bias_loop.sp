* bias_loop.sp : loop gain of the bias core by two-node injection
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vbat     vbat   0    {vdd}
vpd      pd     0    0
xbias vbat 0 pd izcd ilift cliresa_bias
xzload   izcd   izcd  vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlload   ilift  ilift vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- injection
* AC currents only, so the operating point is untouched. The loop runs GN to GP
* through the degenerated K = 4 side and back through the PMOS mirror. With a
* current injected at one node, the ratio of the two node voltages is the
* transfer of that half of the loop with both nodes carrying their own loads,
* so the product of the two runs is the return ratio y12*y21/(y11*y22).
ign      0      xbias.gn  dc 0 ac 1
igp      0      xbias.gp  dc 0 ac 0

.options method=gear

.control
set num_threads=1
save v(xbias.gn) v(xbias.gp)
op
let vgn_v = v(xbias.gn)
let vgp_v = v(xbias.gp)
echo "vgn_v = $&vgn_v"
echo "vgp_v = $&vgp_v"

ac dec 20 1 1g
let forward = v(xbias.gp)/v(xbias.gn)
set forward_plot = $curplot

alter ign ac = 0
alter igp ac = 1
ac dec 20 1 1g
let back = v(xbias.gn)/v(xbias.gp)

* ---------------------------------------------------------------- return ratio
let loop    = {$forward_plot}.forward*back
let loop_db = db(loop)
meas ac loop_gain_db max loop_db
let loop_dc_db    = loop_db[0]
let loop_phase_dc = cph(loop)[0]*180/pi

echo "loop_dc_db = $&loop_dc_db"
echo "loop_phase_dc_deg = $&loop_phase_dc"
.endc
.end
