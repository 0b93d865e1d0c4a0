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
| function, every corner | at least 3 | 2 (ss_cold 3) | ff_hot | 3 | open |
| efficiency, 2.8 uW, N_RESO 4 | at least 25 % | 19.6 % | tt | 19.6 % | open |
| net battery energy, 1.5 uW, N_RESO 10, 10 events | above 0 pJ | -715 pJ (ss_cold +146) | ff_hot | -60.4 pJ | open |
| V_err, mean and 3 sigma | within 50 mV | -382 to +362 mV (ss_cold +31 to +98) | ff_hot | +29 to +97 mV | open |
| charge returned, mean plus 3 sigma | at most 5 % | 26,953 % (ss_cold 14.0 %) | ff_hot | 6.6 % | open |
| wake-up | at most 200 us | 27.0 us | ss_cold | 26.6 us | met |
| power-down drain | at most 10 nA | 4.76 nA | ff_hot | row at ff_hot only | met |
| quiescent power, both rails | at most 300 nW | 202 nW | tt | 202 nW | met |
| junction forward voltage, N_RESO 1 and 15 | at most 200 mV | 741 mV | ss_cold | 670 mV | open |
| bias start-up | at most 200 us | 70.1 us | ss_cold | 61.4 us | met |
| bias loop gain | at most -6 dB | -8.14 dB | ss_cold | -8.25 dB | met |
| model agreement | at most 10 % | model not built | | | open |
| sequencer bench, reset, route, slack | 0 failures, 0 unknowns, no violation, slack at least 0 | not built | | | open |
| drain with VDDL absent (own row) | at most 10 nA | 4.35 nA | ff_hot | row at ff_hot only | met |
| VDDL return, junction (own row), both forced states | at most 200 mV | 129 mV | ss_cold | 129 mV | met |
| VDDL return, SW1 openings before READY (own row) | 0 | 0 | every corner | 0 | met |
| ZCD count over event residues (own row) | 0 edges | 3 (ff_hot 0) | ss_cold | 1 | open |

The stretch row at 1.0 uW, N_RESO 10 gives -134 pJ at tt, and the model's
stretch row is not run. The typical run's quiescent power divides as
follows (static draw of each block over the resonance windows, and the
replayed logic's mean): ZCD 120 nW (its boost included), bias 30 nW, logic
20 nW, lift detector 6 nW, every other block under 1 nW.

The count is right at tt and ss_cold. At ff_hot one event of three still
fails, and some mismatch samples return many times the charge that they
deliver, with V_err up to about 0.4 V.
The ZCD follows a falling crossing about 5 us late at base current, which
misses the small first swing after an event in one ss_cold case of
`zcd_count`. The lift detector still kicks a stack node past ground when
SW2 opens, so every junction run misses its row. Open rows and parts stand
in `signoff/pending` with their figures. The design review of the plan and
its cover are in `doc/design_review.rst`, and the failures met while
building are in `doc/design_notes.rst`.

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
| `cycle` at tt, 2.8 uW, N_RESO 4, three events | 102 s in CI; 76 s alone: transient 55 s, replay 22 s |
| `cycle` at 1.5 uW, N_RESO 10, ten events | 324 to 352 s |
| `vddl_return`, one forced state at one corner | about 9 min |
| `zcd_count`, nine residue cases at one corner | about 75 s |
| `make setup test` (build, unit tests, smoke tests, `signoff run`), ending SIGNOFF OPEN | 22.1 min on 8 cores, about 150 CPU-minutes |

The waveforms of that 76 s tt run (VC, VSW, ZC, CHG) show four events
80 us apart, each opening SW1 on a rising crossing with VC about 30 mV up,
VSW lifted to VBAT, and CHG high for about 0.3 us. ZC follows falling
crossings about 5 us late, and it gives one false pulse during wake-up
(design notes 1.14). The tt cycle run meets its budget of 90 s on one thread. With a working
count it covers 330 us of receiver time (four tank cycles an event) in
about 2,600 time points, and the replay starts from forced flip-flop
states. The whole CI is within its aim of 30 minutes on 8 cores and within
the 240 CPU-minutes that a 2-core machine has.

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
