# tonpump

tonpump is a regulated Dickson charge-pump hard macro for IHP SG13G2 (ihp-sg13g2 0.3.0). From a 1.08 to 1.32 V
supply it makes a boosted gate voltage of 1.5 to 2.2 V, in eight 0.1 V codes, for the NMOS power switches of an
accelerator tile, at under 25 uA while regulating and under 1 uA in power-down. Regulation is by skipping: a
clocked StrongARM comparator lets a five-stage pump run only in the cycles after it has found the divided output
below the 0.6 V reference. A SystemVerilog sequencer, acting in the transistor decks through ngspice's d_cosim,
parks the output in power-down and raises READY 32 cycles after the comparator first finds the output above its
set point, once it has found it below.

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
             │ ┌────►│ EN latch ├─ CKC (+20 ns) ┐            │ 5 x 3 pF cmim    │  │
             │ │     └──────────┘               ▼            └───────┬──────────┘  ├── reservoir 80 pF
             │ │ ABOVE         ┌──────────────────┐          N1..N5  │ pumpsub:     │
             │ └───────────────┤ comp  StrongARM  │◄─ REFF           │ 7 pnpMPA     │
             │                 │ + SR latch       │◄─ TAP            │ (substrate)  │
             │                 └──────────────────┘                                 │
             │                 ┌──────────────────┐  STRTOP  ┌──────────────────┐   │
             │     VREF 0.6 V ►│ dac  rhigh 4.4 M ├◄─────────┤ park  hv PMOS    │◄──┤
             │       (10 pF)   │ 8-tap mux, REFF  │          │ VDD→VOUT, feed   │   │
             │                 │ replica + mux    │          │ VOUT→STRTOP, hv  │   │
             │                 └──────────────────┘          │ shifter on VOUT  │   │
             │                         ▲ SEL[7:0]            └──────────────────┘   │
             │                         │                          ▲ PARK            │
             └────────────────────► seq (SystemVerilog, d_cosim) ─┘ ◄─ PD, CODE[2:0], ABOVE
                                     ─► PARK, RUN, SEL[7:0], READY
