.. ---------------------------------------------------------------------------
.. design_review.rst : review findings on the Cliresa plan and their cover
.. ---------------------------------------------------------------------------

Cliresa design review
=====================

1. Findings on the plan
-----------------------

The plan was reviewed before design work by readers who had only the
requirement and the plan. Each finding below was shown with a worked case.
The table gives the case, its severity, the fix now in the design and the
bench or run that covers it. A cover marked *to come* belongs to a part that
is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A free-running 50 MHz clock gated inside the macro costs about 1.3 uW
       in the gate cell alone and adds some 23,000 idle clock periods to each
       bench run.
     - fails quiescent and efficiency
     - CHG is the clock request and the clock source is gated outside. Inside,
       CLK only meets a plain AND gate, and the clock source's energy is
       charged against efficiency.
     - ``cycle`` (eff_pct, quiescent_nw, clock_energy_pj printed)
   * - 2
     - The first clock edge after lifted could read a StrongARM decision
       taken during the lift, when VSW is far below VBAT. SW2 would open
       after about 10 ns with most of the charge still in the coil.
     - fails efficiency and junction
     - Termination uses only an evaluation clocked after lifted was
       registered.
     - ``cycle`` (good_events, vfwd_mv); sequencer smoke test case for a
       stale result; the sequencer's own bench is *to come*
   * - 3
     - At N_RESO 15 and ss_cold VSW slews at about 140 mV/ns, so closing SW2
       through the shifters and the logic is far too slow. A 10 ns reconnect
       gap lets the forward residue lift VSW by up to 270 mV at 3 sigma.
     - fails junction
     - SW2 closes from the lift latch in the VBAT domain within 1.5 ns. SW2
       is about 600 ohm. SW1 closes within 3 ns of SW2 opening, from the same
       VBAT-domain state.
     - ``cycle`` junction rows at N_RESO 1 and 15, every corner;
       ``lift_delay`` (trip_to_sw2_ns, stop_to_sw1_ns)
   * - 4
     - A lift abort and the end of delivery that count CLK fail when the
       clock is slow or stopped. VSW rings below ground after a failed lift,
       or SW2 stays closed and drains the battery.
     - fails junction, drains the battery
     - A lift time-out of about 120 ns and a delivery watchdog of about
       3 us, both in the VBAT domain and free of CLK.
     - ``cycle`` junction row at N_RESO 1; ``lift_delay`` (timeout_ns,
       watchdog_us); the runs with CLK at 10 MHz and with CLK stopped are
       *to come*
   * - 5
     - VBAT rises without VDDL, or VDDL collapses with PD low.
     - drains the battery
     - With VBAT rising alone, the up-shifter outputs rise and PD_BAT stops
       the core. A collapse with PD low leaves PD_BAT low and fails,
       unfixed.
     - ``standby`` (row standby_novddl)
   * - 6
     - An 8 mV offset at 3 sigma needs StrongARM inputs whose channel charge
       costs about 12 pJ an event.
     - fails efficiency
     - Termination is centred about 35 uA early, which relaxes the offset to
       18 mV at 3 sigma over 600 ohm. The StrongARM is budgeted at 0.3 pJ a
       comparison.
     - ``cycle`` (eff_pct); ``vdet_offset`` (threshold_mv, energy_pj)
   * - 7
     - A common-gate ZCD at 15 nA takes 1.2 to 2 us to swing its output, so
       V_err reaches 90 to 150 mV.
     - fails verr
     - A 5 nA base current counts crossings. A boost of about 60 nA, set by
       ZBIAS, runs before the decisive crossing. It starts at the rising
       crossing before it, not the falling one, because switching the boost
       in while the output is low pulsed the output and counted a false
       crossing.
     - ``cycle`` verr row with samples at every corner; ``zcd_delay``
   * - 8
     - The quiescent budget exceeded its own line, and SW1's real gate
       charge was missing. A 20 nA core also needed too much resistor.
     - fails efficiency
     - The bias core runs at 10 nA on about 9 Mohm of res_high_po, and SW1
       is budgeted at its real charge.
     - ``cycle`` (eff_pct, quiescent_nw); ``bias_start``; ``bias_loop``
   * - 9
     - At 1.5 uW, N_RESO 10 and ff_hot the weak-inversion currents rise by
       about 1.6 and VBAT is 3.6 V, so the old budget lost energy each event.
     - fails net_energy
     - The budget is carried at ff_hot as well.
     - ``cycle`` net_energy row at every corner
   * - 10
     - Only 11 pC (tt) and 9 pC (ff_hot) arrive after the lift, and the
       turn-on may add 0.2 pC, so 5% allows only about 16 uA of reverse
       current.
     - loses margin on charge return
     - The allowance is taken per corner and termination is centred early.
     - ``cycle`` charge_return row with samples at every corner
   * - 11
     - At three minutes a cycle run, the locked rows need about 26 minutes
       on 8 cores before layout and flow.
     - misses the CI time aim
     - A cycle run at 2.8 uW, N_RESO 4 and three events is budgeted at 90 s
       with its replay (finding 14). The sequencer is co-simulated in the
       receiver runs, which keep the solver's default tolerances, and its
       energy is replayed on transistors.
     - run times of the tt cycle run and of CI in the README
   * - 12
     - P_IN set on the bare tank puts only 2.44 uW into the tank once SW1 is
       in the loop, so every 2.8 uW row ran at 87% of its power.
     - loses margin
     - Each deck sets the source amplitude from an AC run with the receiver
       in OFF, at its own corner. The calibration first depended on the
       solver through the kit diodes' series resistance, and now gives
       30.46 mV at tt (design notes, note 4.9).
     - ``cycle`` (amplitude_mv printed); the steady-state check of P_IN
       against pin_uw is *to come*

