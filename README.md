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
synthesised by Yosys onto sky130_fd_sc_hd and simulated in ngspice as the
kit's transistor-level cells.

## 2. Results

RESULTS_TABLE

## 3. Tools and commands

The project needs ngspice, xschem, Yosys, Icarus Verilog, Python 3 with
NumPy and pytest, the sky130A PDK under `PDK_ROOT`, and `signoff`, the
machine's sign-off command. `signoff run` judges every row of the
specification at every corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

The main bench, a charge cycle at 2.8 uW, N_RESO 4 and tt, is set up and run
with

    make setup cycle

and the tests (Python unit tests, the sequencer smoke test and the whole
`signoff run`) with

    make setup test

`make setup` installs the Debian and Python packages the project uses and
fails if an EDA tool or the PDK is missing. `.ci/run` runs the same two
steps and prints the open items.

RUN_TIMES

## 4. Repository

The following table lists the source folders.

| Folder | Content |
|---|---|
| `xschem/` | leaf cells (bias, ZCD, StrongARM, lift, switches, level shifters) |
| `spice/` | top level `cliresa` |
| `rtl/` | mode sequencer |
| `benches/` | ngspice testbenches and the cycle measurement |
| `scripts/` | synthesis, gate-netlist conversion and junction-monitor generators |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `doc/` | design review and design notes |
| `tests/` | unit tests, the sequencer smoke test and their inputs |
