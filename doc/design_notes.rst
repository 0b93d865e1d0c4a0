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
   Every ZCD mirror is now built from identical W 2, L 8 unit devices, one
   instance each.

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
   when both of its inputs are low. This is open and listed.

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
   inputs steady, usually after a long step was cut short. The inner stack
   nodes of those netlists carry no junction or wire charge, and the solver
   stepped across logic edges in one step. The cells now simulate as the
   kit's layout, extracted with capacitance, and the receiver decks run with
   ``trtol=1`` and ``chgtol=1e-17``. Gear integration and ``trtol`` of 2 or
   3 did not cure it. The tolerance makes a receiver run take 10 to 30
   minutes on one thread.

4.4 Bench clock source
   The gated clock was first a product of two smooth functions, which left a
   25 MHz ripple of about 1e-16 V while CHG was low. Under the tight
   tolerance the solver tracked it and a wake-up run stopped with a
   timestep too small. The source is now exactly zero while CHG is low.

4.5 False crossing when the boost switched in
   With the boost started at the falling crossing, the ZCD output pulsed
   high for a few nanoseconds as the boost legs switched in while the output
   was low, and the sequencer counted the pulse as the decisive crossing.
   SW1 then opened near the negative peak of VC. The boost now starts at the
   rising crossing before the decisive one, while the output is high, and
   runs for one full cycle. This costs about 1.8 pJ an event more than the
   plan.

4.6 Named parameters
   ``pi`` is not defined in ngspice parameter expressions, and a parameter
   that the deck defines itself is not accepted by signoff as an ``at``
   value. The decks use the number and leave pin_uw, nreso and events to
   the rows.
