# tonpump

tonpump is a regulated Dickson charge-pump hard macro for IHP SG13G2 (ihp-sg13g2 0.3.0). From a 1.08 to 1.32 V
supply it makes a boosted gate voltage of 1.5 to 2.2 V, in eight 0.1 V codes, for the NMOS power switches of an
accelerator tile, at under 25 uA while regulating and under 1 uA in power-down, with one flying-capacitor bank or,
for tiles with more switch-gate leakage, two (BANK = 1: 15 uA held at code 2.2 V at slow). Regulation is by
skipping: a clocked StrongARM comparator lets a five-stage pump run only in the cycles after it has found the
divided output below the 0.6 V reference. A SystemVerilog sequencer, acting in the transistor decks through
ngspice's d_cosim, parks the output in power-down and raises READY 32 cycles after the comparator first finds the
output above its set point, once it has found it below; with BANK = 1 it lets the second bank join at that
decision.

Every block is a hand-written transistor circuit. The pump, its clock drivers and the park switch with its level
shifter are drawn by one klayout.db script on the kit's PCells (`layout/tonpump_layout.py`), clean in DRC, matched
in LVS, and simulated extracted in every whole-macro row; the other blocks are schematics. A Python model
(`tonpump/model.py`) fits the Dickson output equation per corner from block runs and predicts the set point,
ripple and wake-up; the sequencer has a self-checking cocotb bench round that model and goes through the kit's
stock OpenROAD flow. The datasheet is `doc/datasheet.md`. What is not met or not built yet is on
`signoff/pending`.

## Block diagram

```
 CLK 10 MHz ─┬──────────────────────────────────────┐
             │       ┌──────────┐ P1,P2 ┌────────┐ PHI1,PHI2 ┌──────────────────┐ VOUT
             │ RUN ─►│ clkgen   ├──────►│ clkdrv ├──────────►│ pump, 5 stages   ├──┬──► switch gates
             │       │ non-ovl. │       └────────┘           │ 6 lv PMOS diodes │  │   (20 pF, 1 uA)
             │ ┌────►│ EN flop  │P1B,P2B┌────────┐PHI1B,PHI2B│ 5 x 3 pF cmim    │  │
 BANKEN ─────┼─┼────►│ BANK flop├──────►│ clkdrv ├──────────►│ pump B (BANK = 1)├──┤
 (from seq)  │ │     └──────────┘       └────────┘           └───────┬──────────┘  ├── reservoir 80 pF
             │ │          └─ CKC (+20 ns) ┐                N1..N5  │ pumpsub      │
             │ │ ABOVE         ┌──────────▼───────┐        (each bank): 6 pnpMPA  │
             │ └───────────────┤ comp  StrongARM  │◄─ REFF                        │
             │                 │ + SR latch       │◄─ TAP                         │
             │                 └──────────────────┘                               │
             │                 ┌──────────────────┐  STRTOP  ┌──────────────────┐ │
             │     VREF 0.6 V ►│ dac  rhigh 4.4 M ├◄─────────┤ park  hv PMOS    │◄┤
             │       (10 pF)   │ 8-tap mux, REFF  │          │ VDD→VOUT, feed   │ │
             │                 │ replica + mux    │          │ VOUT→STRTOP, hv  │ │
             │                 └──────────────────┘          │ shifter on VOUT  │ │
             │                         ▲ SEL[7:0]            └──────────────────┘ │
             │                         │                          ▲ PARK          │
             └────────────────────► seq (SystemVerilog, d_cosim) ─┘ ◄─ PD, CODE[2:0], BANK, ABOVE
                                     ─► PARK, RUN, SEL[7:0], READY, BANKEN (bank B joins at the first
                                        decision above, or after 64 cycles)
```
## Results

From the clean-clone `.ci/run` of commit 154da03 (2026-12-24): `signoff run signoff/tonpump.toml` ends SIGNOFF PASS, and
the three drawn blocks' configurations end SIGNOFF PASS. Each row is the specification's limit and its worst value
over the corners it is judged at, on transistors, with the pump, its drivers and the park block extracted from
their layout (capacitance) in every whole-macro row and the other blocks as schematics; signoff's table labels
them "met on the schematic". Every row per corner, with the model beside the transistors, is in the datasheet
(`doc/datasheet.md`).