```

## Results

Figures from the clean-clone `.ci/run` of commit 420be4b (2026-12-23). `signoff run signoff/tonpump.toml` ends
SIGNOFF OPEN: all that fails is on `signoff/pending`. Transistor level unless a row says model. The pump, clkdrv
and park blocks are simulated from their drawn layout extracted with "c", in every whole-macro row; the clkgen,
comparator, dac, pumpsub and reservoir are schematics, and the sequencer's standard cells are the stock flow's
netlist as the kit's transistor subcircuits. signoff's table labels these rows "met on the
schematic"; the run's netlists (build/signoff/tonpump/netlists) hold the three drawn blocks as extracted. Limits
are the specification's.

| row | limit | typ | slow (ss, 0 C, 1.08 V) | fast (ff, 85 C, 1.32 V) |
|---|---|---|---|---|
| vout_1v5: cycle-averaged output, code 1.5 V, 1 uA | 1.44 to 1.56 V | 1.5093 V | 1.5055 V | 1.5133 V |
| vout_2v2: cycle-averaged output, code 2.2 V, 1 uA | 2.112 to 2.288 V | 2.2083 V | 2.2053 V | 2.2123 V |
| vout_2v2_3sigma: set point at code 2.2 V, mean +- 3 sigma, 30 samples | 2.068 to 2.332 V | 2.1649 to 2.2443 V | - | - |
| vout_2v2_2ua: code 2.2 V at 2 uA | >= 2.112 V | - | 2.2042 V | - |
| ripple, codes 1.5 / 2.2 V | <= 100 mV | 25.7 / 20.6 mV | 17.2 / 12.6 mV | 34.5 / 30.2 mV |
| wakeup: PD falling to within 2 % of final, code 2.0 V | <= 40 us | 5.91 us | 7.81 us | 5.21 us |
| idd: supply current, code 2.0 V, the sequencer's cells included | <= 25 uA | 10.08 uA | - | - |
| idd_pd: power-down current, CLK running, no load | <= 1 uA | - | - | 0.630 uA |
| model_agreement: model minus transistors, mean output, code 2.0 V | <= 20 mV | -8.25 mV (model 1.9991 V, transistors 2.0073 V) | - | - |
| sequencer_rtl: cocotb bench on the RTL, failed cases | 0 | 0 of 7 | - | - |
| sequencer_gates: the same bench on the stock flow's netlist | 0 | 0 of 7 | - | - |
| sequencer_setup / _hold: worst slack, the flow's slow and fast corners, 5 % derate | >= 0 ns | 49.33 / 0.113 ns | - | - |
| sequencer_drc: the kit's KLayout deck on the flow's GDS, density rules left out (pending) | 0 | 0 | - | - |
| regulation_typ (project row): code 2.0 V | 1.92 to 2.08 V | 2.0073 V | - | - |
| stretch: efficiency, code 2.2 V | >= 15 % | 17.25 % | - | - |
| stretch: ripple_50mv, codes 1.5 / 2.2 V | <= 50 mV | 25.7 / 20.6 mV | 17.2 / 12.6 mV | 34.5 / 30.2 mV |

idd at typ by block (setpoint, code 2.0 V): clkdrv 6.93, pump 1.53, clkgen 0.87, comparator 0.84, the
sequencer's cells 0.034 uA. In power-down at fast the sequencer's cells draw 0.506 of the 0.630 uA.

The model (`tonpump/model.py`, fitted at each corner by the model bench from block runs of the extracted pump
and drivers, the dac and the comparator) beside the transistors, same run, typ / slow / fast: set point at code
1.5 V 1.5090 / 1.5048 / 1.5143 V (transistors 1.5093 / 1.5055 / 1.5133), at 2.2 V 2.2082 / 2.2050 / 2.2114 V
(2.2083 / 2.2053 / 2.2123), ripple at 1.5 V 24.6 / 17.4 / 33.0 mV (25.7 / 17.2 / 34.5), wake-up 6.20 / 7.70 /
5.50 us (5.91 / 7.81 / 5.21), mean +-3 sigma at 2.2 V 2.1497 to 2.2552 V at typ (30 samples: 2.1649 to 2.2443).
Every row per corner, the curves and the pins are in the datasheet, `doc/datasheet.md`.

The project's own rows, same run (typ / slow / fast):

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| pump_subst_15 / _22: substrate charge, VOUT held at 1.5 / 2.2 V (R9) | <= 2 % | 0.043 / 0.000 % | 0.015 / 0.042 % | 0.291 / 0.254 % |
| pump_vfwd_15 / _22: peak source-well forward bias | <= 800 mV | 752 / 714 mV | 718 / 656 mV | 720 / 717 mV |
| pump_iout_1v5_slow / _2v2_slow (R5) | >= 8 / 3.2 uA | - | 14.60 / 10.77 uA | - |
| phi_overlap: PHI1 and PHI2 both above 10 % of VDD | <= 10 % | 5.05 % | 3.97 % | 6.26 % |
| clkgen_pattern, _hold, _runlow | 0 | 0 | 0 | 0 |
| clkgen_ckc_delay (R8) | 8 to 38 ns | 19.9 ns | 23.8 ns | 13.8 ns |
| comp_decision_rise / _fall, 1 mV overdrive | <= 10 ns | 1.29 / 1.22 ns | 1.90 / 1.78 ns | 1.10 / 1.05 ns |
| comp_offset, no mismatch | +-2 mV | 0.04 mV | 0.04 mV | 0.04 mV |
| dac_rstring_typ (R13) | 4.312 to 4.488 MOhm | 4.400 MOhm | - | - |
| dac_ratio: worst tap ratio error | <= 0.3 % | 0.001 % | 0.024 % | 0.030 % |
| trip_codes, codes 0 to 7, mismatch off (R4) | +-2 mV | +0.48 / -1.65 / **-4.94** / **-5.73** / **-4.67** / **-2.28** / +0.57 / +0.55 mV | - | - |
| vmax_wake_1v5 / _2v2 (R12) | <= 1.575 / 2.31 V | 1.5520 / 2.2273 V | 1.5295 / 2.2176 V | 1.5385 / 2.2547 V |

**Bold** is outside its limit: trip_codes is on `signoff/pending` with its three recorded attempts
(`doc/design-notes.md`); it is -17 mV at the output at code 3, inside the set point's +-4 %.

The drawn blocks, each `signoff run signoff/NAME.toml` ending SIGNOFF PASS in the same run (drc, lvs and pex
clean, extracted with "c"):

| block | size | row | typ | slow | fast |
|---|---|---|---|---|---|
| tonpump_pump | 270.30 x 79.76 um | pump_iout_2v2, into 2.2 V | 18.85 uA | 10.73 uA | 29.40 uA |
| tonpump_clkdrv | 22.88 x 26.65 um | clkdrv_dead_time | 2.61 ns | 2.33 ns | 2.78 ns |
| tonpump_park | 15.18 x 19.59 um | t_park, PD to VOUT parked | 0.337 us | 0.502 us | 0.259 us |

The four planted faults are caught in the same run: pump_well_tie (the pump's layout) by lvs,
clkgen_no_dead_time (a circuit) by phi_overlap, dac_bottom_segment (a circuit, a divider segment mis-keyed) by the
model's set point at code 2.2 V (model_vout_7, at every corner), and seq_ready_early (the logic, READY a cycle
early) by the cocotb bench (sequencer_rtl, 7 of 7 cases failing). pytest: 56 passed, no case missed.

Run time in the same run: the whole `.ci/run` took 69.4 minutes on 8 cores, of which signoff 4083 s wall
(68.1 minutes) and 13215 s of user CPU (220 CPU-minutes). Both aims are missed: 30 minutes of wall time on 8
cores, and about 200 CPU-minutes of simulation. Not run on 2 cores: there the simulation alone would take at
least 110 minutes (220 / 2), against CI's limit of 120, so the margin is small. The run with the sequencer's
cells (47.4 minutes on one thread) starts about 11 minutes into the signoff run, and the faults (9.6 minutes)
run after the spec, so together they set
the wall time. Each simulation single-threaded, by bench:

| configuration | bench | runs | CPU minutes |
|---|---|---|---|
| tonpump | setpoint (the run with the sequencer's cells, typ code 2.0 V: 47.4 of these; the others 8.2 to 12.5 each) | 8 | 121.0 |
| tonpump | wakeup | 3 | 33.8 |
| tonpump | mismatch | 38 | 24.6 |
| tonpump | model (typ 9.7, of which the whole macro at code 2.0 V about 8; slow 1.5; fast 1.8) | 3 | 13.0 |
| tonpump | faults:model (dac_bottom_segment, the model bench again) | 3 | 13.0 |
| tonpump | pump | 3 | 4.0 |
| tonpump | comp | 3 | 2.5 |
| tonpump | seqflow (the stock flow, the kit's DRC, the gate-level cocotb bench) | 1 | 2.1 |
| tonpump | phases, and faults:phases | 3 + 3 | 1.7 + 1.7 |
| tonpump | powerdown | 1 | 1.7 |
| tonpump | clkgen | 3 | 1.0 |
| tonpump | sequencer, and faults:sequencer | 1 + 1 | under 0.1 each |
| tonpump | dac | 3 | 0.0 |
| tonpump_clkdrv, tonpump_park, tonpump_pump | clkdrv, park, pump_iout | 3 each | 0.3, 0.2, 0.7 |
| all | | 85 | about 221 |

`tonpump/runtimes.py` printed the deck benches (77 runs, 193.2 minutes); it does not see the command benches,
whose times are from the model bench's own cpu_minutes figure and the run folders' file times. The flow that
`make rtl` runs before signoff takes about 1.3 minutes more.

Wake-up at typ, code 2.0 V (`make run` at commit 62619ae, pump, drivers and park block extracted: t_wake 5.91 us,
final value 2.0072 V; written by `tonpump/plot.py`):

![VOUT from PD falling, typ, code 2.0 V](doc/vout_wakeup_typ.png)

The design review's findings, each with its bench and result, are in `doc/design_review.rst`; what is not met or not
built yet is on `signoff/pending`.

## Commands

On a fresh machine with the kit under $PDK_ROOT and the tools below on PATH:

    make run     # draws the core and simulates the macro from PD falling at typical, code 2.0 V, to about
                 # 2 us after READY (about 4 minutes on one core); plot of VOUT in build/run/vout.png
    make test    # pytest, the layout, `signoff run` on every configuration in signoff/ (the macro, and the
                 # pump, clkdrv and park blocks drawn), the run time of each bench, signoff/pending and the
                 # missed test cases

Both install the Python packages the project imports (numpy, matplotlib, pytest, cocotb, and klayout for the
layout script when the Python given as PYTHON_EXE has none) from PyPI when they are missing. `.ci/run` installs
them too, runs `make test` and prints its own wall time. `make layout` draws the GDS alone (build/layout), `make
layout-png` the PNGs in doc/. The sweeps too long for CI are make targets with their own configurations in
`sweeps/`, their results in `doc/sweeps.md`: `make crossings` (each block's shortest bench at the crossings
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
