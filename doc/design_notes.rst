.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met and how each was fixed
.. ---------------------------------------------------------------------------

Cliresa design notes
====================

Each entry records a failure met while building the receiver, its cause and
the fix now in the design or the benches.

1. Bias and zero-crossing detector
----------------------------------

1.1 Bias resistor larger than planned
   The core's resistor drop came out at 59 mV instead of the 36 mV that the
   weak-inversion formula gives for a K of 4. At 9 Mohm the core drew about
   13 nA. The res_high_po string was raised to 8 segments of 0.5 x 2350 um,
   about 11.8 Mohm in 9400 um2, which sets 10 nA at tt.

1.2 Slow settling after start-up
   The start-up node discharged slowly and held the start-up device half on
   for about 80 us. A stronger discharge device (W 2, L 0.5) and a smaller
   coupling capacitor fixed it.

1.3 PMOS mirror ratios
   pfet_g5v0d10v5 has a strong narrow-width effect at nanoamps: W 1 gave
   6 nA where W 2 gave 5 nA, and wider legs gave less than their ratio.
   Every ZCD mirror is now built from identical W 2, L 8 unit devices. The
   units of a leg are one instance with ``mult``, which the kit's mismatch
   model scales by, and which a receiver run evaluates once; folding them
   left zcd_delay's quiescent current at 21.80 nA.

1.4 No model for very long PMOS
   A PMOS of L 80 failed with "could not find a valid modelname", since the
   kit bins stop short of it. Series stacks of L 20 devices are used.

1.5 Ringing ammeter currents in block benches
   Currents through 0 V sources rang under trapezoidal integration and
   spoiled the 90% start-up measurement. The bias and ZCD benches run with
   Gear integration.

1.6 Slow falling output of the ZCD
   The last stage was starved by a long NMOS, so ZC_BAT fell over about
   2.9 us. The down-shifter then drew crowbar current and its output
   clocked the sequencer with a slow edge. A regenerative stage after the
   starved stages now gives edges under 1 ns at about 0.5 pJ for a pair of
   edges.

1.7 Kicks past the rails in the ZCD
   A 1 ns PD_BAT edge coupled into nodes held by nanoamps and forward-biased
   junctions by up to 0.55 V. The internal PD inverters now switch through
   long devices, idle nodes are clamped to VBAT in power-down, and the boost
   decode switches open in about 20 ns.

1.8 Isolated-well diode in the operating point
   With an isolated NMOS and its pw2dn diode on one node, the operating point
   showed about 2 uA/V from VC to ground, growing with the diode area, and a
   VC fed through 100 kohm settled at +1.23 V from a -0.3 V source. In the
   receiver VC has a low-resistance DC path through the coil, so the effect
   is negligible there. It is recorded because a bench that feeds VC through
   a large resistance will show it.

1.9 False crossing from the boost switching
   The count took extra zc edges after an event. The boost changed the
   replica current and the load current together, but VG follows the
   replica through a few nA and settles over about 2 us, while the load
   steps at once. At the end of the boost the input device therefore drew
   more than the load for about 2 us and pulled D low with VC at +31 mV,
   and ZC fell and rose again. The boost now switches only on a falling zc,
   with ZC low, and the load legs follow the replica legs by about 2 us
   through a starved delay (MPDA, MNDCAP, MPDB), so every imbalance pushes
   D further low. The sequencer starts the boost on the falling zc before
   the decisive crossing and stops it on the first falling zc after it.

1.10 ZC edge at power-down release
   D was parked at VBAT in power-down, which is the state of a positive VC.
   When PD fell with VC negative, the chain passed that state on before VG
   had risen, and ZC rose for about 0.5 us (twice in each zcd_count case).
   D is now held on VC by MNPDD in MNIN's own p-well, so the junction stays
   at zero while the tank rings, and the clamp lets go only once VG carries
   the replica current (MPPDD2, MNPDDV).

