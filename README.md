<!-- ======================================================================
     README.md : Cliresa resonant current-mode charging receiver
     ====================================================================== -->

# Cliresa

Cliresa is a resonant current-mode wireless charging receiver for the
SKY130 process (sky130A, g5v0d10v5 devices). It is a hard macro for an
implant microcontroller and tops up a thin-film battery (2.7 to 3.6 V) from a
50 kHz field. The receiver coil (7.2 mH, Q 20) is tuned by an external
1.4 nF capacitor. The tank resonates for N_RESO cycles, and at the rising
zero crossing of the tank voltage the capacitor is disconnected, so the coil
current, then at its peak, lifts the switch node to the battery and is
delivered into it until it falls to zero. There is no rectifier and no
regulator. The technique follows M. Choi et al., "A Current-Mode Wireless
Power Receiver with Optimal Resonant Cycle Tracking for Implantable
Systems", ISSCC 2017, paper 21.5.

## 1. Block diagram

```
   coil            VSW                                       VBAT
  ---uuu---+--------+-------------------+----------------------+----
           |        |                   |                      |
           |   [tank switch SW1]   [charge switch SW2]   [StrongARM vdet]
           |        |                   ^                      |
        C_RX  VC ---+--[ZCD]--+         |                  BELOW_BAT
           |        |         |     [lift detector,            |
          VSS       |         |      time-outs, latch]         |
                    |      ZC_BAT       ^   |                  |
                 [bias]       |         |   LIFTED/DONE        |
                              v         |   v                  v
                 =========== level shifters (VBAT <-> VDDL) ===========
                              |     OPEN, STOP, BOOST, PD      |
                              v         ^                      v
                        [mode sequencer, sky130_fd_sc_hd, VDDL] <-- CLK (gated by CHG)
                              |
                        READY, CHG, NRESO[3:0], ZBIAS[1:0], PD
```

The analog leaf cells are xschem schematics in `xschem/`, the top level is
`spice/cliresa.spice`, and the sequencer is `rtl/cliresa_seq.sv`,
synthesised by Yosys onto sky130_fd_sc_hd.

The sequencer has two simulation views. In the receiver runs (`cycle`,
`wakeup`, `standby`) its RTL runs in Verilator inside an ngspice d_cosim
instance, with a kit inverter and the rest of the fanout's pin capacitance
loading each input and kit buffers driving its outputs, all on transistors.
After each `cycle` transient the recorded logic inputs of the first
measured event are replayed into the gate netlist on transistors (the
kit's extracted cells), and that event's VDDL energy stands in for every
measured event. The replay must reproduce every output edge of the
co-simulated event within 5 ns, or the run fails as unmeasurable. `vddl_return` keeps the gate netlist on
transistors, because it tests the flip-flops' power-up states. Both views
pass the same sequencer smoke test.

## 2. Results

Each row of the specification is listed below with its limit, its worst
figure over the corners that it names, the corner where that figure occurs
and the typical corner's figure. Every figure comes from the schematic netlists (no layout is drawn
yet), on transistors, in the CI run of `make setup test` (`signoff run
signoff/cliresa.toml`) on this commit's code. The receiver rows come from
the `cycle` command bench, whose transient co-simulates the sequencer and
whose logic energy is the gate netlist's, replayed on transistors.

| Row | Limit | Worst figure | Corner | tt figure | Status |
|---|---|---|---|---|---|
| function_typical (good events) | at least 3 | 3 | tt | 3 | met |
| function, every corner | at least 3 | 0 (ss_cold 3) | ff_hot | 3 | open |
| efficiency, 2.8 uW, N_RESO 4 | at least 25 % | 11.0 % | tt | 11.0 % | open |
| net battery energy, 1.5 uW, N_RESO 10, 10 events | above 0 pJ | -455 pJ (ss_cold +99.6) | ff_hot | -22.6 pJ | open |
| V_err, mean and 3 sigma | within 50 mV | +35 to +108 mV (ff_hot +14 to +89) | ss_cold | +18 to +94 mV | open |
| charge returned, mean plus 3 sigma | at most 5 % | 115 % (ss_cold 17.7 %) | ff_hot | 9.9 % | open |
| wake-up | at most 200 us | 27.5 us | ss_cold | 27.0 us | met |
| power-down drain, tank at rest | at most 10 nA | 5.06 nA | ff_hot | row at ff_hot only | met |
| power-down drain, field at 2.8 uW (own row) | at most 10 nA | 5.09 nA | ff_hot | row at ff_hot only | met |
| quiescent power, both rails | at most 300 nW | 260 nW | tt | 260 nW | met |
| junction forward voltage, N_RESO 1 and 15 | at most 200 mV | 648 mV | ss_cold | 499 mV | open |
| bias start-up | at most 200 us | 71.2 us | ss_cold | 62.5 us | met |
| bias loop gain | at most -6 dB | -8.14 dB | ss_cold | -8.25 dB | met |
| model agreement | at most 10 % | model not built | | | open |
| sequencer bench, reset, route, slack | 0 failures, 0 unknowns, no violation, slack at least 0 | not built | | | open |
| drain with VDDL absent as VBAT rises (own row) | at most 10 nA | 5.08 nA | ff_hot | row at ff_hot only | met |
| VDDL return, junction (own row), both forced states | at most 200 mV | 179 mV | ss_cold | 165 mV | met |
| VDDL return, SW1 openings before READY (own row) | 0 | 0 | every corner | 0 | met |
| ZCD count over event residues (own row) | 0 edges | 0 | every corner | 0 | met |
| lift detector stack nodes (own row) | at most 200 mV | 105 mV | ff_hot | 47 mV | met |
| SW2 command after an event's end (own row) | at most 0.5 V | 0.020 V | ff_hot | 0.015 V | met |