2. Cases from the second reading
--------------------------------

Three further cases were found by reading the plan. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - VDDL returns with PD low while the field rings the tank. PD is the
       only reset, so the sequencer may start with SW1's flip-flop set and
       open SW1 at a random phase, which forward-biases SW1's body diode.
     - fails junction
     - The sequencer is also reset by pd_ack, PD_BAT shifted back to VDDL.
       Where VBAT rose without VDDL, PD_BAT stays high until the up-shifter
       sees VDDL, so the flip-flops are held in reset while VDDL ramps.
     - ``vddl_return`` (VDDL ramped with PD low and the field on), held by
       the own rows vddl_return_junction and vddl_return_safe
   * - A2
     - The junction figure listed only junctions on VC and VSW, while an
       ordinary NMOS on a ZCD node that follows VC below ground would inject
       into the substrate unseen.
     - fails junction unseen
     - vfwd_mv covers every junction of every analog leaf cell, internal
       nets included, listed from the netlists. The device rule extends to
       every node that can follow VC or VSW below ground.
     - ``cycle`` (vfwd_mv); ``tests/test_junctions.py``
   * - A3
     - A 25 MHz bench clock is locked to the 50 kHz field, so every event and
       every mismatch sample sees the same clock phase, and the worst phase
       for charge return is never tried.
     - hides charge-return failures
     - The bench clock runs free at 25.004 MHz, so its phase walks by about
       a third of a period from one N_RESO 4 event to the next.
     - ``cycle`` (qret_pct, worst event)

3. Findings on the revision
---------------------------