1.11 ZCD drain with VDDL absent
   With VDDL absent the up-shifters put BOOST_BAT and both ZBIAS lines at
   VBAT. The park devices of the replica boost legs then drove VBAT through
   the closed boost switches into VG, which the power-down device held low:
   122 uA at ff_hot. The boost enables are now NANDs with PDB, and the
   drain with VDDL absent is 4.35 nA at ff_hot (standby).

1.12 Falling crossing at base current
   At base current the ZCD followed a falling crossing about 6 us late, so
   the small first swing after an event with V_err at -50 mV was lost in
   zcd_count. Two units on E's pull-up (MPGAIN) and three on G's (MPBL)
   brought that to about 5 us at tt and all nine zcd_count cases to zero
   errors at tt and ff_hot. A pull-up on E gated by D itself, tried next,
   made every receiver run take over 500 s, because the solver needed about
   50 Newton iterations a time point with that stage biased between its
   rails. It was taken out. ss_cold still misses three edges.

1.13 Wire loads on the ZCD
   The ZCD had no estimated wire loads, and in zcd_count a single time
   point of ZC fell to 0 V and back in one case. Every net now carries 1 to
   5 fF to VSS.

1.14 False ZC edge while waking
   In the last tt cycle run (76 s, the run of the README's run times) the
   ZCD woke with VC at +15 mV and fell 1.5 us after VC's first falling
   crossing at about 14.5 us, then rose again at 16.8 us with VC at -40 mV
   and fell at 18.5 us. READY took that pulse as the second wake edge, half
   a cycle early, and the count then started on the real crossing at 27 us,
   so the events were not affected. The cause is the slow falling path of
   note 1.12 at the smallest swings, where the chain passes its threshold
   slowly enough for the latch to turn back. It is open and listed.

1.15 Count at fifteen crossings
   With nreso 15 at tt the sequencer saw 14 and then 13 tank cycles between
   events. At base current the output rose about 3 us after a rising
   crossing and fell 3 to 6 us after a falling one, and once it fell, rose
   0.26 us later and fell again, because D had to fall 3 V at 5 nA and the
   gain chain crossed its threshold slowly enough for the latch to turn
   back. The gain chain was rebuilt. D is clamped to within about 1.3 V of
   VC by two diode-connected devices in the input's p-well, the gain stage
   MNGAIN drives E, F is a starved inverter of E that switches at an NMOS
   threshold, and a set-reset latch (F sets, E resets) with current-limited
   keepers drives the output buffer. The hysteresis current is steered into
   D while ZC is high and to ground otherwise, so no node floats. The nodes
   X, KS, HY, HYS, G and Y, which went up to 916 mV past a rail, are gone,
   and the block has 78 transistors. zcd_count gives no error at tt,
   ss_cold and ff_hot, and the tt receiver runs count every event at
   nreso 4 and 15.

1.16 False openings at the boost
   In the rebuilt chain a false rising edge opened SW1 with VC at -176 mV
   (tt, nreso 15), because BOOST switched F's boost leg on while E was
   still near 0.6 V after the falling crossing. The leg is now switched by
   the delayed load enable LENN, about 2 us later. At nreso 1 and 0.6 uW
   a second false rise came when LENN closed and LB, parked near VBAT,
   dumped its charge into D. A MOS capacitor on LENN slows that edge.
   Every SW1 opening in the runs of the rebuilt ZCD then came with VC
   between +10 and +114 mV.

1.17 Power of the rebuilt chain
   The rebuilt ZCD draws 37 nA at tt in zcd_delay against 26 nA for the
   previous chain, and 1.08 pJ a pair of edges against 0.39 pJ. A branch
   ammeter run at 4 ns steps found three causes: MNR fights the Q keeper
   while E rises at 5 nA, the keepers' limiters at L 0.5 pass up to 600 nA
   through drain-induced barrier lowering instead of about 40 nA, and the
   output inverter conducts while QN rises slowly. A version with feedback
   from F onto E and the limiters at the rail drew 26 nA and 0.74 pJ and
   gave 206 nW of quiescent power at tt, but its latch flipped in the
   receiver at ff_hot and ss_cold (note 4.25), so it was not taken. The
   decisive crossing now takes 470 ns at tt against 419 ns.

1.18 Power-down drain with the field on
   In power-down MNPDD holds D on VC and MPPDE holds E at VBAT (note
   1.10), and D is MNGAIN's gate. On each positive half of the tank swing
   MNGAIN therefore conducted in subthreshold from VBAT through MPPDE.
   The standby bench ran with the tank at rest, where this path never
   conducts. With the field at 2.8 uW ringing VC to 0.447 V peak, the
   power-down drain was 16.0 nA at ff_hot against 5.03 nA at rest
   (standby before the fix). MNPDG now opens MNGAIN's source in
   power-down, and standby also measures the drain with the field on (row
   standby_field), 5.09 nA at ff_hot. At tt, zcd_delay's delays move by
   under 1 ns and its trip points by under 0.1 mV. In the CI run that
   followed, four of the ten cycle runs at N_RESO 10 and 15 had one event
   a crossing short, from a ZC pulse of 0.3 to 0.5 us in which the output
   latch changed state within one time point with neither F nor E driving
   it. The previous design counted exactly in three of those four settings,
   and the two at N_RESO 15 count exactly with xmu 0.49, so this is left to
   the integration choice of note 4.25.

2. StrongARM, lift detector and switches
----------------------------------------

2.1 Lift detector tripped too late
   With its gate on a single 0.42/20 diode at 2 nA, the common-gate PMOS
   carried only 150 nA at VSW = VBAT - 0.15 V and tripped near VBAT. Ten
   reference devices in series now lower the gate by about 0.15 V.

2.2 Lift detector gate followed VSW
   A replica bias of about 0.5 uA could not hold the detector gate against
   its gate capacitance. The gate rose 0.8 V during the lift and VSW
   overshot by 958 mV. The gate now sits on the IREF node itself, held by a
   1 pF MIM capacitor to VBAT, so the kick is about 50 mV and no arm current
   flows.

2.3 StrongARM decision depended on the last result
   A NAND set-reset latch loaded the two outputs with a gate capacitance that
   depended on the held state, which gave 70 to 90 mV of offset. An inverter
   on each output now drives a NOR latch.

2.4 Time-outs moved with the reference
   The lift time-out and the watchdog both mirror IREF, so every change of
   the reference retuned them. They were sized last (mirrors 0.42/1.9 and
   0.42/18).

2.5 Lift bench run time
   ``tran 20p`` also sets the maximum step, and the bench took 7.5 minutes.
   The bench now steps at 0.5 ns and lets the simulator refine edges.

2.6 Stale measures in block benches
   A failed measure keeps its old value, which once gave a watchdog of
   0.37 ns. Edges are now searched after the start-up transients.

2.7 StrongARM decisions at the wrong level
   With a tail of W 1, L 0.5 at VBAT the input pair ran at about 2.5 V of
   overdrive, both drains fell almost together and the latch's own
   asymmetry decided. At ss_cold the output toggled along a monotonic ramp,
   and in the receiver the detector said below with VSW 114 mV above VBAT.
   The tail is now W 0.42, L 4, which keeps the pair near weak inversion,
   and the threshold comes from the width ratio of the pair (1.56 against
   2 um). vdet_offset gives 21.9, 20.5 and 25.5 mV at tt, ss_cold and
   ff_hot. The clock shifter holds the core in reset with VDDL absent, and
   the output latch has no stacked inner nodes. The comparison costs
   0.46 pJ at tt against 0.3 pJ budgeted, and decides in 6.5 ns at ss_cold
   against 5 ns.

2.8 Rebuilt lift detector not taken
   A lift detector rebuilt with two-high stacks (59 devices) mended the
   stack kicks (worst junction of the cell 191 mV), the SW2 re-pulse at the
   end of an event and the crowbar of the watchdog ramp in lift_delay. In
   the receiver it took about 40,000 Newton iterations for each event's
   delivery, against about 6,000 for the first build, and a three-event run
   about 500 s. The first build stays until the cause is found, so the
   junction row keeps its armg_stack2 fault.

2.9 Lift detector rebuilt again
   The stack nodes of the first build went 0.4 to 0.74 V past a rail,
   because the rail-side device of a stack turned off first and left the
   inner node at the rail for the next edge. The latches now have no
   stacks. SENSE pulls LIFTB down against a keeper, STOP, TIMEOUT and
   WATCHDOG each pull DONEB down against a keeper, and LIFTED_BAT and
   DONE_BAT are latch nodes themselves. SW2's command takes its source from
   EN (DONE_BAT and RESET), so SW2_ON_BAT no longer pulses again after an
   event, and the remaining two-high stacks have the input that turns off
   first at the rail. The block went from 82 to 65 transistors. In
   lift_delay the worst inner junction is 142, 75 and 137 mV at tt, ss_cold
   and ff_hot. Keepers of L 1 once let a 6 ns solver step at ff_hot set
   both latches, and they are L 0.5. Why the rebuilt detector of note 2.8
   cost about 35 Newton iterations a time point was not found, and freezing
   its watchdog ramp did not change it.

2.10 StrongARM pair kicked below ground
   With below latched, DRAIN_A rests at 0 V. When SW1 closed at the end of
   an event or a time-out, VSW fell about 3.4 V in 1 to 2 ns and the input
   device's channel charge drove DRAIN_A, TAIL, DRAIN_B and OUT_B up to
   530 mV below ground. An RC filter on the input mended the kick but made
   the first sample after the lift read below, so an event ended 5 ns after
   the lift, and a switch gated by VDDL goes blind when VBAT - VDDL is below
   a PMOS threshold. The pair's gates are now sampled by switches on the
   clock onto MIM capacitors, so the pair sees VSW only in reset. The
   threshold moved to 20.3, 18.6 and 26.6 mV at tt, ss_cold and ff_hot, a
   comparison costs 0.37 pJ at tt, and the decision at ss_cold still takes
   6.5 ns (vdet_offset). The shifter now drives only the resets and the
   switches, its first device is on CLK itself, so CLOCK no longer dips to
   -0.23 V, and two devices on ABSENT set below and hold the clock off with
   VDDL absent, where the operating point had left the output latch
   balanced and drawing 7.9 uA at tt.

2.11 Fast edges past VBAT
   DRIVE1 in the tank switch and PDB in the bias rang 227 and 202 mV above
   VBAT after fast input edges. A small MIM capacitor on each slows them.

2.12 Done latch crowbar with VDDL absent
   With VDDL absent every up-shifted line sits at VBAT, so STOP_BAT pulled
   DONEB down while RESET held DONE_BAT low and the keepers fought them.
   The rebuilt lift detector drew 128 uA at tt in standby with VDDL
   absent. STOP's pull-down now has a series device on PDB, at the rail
   side, so power-down takes STOP out of the latch.

3. Sequencer and level shifters
-------------------------------

3.1 Liberty pin directions
   Yosys ``check -assert`` flagged every output as undriven because the
   cells' pin directions were unknown. The Liberty file is read with
   ``read_liberty -lib`` before synthesis.

3.2 Escaped bus names
   ``splitnets -ports`` produced names such as ``\nreso[0]``. Buses are kept
   in the gate netlist and split by the SPICE converter.

3.3 Duplicated reset gates
   Flip-flop legalisation made one reset gate per flop. ``opt_merge
   -share_all`` took the sequencer from 44 cells to 39.

3.4 Smoke test too lenient
   The sequencer smoke test passed a design that took the first StrongARM
   sample after lifted was registered, because the shifter delay hid the
   stale evaluation. The detector model now holds below high for 6 ns while
   SW2 settles and the lift time is swept in 2 ns steps.

3.5 Schmitt input on the down-shifter
   A Schmitt first stage drew about 1 nA statically and more on a slow ramp
   than a plain inverter, and its stack nodes were kicked past the rails.
   The first stage is a plain inverter.

3.6 Gate charge kicks in the shifters
   A 3 V gate step in 1 ns pushed channel and overlap charge into nodes
   held only by gates, 0.65 V past the rails in the down-shifter and
   0.29 V below ground in the up-shifter latch. The down-shifter input now
   has L 0.5 and an 18 fF MIM capacitor on its inner node, and the
   up-shifter latch nodes carry dummy switches driven by the opposite
   phase.

3.7 StrongARM clock with VDDL absent
   With VBAT up and VDDL absent, the StrongARM's clock shifter sits at a
   balanced point (2.5 V at tt) in the operating point and the receiver
   draws 77 uA at tt and 137 uA at ff_hot. The shifter has no default state
   when both of its inputs are low. A device that is always off lifts a
   sense node without VDDL and holds the core's clock low (note 2.7). The
   rest of that drain came from the ZCD (note 1.11).

3.8 Count that clocks fewer flip-flops
   Eight flip-flops were clocked by zc, 0.18 pC on each rising and 0.20 pC
   on each falling edge. The count is now a ripple counter that counts
   down from zero, with its first stage on zc gated by open, and the wake
   pair stops taking zc once READY is set. The gate netlist on extracted
   cells then drew 0.17 to 0.26 pC on a rising zc (one to four stages
   toggling) and 0.06 pC on a falling one. In the tt cycle run the logic's
   share of quiescent power fell from 36 to 20 nW.

3.9 Stale co-simulation library
   Verilator refused the first ripple counter, whose stages were bits of
   one vector driven from different clocks, but ngspice's vlnggen still
   exited 0, so two receiver runs co-simulated the previous RTL against a
   new gate netlist. Each stage is now its own signal, and the build
   removes the library first and fails when vlnggen's log holds an error.

3.10 One flip-flop cell
   The boost flip-flop takes a falling zc, and Yosys mapped it onto
   dfrtn_1, whose storage nodes vddl_return does not force. dfrtn and the
   other flip-flop cells are now excluded, so every flip-flop is a dfrtp_1
   (with an inverter on a falling clock), and vddl_return forces all of
   them from a list generated from the gate netlist.

3.11 Runt clock pulses to the StrongARM
   The detector clock was CLK AND CHG. CLK may start or stop part-way
   through a pulse when CHG changes, and once a pulse cut short as CHG rose
   was replayed 24 ns away from the co-simulated one, which fails the run.
   A flip-flop on the falling CLK now arms the gate after CHG rises, so the
   first pulse is skipped, and a latch with reset (dlrtn_1) holds the
   enable through a high CLK. The latch is cleared by power-down, so
   vddl_return needs no forced state for it. A clock source that stops
   as CHG falls can still cut the last pulse short, after the decision that
   ended the event.

4. Receiver benches
-------------------

4.1 Integrator nodes in the operating point
   The energy and charge integrators of the cycle bench (a current into
   1 F) left floating nodes in the operating point, which then failed and
   fell back to a transient start, and the AC calibration ran about a wrong
   point (65 mV instead of 28 mV of source amplitude). Each integrator now
   has 1 Tohm to ground and its current is held at zero at time zero.

4.2 Output interpolation
   ``.options interp`` produced a corrupt transient in ngspice 45 with a
   5 ns output step. The benches keep the simulator's own time points.

4.3 Flip-flops losing state in the solver
   With the kit's plain standard-cell netlists and ngspice's default
   truncation tolerance, sequencer flip-flops changed state with their
   inputs steady, usually after a long step was cut short. The cells now
   simulate as the kit's layout, extracted with capacitance. The receiver
   decks then ran with ``trtol=1`` and ``chgtol=1e-17``, which made a
   receiver run take 10 to 30 minutes on one thread, and did not cure it
   beside the analog core: in ``vddl_return`` the ready flip-flop's master
   latch still flipped within one 0.55 ns step while the ZCD switched, and
   so it did with Gear, KLU, ``itl4=100`` and ``reltol=1e-4`` alone. With
   ``trtol=1 chgtol=1e-17 reltol=1e-4`` every state held in six full runs,
   and ``vddl_return`` keeps that option. The receiver runs now co-simulate
   the sequencer (note 4.7), and the replay of the gate netlist alone runs
   at ``reltol=1e-4`` (note 4.15).

4.4 Bench clock source
   The gated clock was first a product of two smooth functions, which left a
   25 MHz ripple of about 1e-16 V while CHG was low. Under the tight
   tolerance the solver tracked it and a wake-up run stopped with a
   timestep too small. The source is now exactly zero while CHG is low.

4.5 False crossing when the boost switched in
   With the boost started at the falling crossing, the ZCD output pulsed
   high for a few nanoseconds as the boost legs switched in while the output
   was low, and the sequencer counted the pulse as the decisive crossing.
   SW1 then opened near the negative peak of VC. The boost was then started
   at the rising crossing before the decisive one, while the output was
   high, for one full cycle, which cost about 1.8 pJ an event more than the
   plan and still pulsed the output when it ended (note 1.9). The ordered
   switching of note 1.9 replaced it.

4.6 Named parameters
   ``pi`` is not defined in ngspice parameter expressions, and a parameter
   that the deck defines itself is not accepted by signoff as an ``at``
   value. The decks use the number and leave pin_uw, nreso and events to
   the rows.

4.7 Sequencer co-simulated in receiver runs
   The gate netlist on transistors made a receiver run 3.9 times slower to
   load. Receiver runs now simulate the sequencer's RTL through Verilator in
   a d_cosim instance, with kit inverters loading its inputs and kit buffers
   driving its outputs. The logic energy is then taken from a replay of the
   recorded inputs into the gate netlist on transistors, which must
   reproduce every output edge within 5 ns. The boundary cells run from a
   copy of VDDL that draws nothing from the rail, so their charge is not
   counted twice.

4.8 XSPICE lowers the truncation tolerance
   With any XSPICE 'A' device in a circuit, ngspice lowers ``trtol`` to 1
   for the whole circuit and says so once in the log. The first co-simulated
   three-event run took about 5 minutes for that reason. ``set xtrtol=7`` in
   the configuration's init keeps the solver's default, and the same run
   took 78 s.

4.9 Kit diodes with a near-zero series resistance
   The tank's ring-up before the first event depended on the maximum step
   and the solver. At 28.1 mV of source amplitude the peak of VC between 25
   and 35 us was 126, 168 and 105 mV at 50, 100 and 200 ns (trapezoidal) and
   262 to 370 mV with Gear, against 114 mV for the bare tank with a 31 ohm
   switch. The AC calibration of P_IN gave 28.1 mV with the plain top level,
   35.0 mV with a meter in every block pin and 42.9 mV with KLU. The cause
   is the kit's junction diode models, whose ``rs`` of 9e-10 ohm applies to
   an area given in um2, so the isolated-well diode of SW1 (440 um2) puts a
   series conductance near 5e11 S into the matrix. With ``rs`` cleared by
   ``altermod`` on every kit diode of the analog cells, the calibration gave
   30.46 mV with either solver, with and without meters, and VC peaked at
   123 mV at 100 and 200 ns, as the bare tank does at that amplitude. The
   receiver decks source ``build/bench/diodes.ngs``, written by
   ``scripts/kit_diodes.py``, before their first analysis. The junctions'
   current and capacitance are the kit's.

4.10 Energies summed after the run
   The figures were first integrated from saved currents after the run.
   Where the trapezoidal rule rang on a supply current and the next step was
   first order, the sum was off by up to 2.5 pJ, and the clock energy over
   three events came out at -1.7 pJ. The cycle deck integrates each energy
   and charge in the simulator again (a current into 1 F), which follows
   the circuit's own steps. Only the quiescent shares of the blocks are
   summed after the run, and they are a guide, not a figure of a row.

4.11 Run length
   A fixed stop time of ``tpd + twake + (events+1)*nreso/fsrc + 30u`` ran
   on for about a quarter of the run after the last measured event at tt.
   A bench-side counter (an XSPICE divider on CHG) now stops the transient
   2 us after the last measured event ends. The fixed time still bounds a
   run whose events do not come.

4.12 Maximum step
   With the diodes' series resistance cleared (note 4.9), the peak of VC
   between 25 and 35 us at 30.46 mV of source amplitude was 122.97 mV at
   50 and 100 ns of maximum step, 122.90 mV at 200 ns and 122.39 mV at
   500 ns. The cycle deck uses 500 ns, 0.5 % low on the ring-up, because
   the run budget has no room for the extra time points.

4.13 Detector edges stepped over
   The solver took the ZCD's output edges in single steps of up to the
   500 ns maximum step, even with ``chgtol`` at 1e-15 or 1e-16, so the
   co-simulated logic saw the decisive crossing up to 500 ns late. At
   75 mV/us that is up to 37 mV of V_err that comes from the solver. From
   18 us after BOOST rises until CHG rises, the cycle deck drives a dummy
   node (a 2 MHz sine on 1 nF, outside the macro) whose truncation error
   holds the step near 35 ns over the decisive crossing. In the tt run the
   decisive zc edges of the events that the boost preceded were then taken
   in 34 and 49 ns steps.

4.14 Replay compared with saved voltages
   The first replay compared its output edges with the co-simulated outputs
   as saved voltages. Those place an edge only within the receiver's time
   step, so BOOST's rise, taken in steps of 200 to 500 ns, was reported up
   to 157 ns away and the run failed as unmeasurable. The cycle deck now
   dumps the co-simulated outputs' own events (ngspice ``eprvcd``) and the
   replay is compared with those.

4.15 Replay on zero-delay logic and gates
   The co-simulated RTL has no delay between its inputs, and the gate
   netlist has. Where CHG fell as CLK rose, the gate netlist's AND gate left
   a 3 ns runt on clk_det that the RTL did not. Pulses narrower than the
   5 ns tolerance are left out of the comparison on both sides.

4.16 Replay at the default tolerance
   In the first full sign-off 21 of 30 mismatch samples failed as
   unmeasurable, most with BOOST set one or two crossings early in the
   replay. Saving the count showed why: at the default ``reltol`` of 1e-3 a
   count flip-flop of the gate netlist changed state at a falling edge of
   zc. At ``reltol=1e-4`` the same window counted one crossing an edge and
   matched the co-simulated outputs within 0.9 ns. The replay deck sets
   that option. Flat PWL corners after each input edge, tried first, held
   the state in one case and not in another.

4.17 One replayed event
   The replay of one event of each kind took 88 s of a 155 s three-event
   run at tt, because faulty events differed. The replay now runs the
   first measured event and stands it in for the others, edge by edge on
   zc, lifted, done and the power-down pair. The clock and the comparator's
   decisions are left out of that match, because the free-running clock's
   phase moves their count from event to event. An event of another course
   takes the replayed event's energy over its window, the difference in
   length charged at the leakage.

4.18 Replay start with the boost on
   The boost now lasts past the event, so the instant after done where
   the replay starts can have it set. The wake-up preamble then plays
   N_RESO - 1 counted zc pulses, and the boost is taken on the falling edge
   after them, before the done pulse clears the count. Without it the
   replay had no known starting point and ran the whole receiver run.

4.19 Solver and input loads
   KLU factors the receiver's matrix in about half the time (factor and
   solve 16 s against 9 s in a tt run) and gives the same calibration. The
   co-simulated view loaded each input with a kit inverter sized to its
   fanout, 88 transistors in all. Each input now drives one inv_1 and a
   capacitor for the rest of the fanout's pin capacitance from the kit's
   typical Liberty file.

