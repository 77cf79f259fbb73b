# tonpump

tonpump is a regulated Dickson charge-pump hard macro for IHP SG13G2 (ihp-sg13g2 0.3.0). From a 1.08 to 1.32 V
supply it makes a boosted gate voltage of 1.5 to 2.2 V, in eight 0.1 V codes, for the NMOS power switches of an
accelerator tile, at under 25 uA while regulating and under 1 uA in power-down. Regulation is by skipping: a
clocked StrongARM comparator lets a five-stage pump run only in the cycles after it has found the divided output
below the 0.6 V reference. A SystemVerilog sequencer, acting in the transistor decks through ngspice's d_cosim,
parks the output in power-down and raises READY 32 cycles after the output first reaches its set point.

Every block is a hand-written transistor circuit. The pump, its clock drivers and the park switch with its level
shifter are drawn by one klayout.db script on the kit's PCells (`layout/tonpump_layout.py`), clean in DRC, matched
in LVS, and simulated extracted in every whole-macro row; the other blocks are schematics. The Python model and
the sequencer's own benches and flow follow. What is not met or not built yet is on `signoff/pending`.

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
             │                 │ 8-tap mux, REFF  │          │ VDD→VOUT, feed   │   │
             │                 │ replica          │          │ VOUT→STRTOP, hv  │   │
             │                 └──────────────────┘          │ shifter on VOUT  │   │
             │                         ▲ SEL[7:0]            └──────────────────┘   │
             │                         │                          ▲ PARK            │
             └────────────────────► seq (SystemVerilog, d_cosim) ─┘ ◄─ PD, CODE[2:0], ABOVE
                                     ─► PARK, RUN, SEL[7:0], READY
```

## Results

Figures from the clean-clone `.ci/run` of commit ce14a80 (`signoff run signoff/tonpump.toml`, 2026-12-22,
verdict SIGNOFF OPEN: all that failed is on `signoff/pending`), transistor level, schematic (no layout yet).
Limits are the specification's; **bold** is outside its limit.

| row | limit | typ | slow (ss, 0 C, 1.08 V) | fast (ff, 85 C, 1.32 V) |
|---|---|---|---|---|
| vout_1v5: cycle-averaged output, code 1.5 V, 1 uA | 1.44 to 1.56 V | 1.5151 V | 1.5077 V | 1.5218 V |
| vout_2v2: cycle-averaged output, code 2.2 V, 1 uA | 2.112 to 2.288 V | 2.2112 V | 2.2071 V | 2.2190 V |
| vout_2v2_3sigma: set point at code 2.2 V, mean +- 3 sigma, 30 samples | 2.068 to 2.332 V | 2.1688 to 2.2396 V | - | - |
| vout_2v2_2ua: code 2.2 V at 2 uA | >= 2.112 V | - | 2.2053 V | - |
| ripple, codes 1.5 / 2.2 V | <= 100 mV | 43.2 / 33.9 mV | 28.2 / 27.4 mV | 58.3 / 50.0 mV |
| wakeup: PD falling to within 2 % of final, code 2.0 V | <= 40 us | 9.40 us | 10.70 us | 11.50 us |
| idd: supply current, code 2.0 V, the sequencer's cells included | <= 25 uA | 9.57 uA | - | - |
| idd_pd: power-down current, CLK running, no load | <= 1 uA | - | - | 0.480 uA |
| model_agreement | <= 20 mV | not built (pending) | - | - |
| sequencer_rtl, _gates, _setup, _hold, _drc | 0 failures, slack >= 0 | not built (pending) | - | - |
| regulation_typ (project row): code 2.0 V | 1.92 to 2.08 V | 2.0124 V | - | - |
| stretch: efficiency, code 2.2 V | >= 15 % | 18.55 % | - | - |
| stretch: ripple_50mv, codes 1.5 / 2.2 V | <= 50 mV | 43.2 / 33.9 mV | 28.2 / 27.4 mV | **58.3** / **50.04** mV |

The runs of the two rows that first failed in CI (fast, code 1.5 V; two mismatch samples) and their fixes are
in `doc/design-notes.md`.

Wake-up at typ, code 2.0 V (`make run` at commit 25b3885, pump, drivers and park block extracted: t_wake 6.01 us, final
value 2.0073 V; written by `tonpump/plot.py`):

![VOUT from PD falling, typ, code 2.0 V](doc/vout_wakeup_typ.png)

The design review's findings, each with its bench and result, are in `doc/design_review.rst`; what is not met or not
built yet is on `signoff/pending`.

## Commands

On a fresh machine with the kit under $PDK_ROOT and the tools below on PATH:

    make run     # draws the core, simulates the macro at typical, code 2.0 V, and writes a plot of VOUT from
                 # PD falling (build/run/vout.png)
    make test    # pytest, the layout, `signoff run` on every configuration in signoff/ (the macro, and the
                 # pump, clkdrv and park blocks drawn), the run time of each bench, signoff/pending and the
                 # missed test cases

Both install the Python packages the project imports (numpy, matplotlib, pytest, and klayout for the layout
script when the Python given as PYTHON_EXE has none) from PyPI when they are missing. `.ci/run` installs them too
and runs `make test`. `make layout` draws the GDS alone (build/layout), `make layout-png` the PNGs in doc/.
The sweeps too long for CI are make targets with their own configurations in `sweeps/`, their results in
`doc/sweeps.md`: `make crossings` (each block's shortest bench at the crossings beyond the three corners),
`make pdentry` (PD rising while regulating), `make handover` (the comparator's trip with the drivers switching
and planted coupling), `make powerup` (VDD ramped with PD high), `make r11` (the mismatch spread decomposed).

## Tools the project needs

- `signoff` (the project's sign-off): its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that all that failed is on `signoff/pending`.
- ngspice with d_cosim (Icarus), Icarus Verilog, Yosys, KLayout's Python module with the kit's PCells, Python 3
  with numpy and matplotlib, pytest.

## Files

`ip/` the leaf blocks (one subcircuit a file) and the top `ip/tonpump.spice`; `layout/tonpump_layout.py` the
drawn core; `rtl/` the sequencer; `benches/` the ngspice decks; `tonpump/` the measurement code (`measure.py`),
the plot, the run-time table and the missed-case list; `tests/` pytest, with `tests/cases/` the inputs the
project writes and `tests/faults/` the planted bugs; `signoff/` the configurations (the macro, and one for each
drawn block), the locked limits and the pending list; `sweeps/` the long sweeps' configurations; `doc/` the
review table (`design_review.rst`), design notes, sweep results and PNG plots.