The revision of the sequencer views, the replay, the junction monitor and the
budgets was read by a reviewer who had the requirement, the plan and the first
build's measured figures. The table gives each case and its cover. A cover
marked *to come* belongs to a part that is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - A replay at a tolerance where the gate netlist loses state opens SW1
       two crossings late and still charges its energy, about 2 pJ an event.
     - efficiency, net energy and quiescent silently wrong
     - The replay records its outputs, and the run fails as unmeasurable
       when a replayed edge is missing, extra or more than 5 ns from the
       co-simulated one. The replay runs at ``reltol=1e-4``, where the
       extracted cells held their state and the default did not, and is
       timed.
     - ``tests/test_replay.py`` (edges that agree, one 10 ns late, one
       missing, one extra); ``cycle`` (replay_edge_ns and replay_s printed);
       replay time in the README
   * - 14
     - The plan's own figures miss the run budget. About 69 three-event
       runs at 260 s each take 37 minutes on 8 cores.
     - misses the CI time aim
     - A three-event run must take at most 90 s with its replay. XSPICE's
       silent trtol of 1 is undone, the transient stops after the last
       measured event, and the junction monitor runs after the transient.
     - run times of the tt cycle run and of CI in the README
   * - 15
     - A co-simulated sequencer keeps its state when VDDL falls, so a
       flip-flop that powers up with SW1 open is never seen.
     - fails junction on VDDL return
     - ``vddl_return`` keeps the gate netlist on transistors and forces the
       flip-flops into each state by .ic while VDDL ramps with PD low and
       the tank ringing.
     - ``vddl_return`` (rows vddl_return_junction and vddl_return_safe)
   * - 16
     - At 1.5 uW, N_RESO 10 and ff_hot the quiescent power loses about
       9 pJ an event unless it is about 100 nW at tt, logic included.
     - fails net energy at ff_hot
     - Quiescent power is budgeted at 100 nW at tt with a sequencer line.
     - ``cycle`` (quiescent_nw and each block's quiescent_*_nw); net_energy
       row at every corner
   * - 17
     - The termination threshold set by a skewed pair moves from +21 mV at
       tt to -25 mV at ss_cold, and the worst event returns 39 % of its
       charge.
     - fails charge return at ss_cold
     - The threshold becomes a bias current into a replica of SW2.
     - *to come*: ``vdet_offset`` threshold as a current at every corner;
       ``cycle`` charge_return row with samples at every corner


4. Repairs from the full receiver runs
--------------------------------------

The first receiver runs that measured every row showed the faults below.
Each is kept as a case with the run that shows it mended, or the reason
that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - The ZCD's output fell and rose again while VC was held positive after
       an event, as the boost ended, and the count took the second edge, so
       events came after three tank cycles instead of four.
     - fails function
     - The boost switches only on a falling zc, with the replica legs
       leading the load legs by about 2 us (design notes 1.9).
     - ``zcd_count`` (row zcd_count, nine residue cases at three corners);
       ``cycle`` at tt (good_events)
   * - 19
     - ZC rose at the release of power-down with VC negative.
     - counts a false wake edge
     - D is held on VC until VG carries the replica current.
     - ``zcd_count`` (release_rises in its log)
   * - 20
     - With VDDL absent the receiver drew 122 uA at ff_hot.
     - fails standby_novddl
     - The ZCD's boost enables include PD, and the StrongARM's clock shifter
       holds the core in reset.
     - ``standby`` at ff_hot (row standby_novddl)
   * - 21
     - The StrongARM decided below with VSW 114 mV above VBAT, and its
       threshold went from +21 mV at tt to -26 mV at ss_cold.
     - fails charge return and efficiency
     - A limited tail and a width-ratio threshold (design notes 2.7).
     - ``vdet_offset`` at tt, ss_cold and ff_hot (threshold_mv)
   * - 22
     - Eight flip-flops clocked by zc drew 0.38 pC a tank cycle from VDDL.
     - costs about 33 nW of quiescent power
     - A ripple count and a wake pair that stops after READY.
     - ``cycle`` at tt (quiescent_logic_nw, logic_energy_pj)
   * - 23
     - Stack nodes of the lift detector go past ground by about 0.7 V when
       SW2 opens, and SW2_ON_BAT pulses again at the end of an event.
     - fails junction
     - Latches without stacks, SW2's command sourced from EN and the
       remaining stacks ordered so that the input that turns off first is
       at the rail (design notes 2.9).
     - ``lift_delay`` at three corners (rows lift_inner_junction and
       lift_sw2_after_end); ``cycle`` (vfwd_mv and the junction named)
   * - 24
     - zcd_delay printed a negative hysteresis at ff_hot.
     - chatter at ff_hot
     - A current of about 0.4 nA from two W 0.42, L 20 devices is steered
       into D while ZC is high and to ground otherwise (design notes 1.15).
     - ``zcd_delay`` at ff_hot (hysteresis_mv positive)
   * - 25
     - The lift detector's VBAT current was about -4 uA during a watchdog
       event in a receiver run.
     - an energy figure of the wrong sign
     - Open. lift_delay's watchdog event, with the coil current falling and
       reversing, gives +251 nA at tt, and no receiver run since has had a
       watchdog event.
     - ``lift_delay`` (watchdog_vbat_na), not a row
   * - 26
     - With nreso 15 at tt the count saw 14 and 13 tank cycles between
       events, because the ZCD's output turned back on a slow falling
       crossing at base current.
     - fails function
     - D is clamped near VC and the gain chain ends in a set-reset latch
       (design notes 1.15).
     - ``zcd_count`` (row zcd_count at three corners); ``cycle`` at tt,
       nreso 15 (good_events)
   * - 27
     - A false rising ZC edge opened SW1 with VC at -176 mV, pulling VSW
       below ground (vc to vsw 493 mV).
     - fails junction and wastes the event
     - F's boost leg follows the delayed load enable, and LENN falls slowly
       (design notes 1.16).
     - ``cycle`` (vfwd_mv, the junction named); V_err of each event
   * - 28
     - The StrongARM's drain and tail nodes went up to 530 mV below ground
       when SW1 closed.
     - fails junction
     - The pair samples VSW through clocked switches onto MIM capacitors
       (design notes 2.10).
     - ``cycle`` (vfwd_mv); ``vdet_offset`` (threshold_mv)
   * - 29
     - A detector clock pulse cut short as CHG rose was replayed 24 ns away,
       which fails the receiver run.
     - a run that cannot be measured, and a runt clock to the StrongARM
     - The clock gate arms on a falling CLK and holds its enable through a
       high CLK (design notes 3.11).
     - ``cycle`` (replay_edge_ns); sequencer smoke tests on RTL and gates
   * - 30
     - The rebuilt lift detector drew 128 uA from VBAT with VDDL absent.
     - fails standby_novddl
     - PD takes STOP out of the done latch (design notes 2.12).
     - ``standby`` at ff_hot (row standby_novddl)
   * - 31
     - After power-down release the bias start-up pulls IREF about 120 mV
       low, and it recovers over about 300 us, so the first time-out lasts
       about 60 ns instead of 114 ns at tt, and at ff_hot the first event
       can end before SW2 closes.
     - fails function at ff_hot
     - Open. A start-up replica was tried and dropped for its solver cost.
     - not yet covered; open item lift_reference_settling
   * - 32
     - Nodes that a latch trips in one step of the trapezoidal rule
       alternate in sign on successive time points, which the junction
       monitor reads as forward bias and which flips latches held by
       nanoamps.
     - false junction faults and false latch flips
     - Open (design notes 4.25).
     - ``cycle`` runs with the deck's method changed, outside CI; open item
       cycle_integration
   * - 33
     - In power-down with the field on, MNGAIN, whose gate D follows VC,
       draws 16 nA from VBAT at ff_hot.
     - fails the power-down drain
     - MNPDG opens MNGAIN's source in power-down (design notes 1.18).
     - ``standby`` at ff_hot (row standby_field)