4.20 Figures of a faulty receiver
   With the count fault still in the ZCD, the same tt run went from 1 to 2
   good events and from 222 to 363 nW of quiescent power when only KLU,
   folded units and the new input loads changed it, because the chatter
   decided which edges were counted. Such figures were not compared
   between builds until the count was right.

4.21 Maximum step of a working receiver
   At a 1 us maximum step the tt run took 62 s instead of 83 s, and the
   energy into the coil port over the measured events came out at 328 pJ
   instead of 302 pJ and into the battery at 72 pJ instead of 60 pJ. The
   deck keeps 500 ns.

4.22 Fine-step window after the boost change
   The dummy node that holds the step near 35 ns over the decisive crossing
   was switched on 18 us after BOOST rose, which was 2 us before the
   crossing while the boost started a whole cycle early. With the boost on
   the falling zc, about 5 us before the crossing, the window opened after
   the event and ran on to the next one, about 900 time points in a tt run,
   and the decisive crossings themselves were taken in long steps (V_err
   read 38.6 mV, and 49.8 mV once the window was in place). The window now
   opens 2 us after BOOST rises.

4.23 Replay started from forced states
   The wake-up preamble took about 600 of the replay's 1,500 time points.
   The first replayed window starts where the co-simulated state is known
   (READY high, count and open clear, the boost as the run had it), so the
   replay now sets every flip-flop there by .ic on the storage nodes of the
   kit's extracted dfrtp_1 and starts 0.2 us later. The logic energy of the
   tt run stayed at 11.28 pJ, the outputs matched within 0.65 ns, and the
   replay took 22 s instead of 38 s. The three-event tt run then took 76 s
   on one thread on the idle machine (transient 55 s). With the kit's plain
   cell netlists, whose storage nodes cannot be named, the replay keeps the
   preamble.

