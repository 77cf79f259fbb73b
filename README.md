# tonpump

tonpump is a regulated Dickson charge-pump hard macro for IHP SG13G2 (ihp-sg13g2 0.3.0). From a 1.08 to 1.32 V
supply it makes a boosted gate voltage of 1.5 to 2.2 V, in eight 0.1 V codes, for the NMOS power switches of an
accelerator tile, at under 25 uA while regulating and under 1 uA in power-down. Regulation is by skipping: a
clocked StrongARM comparator lets a five-stage pump run only in the cycles after it has found the divided output
below the 0.6 V reference. A SystemVerilog sequencer, acting in the transistor decks through ngspice's d_cosim,
parks the output in power-down and raises READY 32 cycles after the output first reaches its set point.

This is a first cut: every block is a hand-written transistor circuit, working at typical; corners, mismatch,
layout, the Python model and the sequencer's own benches follow. What is not met or not built yet is on
`signoff/pending`.

## Block diagram

```
 CLK 10 MHz ─┬──────────────────────────────────────┐
             │       ┌──────────┐ P1,P2 ┌────────┐ PHI1,PHI2 ┌──────────────────┐ VOUT
             │ RUN ─►│ clkgen   ├──────►│ clkdrv ├──────────►│ pump, 5 stages   ├──┬──► switch gates
             │       │ non-ovl. │       └────────┘           │ 6 lv PMOS diodes │  │   (20 pF, 1 uA)
             │ ┌────►│ EN latch ├─ CKC ──────┐               │ 5 x 3 pF cmim    │  │
             │ │     └──────────┘            ▼               └───────┬──────────┘  ├── reservoir 80 pF
             │ │ ABOVE         ┌──────────────────┐          N1..N5  │ pumpsub:     │
             │ └───────────────┤ comp  StrongARM  │◄─ REFF           │ 6 pnpMPA     │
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

RESULTS_TABLE

## Commands

On a fresh machine with the kit under $PDK_ROOT and the tools below on PATH:

    make run     # simulates the macro at typical, code 2.0 V, and writes a plot of VOUT from PD falling
                 # (build/run/vout.png)
    make test    # pytest, then `signoff run signoff/tonpump.toml`, then signoff/pending and the missed test cases

`.ci/run` installs the Python packages (pytest, numpy, matplotlib) and runs `make test`.

## Tools the project needs

- `signoff` (the project's sign-off): its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that all that failed is on `signoff/pending`.
- ngspice with d_cosim (Icarus), Icarus Verilog, Yosys, Python 3 with numpy and matplotlib, pytest.

## Files

`ip/` the leaf blocks (one subcircuit a file) and the top `ip/tonpump.spice`; `rtl/` the sequencer; `benches/`
the ngspice decks; `tonpump/` the measurement code (`measure.py`), the plot and the missed-case list; `tests/`
pytest, with `tests/cases/` the inputs the project writes; `signoff/` the configuration, the locked limits and
the pending list; `docs/` design notes and the review table; `doc/` the second review's cases.