| row | limit | worst | where |
|---|---|---|---|
| vout_1v5 | at least 1.44, at most 1.56 V | 1.5153 V | fast code=0 |
| vout_2v2 | at least 2.112, at most 2.288 V | 2.2131 V | fast code=7 |
| vout_2v2_3sigma | at least 2.068, at most 2.332 V | 2.2503 V | typ, mean + 3 sigma of 30 samples (mean - 3 sigma 2.1528 V) |
| vout_2v2_2ua | at least 2.112 V | 2.2045 V | slow code=7 iload=2e-06 |
| ripple | at most 100 mV | 34.2 mV | fast code=0 |
| wakeup | at most 40 us | 7.8084 us | slow code=5 |
| idd | at most 25 uA | 10.137 uA | typ code=5 |
| idd_pd | at most 1 uA | 0.86815 uA | fast (clean-clone CI of c245e8a) |
| model_agreement | at least -20, at most 20 mV | -1.0172 mV | typ |
| sequencer_rtl | at most 0 tests | 0 tests | typ |
| sequencer_gates | at most 0 tests | 0 tests | typ |
| sequencer_setup | at least 0 ns | 49.269 ns | typ |
| sequencer_hold | at least 0 ns | 0.11963 ns | typ |
| sequencer_drc | at most 0 violations | 0 violations | typ |
| efficiency (stretch) | at least 15 % | 17.206 % | typ code=7 |
| ripple_50mv (stretch) | at most 50 mV | 34.2 mV | fast code=0 |
| trip_codes | at least -2, at most 2 mV | 1.1856 mV | typ code=0 |
| trip_codes_corners | at least -2, at most 2 mV | 1.166 mV | fast code=0 |
| vmax_wake_1v5 | at most 1.575 V | 1.5667 V | fast code=0 |
| vmax_wake_2v2 | at most 2.31 V | 2.2539 V | fast code=7 |
| stress_lv_vgs / _vgd / _vds | at most 1.65 / 1.65 / 2.0 V | 1.469 / 1.518 / 1.497 V | fast code=7 |
| stress_hv_vgs / _vgd / _vds | at most 3.3 / 3.3 / 5.3 V | 2.500 / 2.500 / 2.500 V | fast code=7 |
| stress_diode_reverse | at most 1.65 V | 1.3492 V | fast code=7 |
| sequencer_gate_enable | at least 0 ns | 0.26 ns | typ |
| model_agreement_5mv (stretch) | at least -5, at most 5 mV | -1.0172 mV | typ |

What is not met or not built yet is on `signoff/pending` (seqflow_density: the sequencer's unfilled 160 um block fails the kit's density rules, which sequencer_drc leaves out). The four planted faults are caught in the
same run: pump_well_tie (the pump's layout) by lvs, clkgen_no_dead_time (clkgen's pull-up resistors drawn 1 um
long) by phi_overlap, dac_bottom_segment (a divider segment mis-keyed) by the model's set point at code 2.2 V
(model_vout_7), and seq_ready_early (READY a cycle early) by the cocotb bench. pytest: 62 passed, no case missed.

### Run time

The same run took 20 minutes 53 seconds on 8 cores (budget 35 minutes), of which signoff 1175 s wall and 7293 s of user CPU; a PD-entry sweep shared the machine on two cores for about its first 12 minutes. Simulation took 125.3 CPU-minutes against the 150 limit, missing the 120 aim, and the faults' reruns 5.2 minutes against 5, a miss. Simulation by bench, one thread a run
(`tonpump/runtimes.py`, printed by `make test`; wall time of each run folder, which on a shared machine is above
the CPU time):

