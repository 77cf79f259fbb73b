# tonpump datasheet

tonpump is a regulated charge pump for IHP SG13G2. It turns a 1.08 to 1.32 V supply into a gate voltage of 1.5
to 2.2 V, set in 0.1 V steps by a 3-bit code, for the NMOS power switches of an accelerator tile. A five-stage
Dickson pump of diode-connected lv PMOS with 3 pF MIM flying capacitors charges an 80 pF reservoir. A clocked
StrongARM comparator compares the output, divided by an rhigh resistor string, with a 0.6 V reference once a
cycle, and the pump runs in a cycle only when the last decision found the output low. In power-down an hv PMOS
parks the output at the supply and the divider is opened at its top. A small synchronous sequencer releases the
park switch on wake-up and raises READY once the output has settled. With BANK = 1 a second bank of the same
pump and clock drivers, pump B, joins the first into the same output, as the README describes; every
characteristic in this datasheet is for BANK = 0.

```
 CLK ──► clkgen ──P1,P2──► clkdrv ──PHI1,PHI2──► pump (5 stages) ──┬──► VOUT (switch gates)
         ▲ ▲ │ └─P1B,P2B─► clkdrv ─PHI1B,PHI2B─► pump B ───────────┤
         │ │ │                                                      ├◄── park (hv PMOS to VDD)
         │ │ └─ CKC ─► comp ◄── TAP ── dac (rhigh string) ◄─────────┤
         │ │            │ ▲                  ▲ SEL[7:0]             └── reservoir 80 pF
         │ └── ABOVE ◄──┘ └── REFF ◄─ VREF   │
         └── BANKEN ◄────────────────┐       │
 PD, CODE[2:0], BANK ──────────────► seq ── PARK, RUN, SEL, READY
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | every block, and the pump's input |
| VSS | ground | 0 V | substrate and return |
| CLK | input | VDD CMOS, 10 MHz, 50 % | pump and comparator clock; must run while PD is low, may run in power-down |
| PD | input | VDD CMOS, asynchronous | 1: power-down (output parked at VDD, pump and comparator stopped); must be high while VDD ramps: the sequencer is cleared only by PD, it has no power-on reset |
| CODE[2:0] | input | VDD CMOS, static | set point 1.5 V + 0.1 V x CODE; may change at any time, also after READY |
| BANK | input | VDD CMOS, static | 0: one bank, as every characteristic in this datasheet; 1: the second bank joins as the README describes; must be driven, never left open (a floating input into the sequencer) |
| VREF | analog input | 0.6 V | the loop's reference, decoupled inside by 10 pF; see its source requirement below |
| VOUT | output | 1.5 to 2.2 V regulated; VDD in power-down | to the switch gates, 20 pF and 1 uA (2 uA held at slow) |
| READY | output | VDD CMOS | 1: 32 clock cycles after the comparator's first decision above the set point that follows one below it, until PD |

VOUT is the only pin above VDD. The devices that see it are hv (the park switch, the divider's feed and the
level shifter, all rated 3.3 V) and the pump's own diodes and capacitors, each of which sees one stage's step.
With the loop open (the comparator held low) the pump would rise toward its open-circuit voltage, 6.25 V at fast (the model bench's fit of the extracted pump, 4.15 V at slow); the park switch, feed and shifter are rated for 3.3 V, so the loop must not be opened in use.

### CLK

CLK must run while PD is low. If it stops after READY, held low or high, the pump stops with PHI1 and PHI2 both
low and VOUT falls on its load, about 15 mV/us at typical, code 2.2 V, 1 uA and 20 pF: it leaves the -4 % band
about 6 us after the last CLK edge, while READY stays high, since only PD clears READY. Raise PD before stopping
CLK. (`make clkstop`, run while this revision was in progress, doc/sweeps.md.)

### VREF's source

The comparator's kick and the REFF replica string draw charge from VREF at every decision, under 0.1 fC a
decision. The macro decouples VREF with 10 pF of MIM inside, which takes the kick, so the pin needs no outside
decoupling: a source of up to 1 MOhm keeps the trip error at TAP within +0.58 to +1.49 mV (the comparator's budget
is 2 mV), and the pin moves by at most 1.22 mV. Every whole-macro bench feeds VREF through 10 kOhm.

| source | trip error at TAP, codes 1.5 and 2.2 V, typ / slow / fast | VREF's largest excursion |
|---|---|---|
| 1 ohm | +0.58 to +1.19 mV | 0.005 mV |
| 10 kOhm | +0.81 to +1.49 mV | 0.65 to 0.88 mV |
| 100 kOhm | +0.81 to +1.49 mV | 0.90 to 1.14 mV |
| 1 MOhm | +0.58 to +1.19 mV | 1.05 to 1.22 mV |

Run: `make vref` (`signoff run sweeps/vref.toml`, `benches/vref.sp`: the mismatch deck's loop with mismatch off,
schematics, codes 1.5 and 2.2 V at the three corners, 24 points), on the tree of commit 22f0c88: SIGNOFF PASS.

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | 0 C | 27 C | 85 C |
| CLK frequency | | 10 MHz | |
| VREF | | 0.6 V | |
| load current | | 1 uA | 2 uA (checked at slow) |
| load capacitance (beside the 80 pF reservoir) | | 20 pF | |

The corners simulated are typ (tt, 27 C, 1.2 V), slow (ss, 0 C, 1.08 V, bcs res, cap and hbt) and fast (ff, 85 C,
1.32 V, wcs res, cap and hbt).

## Characteristics

Every figure in this section is from the clean-clone CI run named in the README's results, unless a line names
another run. "Transistors" is the whole macro in ngspice with the pump, its clock drivers and the park block
extracted from their layout (capacitance only) and the other blocks as schematics; "model" is `tonpump/model.py`,
fitted at that corner by the model's bench (`python3 -m tonpump.modelbench fit`) from block runs of the extracted pump
and drivers.

| parameter | condition | limit | typ | slow | fast |
|---|---|---|---|---|---|
| set point, code 1.5 V | 1 uA | 1.44 to 1.56 V | 1.5105 / 1.5105 V | 1.5065 / 1.5056 V | 1.5153 / 1.5152 V |
| set point, code 2.0 V | 1 uA | 1.92 to 2.08 V | 2.0093 / 2.0083 V | - / 2.0053 V | - / 2.0128 V |
| set point, code 2.2 V | 1 uA | 2.112 to 2.288 V | 2.2088 / 2.2074 V | 2.2056 / 2.2048 V | 2.2131 / 2.2117 V |
| model minus transistors, mean output | code 2.0 V | -20 to 20 mV (stretch 5) | -1.02 mV | - | - |
| set point, code 2.2 V | 2 uA | at least 2.112 V | - | 2.2045 V (transistors) | - |
| set point mean +-3 sigma, code 2.2 V | comparator and divider mismatch | 2.068 to 2.332 V | 2.1528 to 2.2503 V / 2.1489 to 2.2544 V | - / 2.1545 to 2.2510 V | - / 2.1421 to 2.2614 V |
| ripple, peak to peak, code 1.5 V | 1 uA | at most 100 mV (stretch 50) | 25.2 / 24.6 mV | 17.0 / 17.4 mV | 34.2 / 33.0 mV |
| ripple, peak to peak, code 2.2 V | 1 uA | at most 100 mV (stretch 50) | 20.4 / 20.4 mV | 12.9 / 13.5 mV | 29.9 / 28.5 mV |
| wake-up, PD falling to within 2 % | code 2.0 V | at most 40 us | 7.21 / 7.00 us | 7.81 / 7.90 us | 6.91 / 6.70 us |
| supply current, regulating | code 2.0 V, 1 uA | at most 25 uA | 10.14 uA (transistors) | - | - |
| supply current, power-down | CLK running, no load | at most 1 uA | - | - | 0.868 uA (transistors; clean-clone CI of c245e8a) |
| efficiency, load over supply power | code 2.2 V, 1 uA | stretch: at least 15 % | 17.21 % (transistors) | - | - |
| trip noise at the output, rms | code 2.2 V | (own bound 5 mV) | 1.92 mV (model, an estimate from .noise) | 1.81 mV | 2.18 mV |

Each cell gives the transistors first and the model second. The model's pump parameters at each corner, fitted
by the same run (bench modelfit): Vt 0.302 / 0.382 / 0.210 V, C 3.04 / 2.74 / 3.40 pF and
Cs/C 0.031 / 0.007 / 0.064 (typ / slow / fast), which give an open-circuit output of 5.21 / 4.15 / 6.26 V
and fit the pump's load lines at two supplies within 0.17 %. The output's capacitance, reservoir and load with
their parasitics, is 100.2 / 92.2 / 108.2 pF. The model's set point is the divider's ratio (a dac block run)
with the comparator's error at TAP (a trip run on a ramp falling at the load's droop rate), plus half a transfer
less half a cycle's droop; the ripple is one transfer plus one cycle's droop; the wake-up is the Dickson charge
equation integrated cycle by cycle from VDD, after the synchroniser, with the divider's lag in the climb. The
model's trip runs clock the comparator from a clkgen, at the macro's own CKC delay after CLK rising; with them the
model agrees with the transistors within -1.02 mV at code 2.0 V (an ideal clock at CLK rising left it 8 mV low,
design notes).

### Device ratings

Every device of the macro stays within the SG13G2 Process Specification's ratings (sections 2.1 to 2.5) over a
wake-up at code 2.2 V and PD rising 2.25 us after READY, at fast, where the supply, the pump and the overshoot are
largest (the stress bench, `benches/stress.sp`, the whole macro with the drawn blocks extracted; the sequencer's
cells, on VDD only, are left out):

| device class | figure | rating | largest |
|---|---|---|---|
| lv MOS (159) | VGS / VGD | 1.65 V | 1.469 / 1.518 V |
| lv MOS | VDS | BVDSS 2.0 V | 1.497 V |
| hv MOS (6: MPARK, MFEED, the shifter) | VGS / VGD | 3.3 V at L >= 0.5 um (PMOS), 0.6 um (NMOS) | 2.500 / 2.500 V |
| hv MOS | VDS | BVDSS 5.3 V | 2.500 V |
| pump diodes | reverse bias | 1.65 V | 1.349 V |

The hv model cards carry VDB_MAX = 1.6 V under SWSOA, which disagrees with the specification's 12 V junction
breakdown, so ngspice's SOA warnings are not this check.

### Set point against code

The transistors are simulated at codes 0 and 7 at every corner and at code 5 at typ; the model predicts all eight
codes. The crosses are the comparator's trip error at TAP, mismatch off, referred to the output (the mismatch
bench at every code, typ): +0.59 to +1.19 mV at TAP, since REFF's replica follows TAP's source at every code.

![Set point against code](ds_setpoint.png)

| code | target | model typ | model slow | model fast | trip error at TAP, typ (mismatch bench) |
|---|---|---|---|---|---|
| 0 | 1.5 V | 1.5105 V | 1.5056 V | 1.5152 V | +1.19 mV |
| 1 | 1.6 V | 1.6100 V | 1.6054 V | 1.6148 V | +1.11 mV |
| 2 | 1.7 V | 1.7096 V | 1.7053 V | 1.7143 V | +0.76 mV |
| 3 | 1.8 V | 1.8092 V | 1.8052 V | 1.8138 V | +0.72 mV |
| 4 | 1.9 V | 1.9087 V | 1.9052 V | 1.9133 V | +0.68 mV |
| 5 | 2.0 V | 2.0083 V | 2.0053 V | 2.0128 V | +0.65 mV |
| 6 | 2.1 V | 2.1078 V | 2.1050 V | 2.1122 V | +0.62 mV |
| 7 | 2.2 V | 2.2074 V | 2.2048 V | 2.2117 V | +0.59 mV |

### Wake-up

From PD falling the sequencer releases the park switch after two clock edges, the pump runs every cycle until the
first decision above the set point, and READY follows 32 cycles later.

![Wake-up at three corners](ds_wakeup.png)

### Regulation and ripple

The loop is a clocked on/off loop. It has no linear amplifier and no self-biased block, so no phase margin
applies: its behaviour is a limit cycle. Each burst, at 1 uA a single pump cycle, lifts the output by one transfer,
(Voc - VOUT)(C + Cs)/N onto the output's 100 pF, and the load then discharges it until the next decision finds
it low. The comparator decides on CKC, about 20 ns after the rising CLK edge, and the pump acts in the following
CLK-low half, so the output
overshoots the trip point by at most one transfer. The ripple is this sawtooth, and the cycle-averaged output
sits about half a transfer above the trip point.

![Limit cycle at typ](ds_ripple.png)

### Mismatch

Thirty seeded samples of the comparator and divider (with the park block's feed) at typ, code 2.2 V: the output
at the comparator's first decision above the set point. The samples' mean +-3 sigma is the row vout_2v2_3sigma in the
table above (sigma 16.3 mV at the output). The comparator is clocked from clkgen's last stage at the macro's CKC
delay. The model applies the kit's mismatch coefficients to the comparator's pairs (4.31 mV one sigma at TAP at
typ, against 4.42 mV sampled by the comparator's own bench, both over the plan's 4 mV budget for the comparator
alone; in the loop the spread at TAP is 3.0 to 3.5 mV, doc/sweeps.md) and to the string's segments, and adds the
noise estimate, so its 3-sigma band is wider than the samples' and on the safe side.

![Set point spread](ds_mismatch.png)

### Supply current

![Supply current by block](ds_idd.png)

The supply current is the mean over the set-point window, the whole regulation cycles after READY, of the macro
run's VDD current, plus the sequencer's cells from their own run on the same CLK, PD, CODE and ABOVE, once their
clock is gated (0.024 uA at typ). In power-down the cells draw 0.640 of the 0.868 uA at fast, 85 C (the powerdown
bench, the cells in the macro run, clean-clone CI of c245e8a), with their clock gated off at its root.

The clock drivers dominate: they charge the flying capacitors' bottom plates and the pump's input every cycle
that the pump runs.

### Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the comparator's noise is an
estimate from `.noise`, made by the model bench at each corner. The input pair is biased at its operating point
halfway through integration and its output noise is integrated over the bandwidth of the integration window (a
rough estimate of the StrongARM's noise bandwidth). The divider string and its replica are a second `.noise`
run; rhigh does make thermal noise there (1.02 times of 4kTR at typ). At typ this gives 0.47 mV rms at TAP
from the pair and 0.23 mV from the string, so the trip point at code 2.2 V moves by 1.92 mV rms
at the output (slow 1.81 mV, fast 2.18 mV). The model adds it to the
mismatch spread in its 3-sigma band.

## Layout

The pump, its clock drivers and the park block with its level shifter are drawn by `layout/tonpump_layout.py`
on the kit's PCells (`make layout`; the PNGs by `make layout-png`), each clean in the kit's DRC and matched in LVS
by its own configuration in `signoff/`, and simulated extracted (capacitance) in every whole-macro figure above.
The comparator, divider, clock generator and reservoir are schematics. The sequencer's cells are placed and
routed by the stock flow (`flow/`) in a 160 um square block.

| block | size |
|---|---|
| tonpump_pump | 270.30 x 79.76 um |
| tonpump_clkdrv | 22.88 x 26.65 um |
| tonpump_park | 15.18 x 20.19 um |

![pump](layout_pump.png)
![clkdrv](layout_clkdrv.png)
![park](layout_park.png)

## Sequencer timing

| event | response | figure |
|---|---|---|
| PD rises | PARK = 1, RUN = 0 and READY = 0 at once, without a clock; the sequencer's clock stops | combinational |
| PD rises | VOUT parked within 20 mV of VDD (from 2.3 V, 100 pF, 1 uA; the park block's bench) | t_park 0.443 / 0.647 / 0.350 us (typ / slow / fast), drc, lvs and pex clean, SIGNOFF PASS us (typ / slow / fast) |
| PD falls | PARK = 0 and RUN = 1 after two rising CLK edges (reset synchroniser) | 2 cycles |
| RUN rises | the comparator's first two decisions are ignored | 2 cycles |
| a counted decision below the set point, then the first above it | READY = 1 exactly 32 rising CLK edges after the edge that takes the one above; the sequencer's clock then stops | 32 cycles |
| every counted decision above the set point (VREF missing) | READY stays low | |
| PD falls | READY rises, code 2.0 V (wakeup bench, from PD falling) | 7.65 / 10.55 / 5.95 us (typ / slow / fast) |
| CODE changes | SEL follows at once, also after READY | combinational |

The park time is the park block's own bench (signoff/tonpump_park.toml, drawn and extracted), from PARK rising
until VOUT is within 20 mV of VDD. The sequencer is `rtl/tonpump_seq.sv`, checked by its cocotb bench on the RTL
and on the stock flow's gate netlist (nine cases each, no failure in the CI run named in the README). The root
clock gate is a kit nand3 whose enable is timed by the flow (row sequencer_gate_enable, 0.26 ns of slack).

## What the macro does not do

- It has no trim. The set point is untrimmed at every corner, within +-4 %.
- With BANK = 0 it does not regulate a load above 2 uA (the pump's headroom at slow is checked at 2 uA).
- It does not monitor its own output: READY says that the sequence has run, not that VOUT is within limits.
- VREF is not buffered inside the macro; it is decoupled by 10 pF there.
- It does not stop safely on its own when CLK stops while PD is low (see CLK above).