The power-down drain is held with the tank at rest and with the field at
2.8 uW ringing VC to about 0.45 V peak, because the host can power the
receiver down while the transmitter is still on.

When VDDL is removed while PD is low, the up-shifters keep their last
state, PD_BAT stays low and the core keeps drawing from VBAT. This case
fails the own row.

The stretch row at 1.0 uW, N_RESO 10 gives -197 pJ at tt, and the model's
stretch row is not run. The typical run's quiescent power divides as
follows (trapezoidal time average of each block's draw over the resonance
windows, and the replayed logic's mean): ZCD about 195 nW (its boost
included), bias 30 nW, logic 20 nW, lift detector 6 nW, up-shifters 4 nW,
down-shifters 2 nW, every other block under 1 nW.

At N_RESO 4 every event is counted exactly at every corner, with every
mismatch sample. In four of the ten runs at N_RESO 10 and 15 one event saw
one crossing fewer than N_RESO, because ZC gave an extra pulse of 0.3 to 0.5
us. Read point by point, the ZCD's output latch changed state within one
time point with neither F nor E driving it. The two such runs at N_RESO 15
count exactly when repeated with xmu 0.49 (design notes 4.25). At ff_hot
each event delivers 5 to 10 pC and the drain between events, mostly the
ZCD's, takes about as much, so no event of three is good. In that CI run the
StrongARM's output latch also flipped within one time point before the last
event and drew 18 uA for 9 us, which the same run with xmu 0.49 does not
show. The rebuilt ZCD draws more than the one before it (37 against 26 nA at
tt), which costs efficiency. Most junction figures come from the ZCD's E and
F nodes and from trapezoidal ringing after a latch trips within one time
point (design notes 4.25). Open rows and parts stand in `signoff/pending`
with their figures. The design review of the plan and its cover are in
`doc/design_review.rst`, and the failures met while building are in
`doc/design_notes.rst`.

## 3. Tools and commands

The project needs ngspice (with its vlnggen script), Verilator, xschem,
Yosys, Icarus Verilog, Python 3 with NumPy and pytest, the sky130A PDK under
`PDK_ROOT`, and `signoff`, the machine's sign-off command. `signoff run`
judges every row of the specification at every corner. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

The main bench, a charge cycle at 2.8 uW, N_RESO 4 and tt, is set up and run
with

    make setup cycle

and the tests (Python unit tests, the sequencer smoke test on the RTL and on
the gate netlist, and the whole `signoff run`) with

    make setup test

`make setup` installs the Debian and Python packages the project uses and
fails if an EDA tool or the PDK is missing. `.ci/run` runs the same two
steps and prints the open items.

The co-simulated receiver runs keep the solver's default tolerances, with
three settings that the design notes record. `set xtrtol=7` keeps ngspice from
lowering `trtol` to 1 for the whole circuit when XSPICE devices are present.
`build/bench/diodes.ngs` clears the series resistance of the kit's junction
diodes, whose near-zero value left the matrix ill-conditioned. The cycle
deck factors its matrix with KLU, holds its step near 35 ns over each
decisive crossing and stops 2 us after the last measured event. The replay
and `vddl_return` simulate the gate netlist on transistors at
`reltol=1e-4`, because at the default its flip-flops changed state without
a clock edge.

The following table gives the run times measured in that CI run (ngspice
45, one thread a run, 8 cores shared by the runs), and for the tt cycle run
also alone on the idle machine.

| Run | Time |
|---|---|
| `cycle` at tt, 2.8 uW, N_RESO 4, three events | 99 s in CI; 103 s alone: transient 72 s, replay 31 s |
| `cycle` at 1.0 and 1.5 uW, N_RESO 10, ten events | 259 to 400 s |
| `vddl_return`, one forced state at one corner | about 7 to 8 min |
| `zcd_count`, nine residue cases at one corner | 49 to 68 s |
| `make setup test` (build, unit tests, smoke tests, `signoff run`), ending SIGNOFF OPEN | 22.2 min on 8 cores, 152 CPU-minutes |

The waveforms of the tt run (VC, VSW, ZC, CHG, BOOST and the ZCD's E and Q)
show four events 80 us apart, each opening SW1 on a rising crossing, VSW
lifted to VBAT and CHG high for about 0.3 us, with BOOST raised on the
falling zc before each decisive crossing and dropped on the first falling zc
after it. ZC follows each crossing 2.5 to 4.5 us late at base current, as
read at the run's time points of up to 0.5 us, and still gives one short
pulse during wake-up, at about 16 us (design notes 1.14). The tt cycle run
misses its budget of 90 s on one thread. It covers 330 us of receiver time
in about 2,500 time points, and the replay of one event takes about 31 s.
The whole CI is within its aim of 30 minutes on 8 cores and within the 240
CPU-minutes that a 2-core machine has.

## 4. Repository

The following table lists the source folders.

| Folder | Content |
|---|---|
| `xschem/` | leaf cells (bias, ZCD, StrongARM, lift, switches, level shifters) |
| `spice/` | top level `cliresa` |
| `rtl/` | mode sequencer |
| `benches/` | ngspice testbenches, the cycle command bench with its measurement, logic replay and junction monitor, the co-simulation wrapper |
| `scripts/` | synthesis, gate-netlist conversion, co-simulated view, metered top level, junction list and kit-diode generators |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `doc/` | design review and design notes |
| `tests/` | unit tests, the sequencer smoke test and their inputs |
