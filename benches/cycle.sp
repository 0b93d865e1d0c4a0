* cycle.sp : Cliresa charge events at a set received power

* ---------------------------------------------------------------- parameters
.param zbias  = 2
.param fclk   = 25.004Meg
.param tpd    = 5u
.param twake  = 150u
.param tstop  = {tpd + twake + (events+1)*nreso/fsrc + 30u}
.csparam pin_uw_c = {pin_uw}
.csparam fsrc_c   = {fsrc}
.csparam tstop_c  = {tstop}

.include $ROOT/build/bench/cliresa_metered.spice
.include $ROOT/build/seq/cosim/cliresa_seq_cosim.spice
.include $ROOT/benches/receiver.inc

* ---------------------------------------------------------------- logic rail
vvddl vddl 0 {vlogic}
vvclk vclk 0 {vlogic}

vpd  pd_src 0 pwl(0 {vlogic} {tpd} {vlogic} {tpd+1n} 0)
rpd  pd_src pd 1k

* ---------------------------------------------------------------- detector clock
* free-running source, not locked to the field, so its phase walks across the
* events; it is exactly zero while CHG is low, which keeps the simulator from
* stepping on idle clock edges
bclk clk_raw 0 v={v(chg) > 0.5*vlogic ? vlogic*0.5*(1+tanh(sin(6.283185307*fclk*time)/0.07)) : 0}
xclkbuf clk_raw 0 0 vclk vclk clk sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- receiver
* the metered copy of the top level puts a 0 V meter in every supply, VC and
* VSW pin of each block
xdut vbat_pin vddl 0 vsw vc clk pd nreso0 nreso1 nreso2 nreso3 zbias0 zbias1
+    ready chg cliresa_metered
cready ready 0 5f
cchg   chg 0 5f

* ---------------------------------------------------------------- integrators
* energy in pJ and charges in pC, each a current into 1 F, held at zero in
* the operating point so that the nodes start at 0 V. The battery's figures
* are taken at the macro's pin, because its 100 ohm and 100 nF pass each
* delivery on to the source over some tens of microseconds. The simulator integrates
* them with the circuit's own steps, because saved currents summed after the
* run were off by up to 2.5 pJ where the trapezoidal rule rang into a
* first-order step.
bein  0 ein  i={(time>0)*1e12*v(port)*i(vcoil)}
bebat 0 ebat i={-(time>0)*1e12*v(vbat)*i(vbatm)}
bqbat 0 qbat i={-(time>0)*1e12*i(vbatm)}
bqdl  0 qdl  i={-(time>0)*1e12*i(vvddl)}
bqclk 0 qclk i={-(time>0)*1e12*i(vvclk)}
bqfwd 0 qfwd i={(time>0)*1e12*max(i(v.xdut.vm_vsw_sw2),0)}
bqrev 0 qrev i={(time>0)*1e12*max(-i(v.xdut.vm_vsw_sw2),0)}
cein  ein  0 1
cebat ebat 0 1
cqbat qbat 0 1
cqdl  qdl  0 1
cqclk qclk 0 1
cqfwd qfwd 0 1
cqrev qrev 0 1
rein  ein  0 1T
rebat ebat 0 1T
rqbat qbat 0 1T
rqdl  qdl  0 1T
rqclk qclk 0 1T
rqfwd qfwd 0 1T
rqrev qrev 0 1T

* ---------------------------------------------------------------- run length
* the run stops 2 us after the last measured event ends, so tstop only bounds
* a run whose events do not come
aevents_in   [chg] [events_chg] events_adc
aevents_not  events_chg events_end events_inv
aevents_div  events_end events_last events_div
aevents_wait events_last events_done events_wait
aevents_out  [events_done] [events_stop] events_dac
revents events_stop 0 1meg
.model events_adc  adc_bridge(in_low={0.5*vlogic} in_high={0.5*vlogic})
.model events_inv  d_inverter
.model events_div  d_fdiv(div_factor={events+2} high_cycles=1 i_count=2)
.model events_wait d_buffer(rise_delay=2u fall_delay=1n)
.model events_dac  dac_bridge(out_low=0 out_high=1)

* ---------------------------------------------------------------- decisive crossing
* The solver steps over the detector's edges in one step of up to 500 ns,
* which would add up to 37 mV to V_err. BOOST rises on the falling zc, about
* 5 us before the decisive crossing at tt. From 2 us after BOOST rises until
* CHG rises, a dummy node that needs steps of about 35 ns spans the decisive
* crossing.
afine_in   [xdut.boost chg] [fine_boost fine_chg] events_adc
afine_wait fine_boost fine_late fine_delay
afine_not  fine_chg fine_idle events_inv
afine_both [fine_late fine_idle] fine_on fine_and
afine_out  [fine_on] [fine] events_dac
rfine fine 0 1meg
bfine fine_ring 0 v={v(fine) > 0.5 ? sin(6.283185307*2Meg*time) : 0}
cfine fine_ring 0 1n
.model fine_delay d_buffer(rise_delay=2u fall_delay=1n)
.model fine_and   d_and

* ---------------------------------------------------------------- saved vectors
.save v(port) i(vcoil) v(vc) v(vsw) v(vbat) v(vddl) v(events_stop)
.save v(ein) v(ebat) v(qbat) v(qdl) v(qclk) v(qfwd) v(qrev)
.save v(chg) v(ready) v(clk) v(pd) v(nreso0) v(nreso1) v(nreso2) v(nreso3)
.save v(xdut.zc) v(xdut.lifted) v(xdut.done) v(xdut.below) v(xdut.pd_ack)
.save v(xdut.open) v(xdut.stop) v(xdut.boost) v(xdut.clk_det) v(xdut.sw2_on_bat)
.include $ROOT/build/bench/meters.inc
.include $ROOT/build/bench/junctions.inc

* KLU factors the matrix in about half the time of the default solver, with
* the same P_IN calibration once the kit diodes' series resistance is
* cleared (design notes, "Kit diodes with a near-zero series resistance")
.option klu

.control
* the kit diodes' near-zero series resistance leaves the matrix ill-conditioned
source $ROOT/build/bench/diodes.ngs

* ---------------------------------------------------------------- P_IN calibration
ac lin 1 $&fsrc_c $&fsrc_c
let pin_unit = 0.5*real(v(port)*conj(i(vcoil)))
let amplitude = sqrt(pin_uw_c*1e-6/pin_unit)
let amplitude_mv = amplitude*1000
echo "amplitude_mv = $&amplitude_mv"
alter @vsrc[sin] = [ 0 $&amplitude $&fsrc_c ]

* ---------------------------------------------------------------- events
* a 500 ns maximum step keeps the tank's ring-up within 0.5 % of 50 ns
stop when v(events_stop) > 0.5
tran 50n $&tstop_c 0 500n
rusage all
write cycle.raw
eprvcd xdut.xseq.d_ready xdut.xseq.d_chg xdut.xseq.d_open xdut.xseq.d_stop xdut.xseq.d_boost xdut.xseq.d_clk_det > cycle.vcd
.endc
.end