4.24 Quiescent shares by block
   Each block's share of quiescent power was the median of its meter's
   power over the quiet windows. A meter current that rings from step to
   step under trapezoidal integration, such as the lift reference's
   capacitor to VBAT, biased it, and one tt run gave the lift -44 nW. The
   shares are now trapezoidal time averages over the same windows.

4.25 Trapezoidal ringing after a one-step edge
   The receiver deck integrates by the trapezoidal rule with a 500 ns
   maximum step. When a latch trips inside one step of 1 to 2.5 ns, fast
   nodes then alternate in sign from one time point to the next. At ff_hot
   LIFTED_BAT read +280, -190, +67 and -30 mV about VBAT on four
   successive points after the lift, which the junction monitor takes as a
   280 mV forward bias, and nodes held by limited currents in the ZCD rang
   by volts and flipped its latch. The same three runs of the present
   build (tt nreso 4, ff_hot nreso 4, ss_cold nreso 15) gave a worst
   junction of 395, 253 and 573 mV as the deck stands, 209, 228 and 363 mV
   with xmu 0.49, which damps the rule slightly, and 184 and 402 mV at tt
   and ff_hot with Gear integration, which also took 4,454 time points and
   133 s at tt against 2,522 points and 83 s. Good events, quiescent power
   and V_err moved from run to run by more than the choice of method. The
   deck keeps the trapezoidal rule for now. The choice is open, and the
   junction row's figures include this ringing.

4.26 Energy given back to the source
   At ss_cold, nreso 1 and 0.6 uW, the tank gave more energy back to the
   source between the measured events than it took (-1.5 pJ), and the
   cycle bench stopped with no energy into the coil port, so the junction
   row lost that run's figure. Efficiency is now left out of such a run,
   which fails any row that needs it as unmeasured, and the run's other
   figures still count. That run's worst junction is 220 mV, at power-down
   release.

4.27 Power-down drain read before the tank settled
   The first field case of standby rang the tank up at four times the
   calibrated amplitude for one source cycle, as vddl_return does, and
   averaged the drain from 180 us. The tank reached only 80 % of its swing
   at the end of the boost and settles with a time constant of about
   90 us, so the window saw 98 % of the swing and read 14.5 nA against
   16.0 nA at the steady swing (ff_hot, before the fix of note 1.18). The
   boost is now five times the amplitude, the drain is averaged over five
   cycles from 300 us, and it is printed only where VC's swing is within
   1 % of the steady swing of the AC run.