```
configuration    bench                         runs  minutes  longest
tonpump          clkgen                           3      1.1      0.4
tonpump          comp                             3      2.6      0.9
tonpump          dac                              3      0.0      0.0
tonpump          faults:modelfit                  3      2.9      1.1
tonpump          faults:phases                    3      2.2      0.8
tonpump          faults:sequencer                 1      0.0      0.0
tonpump          mismatch                        44     19.5      0.7
tonpump          model                            1      6.4      6.4
tonpump          modelfit                         3      2.3      0.8
tonpump          phases                           3      2.0      0.7
tonpump          powerdown                        1      1.8      1.8
tonpump          pump                             3      4.1      1.5
tonpump          seqflow                          1      1.6      1.6
tonpump          sequencer                        1      0.0      0.0
tonpump          setpoint                         8     57.4      8.5
tonpump          stress                           1      3.1      3.1
tonpump          wakeup                           3     16.6      6.8
tonpump_clkdrv   clkdrv                           3      0.4      0.2
tonpump_park     park                             3      0.3      0.1
tonpump_pump     pump_iout                        3      0.8      0.3
all                                              94    125.3      8.5
simulation 125.3 CPU-min (limit 150), faults 5.2 (limit 5), longest run 8.5 min (limit 20)
```

Wake-up at typ, code 2.0 V, from the same run's wakeup bench (t_wake 7.21 us; written by `tonpump/plot.py`):

![VOUT from PD falling, typ, code 2.0 V](doc/vout_wakeup_typ.png)

The design review's findings, each with its bench and result, are in `doc/design_review.rst`.

## Commands

On a fresh machine with the kit under $PDK_ROOT and the tools below on PATH:

    make run     # draws the core and simulates the macro from PD falling at typical, code 2.0 V, to about
                 # 2 us after READY; plot of VOUT in build/run/vout.png. About 4 minutes on one core,
                 # estimated from the wakeup bench's runs (6.8 min to 19 us at typ in CI); not timed on this tree
    make test    # pytest, the layout, `signoff run` on every configuration in signoff/ (the macro, and the
                 # pump, clkdrv and park blocks drawn), the run time of each bench, signoff/pending and the
                 # missed test cases

Both install the Python packages the project imports (numpy, matplotlib, pytest, cocotb, and klayout for the
layout script when the Python given as PYTHON_EXE has none) from PyPI when they are missing. `.ci/run` installs
them too, runs `make test` and prints its own wall time. `make layout` draws the GDS alone (build/layout), `make
layout-png` the PNGs in doc/. The sweeps too long for CI are make targets with their own configurations in
`sweeps/`, their results in `doc/sweeps.md`: `make bank` (the second bank's ten whole-macro runs: the wake-up peaks,
ripple, supply current, BANK steps, power-down, and 15 uA at slow with the model's agreement), `make crossings` (each block's shortest bench at the crossings
beyond the three corners), `make pdentry` (PD rising while regulating), `make handover` (the comparator's trip
with the drivers switching and planted coupling), `make powerup` (VDD ramped with PD high), `make r11` (the
mismatch spread decomposed), `make vref` (the trip point against VREF's source impedance), `make clkstop` (CLK
held low or high after READY).

## Tools the project needs

- `signoff` (the project's sign-off): its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that all that failed is on `signoff/pending`.
- ngspice with d_cosim (Icarus), Icarus Verilog, Yosys, OpenROAD-flow-scripts in $FLOW_HOME (the sequencer's
  flow), KLayout with its Python module and the kit's PCells and DRC deck, Python 3 with numpy, matplotlib,
  pytest and cocotb.

## Files

`ip/` the leaf blocks (one subcircuit a file) and the top `ip/tonpump.spice`; `layout/tonpump_layout.py` the
drawn core; `rtl/` the sequencer; `flow/` its OpenROAD flow configuration, constraints and script; `benches/` the
ngspice decks and the sequencer's cocotb bench (`seq_tb.py`); `tonpump/` the measurement code (`measure.py`), the
model (`model.py`) and its bench (`modelbench.py`), the cocotb runner (`seqbench.py`), the plots, the run-time
table and the missed-case list; `tests/` pytest, with `tests/cases/` the inputs the project writes and
`tests/faults/` the planted bugs; `signoff/` the configurations (the macro, and one for each drawn block), the
locked limits and the pending list; `sweeps/` the long sweeps' configurations; `doc/` the datasheet
(`datasheet.md`), the review table (`design_review.rst`), design notes, sweep results and PNG plots.
