# tonpump: design notes

These notes record each design failure we met on the macro, its cause and the fix that stands, block by block.

## Pump and its substrate PNPs

**Substrate loss in the pump diodes (R3, R9).** With the first cut's 3 um diodes the pump bench, clocked without a
break with VOUT held, lost 8.2 to 11.1 % of the delivered charge to the pnpMPA collectors at fast and 0.8 to 4.7 %
at typ (1.1 to 2.4 V), against the 2 % budget, with up to 0.93 V of source-well forward bias. The drivers' edges
of about 1 ns push the driver's whole current through each diode at the start of a transfer, and the diode's
p+/n-well junction, which is the emitter of its vertical PNP, then conducts. We widened the diodes to 12 um (one
finger, 0.15 um long) and took pumpsub's emitter areas from their drawn sources (12 um x 0.34 um), keeping the
drivers strong because weaker edges cost output current that the slow 2 uA row needs. The pump bench at fast then
gave 0.18 / 0.17 % clocked without a break and 0.076 / 0.042 % one cycle in ten (1.5 / 2.2 V), with a peak forward
bias of 720 mV, and pumpsub is in every whole-macro deck, so the rows count what is left.

## Clock generator and drivers

**Overlap of PHI1 and PHI2 at the pump (R9).** The phases never overlapped at clkgen's outputs, but with the
first-cut drivers the phases bench (`benches/phases.sp`, clkgen, clkdrv and the pump together) gave a largest
min(PHI1, PHI2) of 39.7 / 33.0 / 51.7 % of VDD (typ / slow / fast) against 10 %. The phase held low was lifted by
the other phase's transfer current through its last NMOS, and clkgen left only 0.6 to 1.3 ns of dead time for the
drivers to turn off in. We made the last NMOS four times wider (16 um), split the last stages' gates, so that each
device is driven by a pre-driver of its own that turns it off fast and on slowly, and lengthened the enable PMOS
of clkgen's NOR gates from 2 to 8 um, which raises the dead time to 2.4 to 4.4 ns. The phases bench then gave 6.1
/ 4.6 / 8.4 % with the output current unchanged (34.3 uA at fast and 10.9 uA at slow into 2.2 V). The wider NMOS
alone is not the way, since its faster fall raised the substrate charge at fast to 1.94 %, and the split gates
without the longer dead time overlapped in time (21 to 32 %), also with each phase fed back into the other chain.

**Drivers' dead time against the diodes' forward bias.** With the split gates, `benches/clkdrv.sp` (ideal phases
2.2 ns apart into the bottom plates, drawn and extracted) gave 2.01 / 1.53 / 2.27 ns of dead time at
typ / slow / fast against the 2.0 ns row, because a falling phase waited for AN to rise through its weak
0.3/0.5 um pull-up into the 16 um NMOS gate. Widening that pull-up to 0.6 um met the row but turned the NMOS on
faster and drove the diodes harder (796 mV of forward bias at typ against the 800 mV bar, 0.83 % of substrate
charge at fast). We keep AN's pull-up at 0.3/0.5 um and take the dead time from a later PMOS turn-on instead, with
AP's pull-down 0.3/3 um. The drawn drivers give 2.61 / 2.33 / 2.78 ns (`signoff run signoff/tonpump_clkdrv.toml`,
PASS), and the schematics give at most 743 mV of forward bias, at most 0.24 % of substrate charge and a phase
overlap of 4.5 / 3.5 / 5.7 %, with 10.85 uA at slow into 2.2 V as before. AP's pull-down 1 or 2 um long is not
enough (1.69 and 2.03 ns at slow).

**Lumped flying caps in the driver bench.** With 9 and 6 pF lumped on PHI1 and PHI2 the first clkdrv bench showed
the outputs overlapping at 10 % of VDD for 3.4 to 3.8 ns. A lumped cap slows the falls to 6.5 to 9.4 ns, while in
the pump a flying cap loads its line only while a diode conducts. So we judge the drivers' own dead time into the
bottom plates, and the non-overlap with the pump as load on the phases bench.

**Comparator clock on the drivers' edges (R8).** CKC rising was the edge at which the drivers switch mA into the
flying caps, so the comparator regenerated while coupling and a shared ground moved its inputs. We delay CKC's
rising edge by an rhigh RC (0.5 um x 494 um, its own distributed capacitance being the C) into a footed dynamic
stage that is precharged, and the RC reset, while the gated clock is low. The clkgen bench gives CKC rising 19.9 /
23.8 / 13.8 ns after CLK (typ / slow / fast) and falling 0.5 to 1.2 ns after it. A plain inverter behind the RC
drew 1.6 uA at typ and 3.3 uA at fast of crowbar current through its slow input, and without the reset the RC did
not discharge within the 50 ns low half at typ and fast, so the delay collapsed.

**Supply current of clkgen over its share.** The plan gives clkgen 0.5 uA. The first cut drew 0.58 uA at typ with
the clkgen bench's 30 fF of loads (0.22 uA without them), and the delayed comparator clock adds the RC's charge
(C VDD f, about 0.5 uA), so clkgen draws 1.36 uA enabled at typ (1.10 at slow, 2.29 at fast). This is not fixed.
The supply-current row (25 uA) and the efficiency stretch keep their margin, so only the budget's split is broken.

**Channel charge of clkgen's long enable pmos (R16).** The stress bench at fast gave the lv devices 1.653 V of
VGS and VGD, over the process specification's 1.65 V. clkgen's N2 dipped to -0.33 V and N2_B rose to 0.58 V above
VDD every cycle: the NORs' 8 um long enable pmos (XN3, XP3) drew its ~10 fC of channel charge from the floating N1
and N2 as it turned on, down to the junction clamp, and dumped it into N1_B and N2_B as it turned off. Its
channel transit time (~10 ns) is also far beyond its 0.2 ns edges, outside what a quasi-static model covers: with
the kit's NQS card on those two devices, P1 and P2 rose about 20 ns after their CLK edge at fast, against 3 ns.
Fix: a minimum pmos with 150 um of rhigh (~480 kOhm) between it and N1 or N2. The dead time is 3.4 to 3.8 ns at
the three corners (clkgen bench), phi_overlap 5.1 / 4.0 / 6.2 % (typ / slow / fast), N1 and N2 stay above
-0.016 V, and the stress bench's lv VGS falls to 1.47 V; clkgen draws 0.34 uA more at fast when enabled every
cycle. More capacitance on N1 and N2 did not help (2 fF: still -0.33 V, dead time 4.4 ns).

## Divider (dac)

**String resistance (R13).** The string read 4.82 MOhm instead of 4.4. The kit's rhigh subcircuit passes
w - 0.04 um to a model that narrows by 0.04 um more, so 0.5 um drawn simulates 0.42 um wide. The segment lengths
now come from 3238 ohm/um, and `benches/dac.sp` gives 4.400 MOhm at typ (3.511 at slow, 4.805 at fast) with the
tap ratios within 0.031 %.

**Comparator kickback through the divider (R4).** With REFF fed through a single 0.95 MOhm rhigh and one on gate,
the mismatch deck with mismatch off tripped 4.6 to 6.2 mV high at TAP (+14 to +23 mV at the output) at every
corner at codes 0 and 7, against the 2 mV budget, although the kick was mostly common-mode (70 to 88 mV on each
input, about 16 mV differential). An AC run of the dac alone showed that the string's distributed parasitics make
TAP a lossy source (0.5 MOhm in parallel with 208 fF at 10 MHz) where the lumped replica was not (1.0 MOhm with
179 fF), and the comparator alone with equal ideal networks on both inputs gave 0.16 to 0.24 mV. The fix is a
replica string with both ends on VREF, so that it carries no current, and the mux's gates on REFF, at a cost of
about 1490 um more of 0.5 um rhigh. On copies it gave 0.24 to 0.60 mV at every corner and both codes, where seven
off gates on the lumped REFF gave 5.0 to 5.2 mV and a larger REFF cap made it worse (6.0 to 6.2 mV).

**Wake-up overshoot (R12).** At fast, code 1.5 V, the setpoint deck's wake-up peaked at 1.640 V (+9.3 %, where the
bound is +5 %), the pump running about five cycles past the set point. While the output climbed at 0.25 V/us, TAP
lagged it by about 0.5 us, several times the tap's lumped 1 MOhm and 150 fF, so the string's distributed
capacitance set the overshoot. We compensate both strings with MIM caps across their three sections (0.5, 1.283
and 0.316 pF, C x R of 0.60 to 0.83 us, 4.2 pF and about 2800 um2 in all), and `benches/daclag.sp` gives a lag of
+0.5 / -0.8 mV at fast (codes 0 / 7). With the 150 fF on TAP and REFF of the next note, the wake-up at fast peaks
at 1.539 V at code 1.5 V and 2.256 V at 2.2 V (setpoint deck cut to 5 and 12 us). Caps across the main string
alone are not the way, since its kick then no longer matched REFF and the lag grew to 45 mV.

**Trip error at the middle codes (R14).** With the section caps and nothing on TAP or REFF, the mismatch deck with
mismatch off at typ tripped within 0.5 mV at codes 0 and 7 but 26 mV late at codes 1 and 2, and not at all within
the ramp at codes 3 to 6, and the wakeup deck at code 2.0 V settled at 2.09 V. 150 fF back on TAP and REFF left
-1.6 to -5.7 mV at codes 1 to 5 (-5.73 mV at code 3, -17 mV at the output), and 300 fF did no better. The cause
was the replica, which was tapped at tap 7 only. A middle tap's source is its own resistance to the cap-held taps
0 and 7, while REFF's was always tap 7's, so the kick was not common-mode there. The fix is the replica's own
one-hot mux on the same SEL lines, with the main string and the replica as one string subcircuit instanced twice,
so that REFF's source is TAP's at every code and the two can't drift apart. The kick's difference at the
decision fell from 45 to 6 to 10 mV, and the trip error is +0.58 to +1.19 mV at every code at typ and at codes 0,
3 and 7 at slow and fast (mismatch bench, rows trip_codes and trip_codes_corners). The tracking replica raised
the wake-up peak at fast, code 1.5 V, from 1.538 to 1.567 V (row vmax_wake_1v5, 1.575 V): TAP's lag in the climb at
the first decision past the target grew from 8 to 22 mV (setpoint deck, a 6 us cut), and it has not been traced
further.

**Offset of rhigh's mismatch (R11).** Sampled trip errors averaged +1.4 to +1.7 mV at TAP, against 0.33 mV without
mismatch. The kit's mismatch sections centre rhigh's draw on +1 sigma, and mm_ok = 0 does not remove that offset,
since gauss(1,1,0) is 1. We use the kit's statistics as they are, so the sampled rows carry it.

## Comparator and its trip decks

**Offset over its budget.** The comparator bench gives 4.35 to 4.42 mV sigma of offset at typ (30 samples) against
the block's 4 mV budget, with the input pair and the regenerative NMOS contributing most (2.70 and 2.22 mV). In the
loop, on clkgen's CKC with the divider's mismatch off, the spread at TAP is 3.51 mV (`make r11`), and the set
point's 3-sigma row keeps a wide margin. Longer devices would bring the comparator alone to 2.81 mV, and that
change has not been made.

**Decision level in the trip decks (R15).** The mismatch deck and the model's trip deck clocked the comparator
with an ideal pulse at CLK rising, and their trips did not match the macro's (at code 5 the whole macro decided
about -1.0 mV from the set point at TAP, the mismatch deck -2.28 mV). We first blamed the ideal edge's shape, but
the differential kick is about 46 mV whatever the edge. What matters is the delay after the reset kick, which sets
how much of the kick is left at the decision (at code 3, typ, -5.73 mV at CLK rising, -3.33 mV 9 ns later and
-1.20 mV 20 ns later, which is what a real clkgen gave), and the model's -8 mV against the transistors came from
the same deck. The model's trip deck now clocks the comparator from a whole clkgen with its ABOVE input held high,
so that its pump phases stay quiet, and the model agrees with the macro within -1.0 mV at code 2.0 V. In the
mismatch deck a whole clkgen doubled the Newton iterations (57 s a run against 14.5 s with an ideal pulse at
clkgen's delay, the trip the same within 0.003 mV), so that deck drives clkgen's last stage from a pulse at
clkgen's CKC delay for the corner (row clkgen_ckc_delay): the trips moved by under 0.04 mV, and the bench's 44
runs went from about 47 to about 20 CPU-minutes. At fast, on clkgen's CKC, the first decision can drop ABOVE for
about 2 ns as ON and OP fall together; the model's trip deck counts a decision only when ABOVE stays low 60 ns,
as clkgen's latch takes the settled value at CLK falling.

**Mismatch deck run time.** A run ramped VOUT by +-0.1 V over 50 us and cost 96.6 s and 60,676 time points, far
more ramp than the trips need (30 samples lie within -26 / +35 mV of the target). The ramp now runs from -60 to
+80 mV at 8 mV/us over 17.5 us, and one run takes 39.1 s and 21,221 time points. Seed for seed the trips agree
within one decision (2.2166 / 2.2164 V, 2.2086 / 2.2092 V), under 4 % of sigma.

**Coupling from the drivers at the decision (R8).** On the planted copy of the hand-over deck
(`benches/handover.sp`, with 0.5 fF from each PHI line to TAP and 1 ohm of ground shared by clkdrv and the
comparator) the delayed CKC still tripped 2.7 to 4.2 mV early at TAP (`make handover`). With only the section caps
on TAP and REFF, the comparator's own kick as CKC rises moved TAP - REFF by +8.3 mV. With 150 fF on TAP and REFF
the same copy gives +0.17 mV at slow (the +8.3 mV became +1.7 mV), with +0.17 mV from the coupling alone and
+0.82 mV from the shared ground alone.

## Park switch

**DRC traps in the park switch's layout.** `signoff run signoff/tonpump_park.toml` found three. An ntap1 inside
ThickGateOx needs 0.62 um of NWell and 0.27 um of ThickGateOx round its Activ, where the PCell draws 0.24 um
(NW.e1, TGO.a). A lone 1 x 1 Metal1 to Metal3 via stack is under the Metal1 and Metal2 minimum area (M1.d, M2.d),
and the ptap ring's pieces leave a Metal1 notch at the corners (M1.b). The layout script mends each.

**hv devices below their qualified length (R16).** MPARK and MFEED, hv PMOS whose VGS reaches VOUT, were drawn
0.4 um long, below the 0.5 um at which the process specification (section 2.5) rates hv PMOS for 3.3 V, and the
shifter's MN1 and MN2, whose drains reach VOUT, 0.45 um against 0.6 um for hv NMOS (section 2.4). Fix: MPARK
16/0.5 um (two 8 um fingers, so pumpsub's emitter area is unchanged), MFEED 5/0.5 um, MN1 and MN2 2.6/0.6 um. The
park block still passes its configuration: t_park 0.44 / 0.65 / 0.35 us (typ / slow / fast, was 0.34 / 0.50 /
0.26), VOUT parked within 1.8 mV of VDD at 1 uA, the feed 1.5 to 2.8 kOhm. The hv model cards carry VDB_MAX =
VSB_MAX = 1.6 V under SWSOA, which disagrees with the specification's 12 V junction breakdown, so ngspice's SOA
warnings are no rating check; the stress bench is.

**Power-up with PD high (R10).** The review expected MPARK's drain junction to carry C dV/dt (132 uA) while VDD
ramps, but in `make powerup` MPARK's channel charges VOUT. PG stays below 67 mV, VOUT lags VDD by about the hv
PMOS threshold (up to 660 mV at slow with a 1 us ramp), and the drain PNP's collector peaks at 27 to 46 nA (0.013
to 0.020 pC, nearly the same for 1 and 10 us ramps, which is the well's own capacitance charging). The premise did
not hold, and we drew the guard ring round the park well anyway.

## Sequencer, its flow and bench

**READY with VREF missing (R17).** With VREF at 0 V every counted decision is ABOVE = 1, so READY rose 32 cycles
after the first counted decision with VOUT still at VDD (the cocotb case `missing_reference` fails on the old
RTL). READY counted from the first counted ABOVE, and nothing showed that the output had ever been below its set
point. The decision counter's spare state now marks a counted decision below, and READY counts from the first
ABOVE after it, with no flop added. VOUT starts at VDD, below every set point, so a normal wake-up is unchanged
(cocotb case `above_after_below`).

**Clock-gate enable untimed (R23).** OpenSTA reported the path from `stopped` to the root nand3's pin as
unconstrained, also with `set_clock_gating_check` in the constraints, because it infers no gating check on that
gate. The SDC bounds the path explicitly, with a max delay of half a cycle and a min delay of 0, and seqflow
prints its slack (0.26 ns worst, fast, min). The kit's sg13g2_lgcp_1 stays unused, since it is dont_use and its
clock pin would add power-down current.

**Cells' power-down leakage over their share.** With the clock gated and PD high, the sequencer's cells draw
0.404 uA at fast (ff, 85 C, 1.32 V) against the design review's 0.1 uA share, while the rest of the macro draws
0.076 uA there (clkdrv 0.038, comparator 0.010, clkgen 0.013, dac 0.006, pump 0.005 and park 0.004 uA). The row
(1 uA) is met, so only the budget's split is broken, and this is not fixed.

**The flow's first netlist.** The stock flow's first netlist (16 port buffers, a buf_4 clock tree and 11 cloned
clock inverters, 730 transistors against the synthesis's 618) raised idd_pd at fast from 0.527 to 0.734 uA, the
cells drawing 0.609 uA. The setpoint run with the cells also took about 25 % more CPU, from 8 % more time points
at the tree's edges and 16 % more load a point. The ports are short nets inside the macro, so the flow inserts no
port buffers and builds the tree from buf_2 (flow/config.mk).

**Open outputs in the flow's netlist.** `tonpump/v2spice.py` stopped on "clkload0: pin X is not connected",
because CTS adds a buf_1 dummy load with no output net. The Makefile's OpenROAD step gives each open output a net
of its own before writing the netlist.

**Density rules on the sequencer's GDS.** The kit's full DRC deck gives 9 violations on the sequencer's block, all
density rules (M1.j to M5.j, AFil.g, GFil.g, TM1.c, TM2.c), since it is a 160 um block at 8.6 % utilisation with
no fill, its size set by the platform's TopMetal2 straps. ORFS's USE_FILL cleared TM1.c and TM2.c only, and the
kit's filler.py left all nine. The sequencer_drc row runs the deck without density (`--no_density`), and the nine
stay on `signoff/pending` until the macro's own layout fills the block.

**The cocotb bench on a gate netlist.** Icarus stops on the kit's sg13g2_stdcell.v with "sorry: ifnone with an
edge-sensitive path is not supported" (68 such specify paths), and the flops need the kit's sg13g2_udp.v beside
it. This is a limit of Icarus, not of the netlist. `tonpump/seqbench.py` compiles a copy of the cell models
without the ifnone paths, together with sg13g2_udp.v, and no timing is lost since every delay in them is 0.

**Python for seqflow's bench.** The seqflow script ran the cocotb bench through $PYTHON_EXE, a Python without
cocotb. The cocotb bench and the parsing now use python3, and only the DRC deck uses $PYTHON_EXE.

## Model and its bench

**Wake-up time in the model.** The first model gave 4.80 / 3.40 us (typ / fast) against the transistors' 5.91 /
5.21 us. The middle taps lag a climbing output (22.8 mV at 0.2 V/us, typ, in a dac block run), so the loop passes
its trip on the way up. The wake-up integration now has a first-order lag whose time constant comes from a dac
block run, which gives 6.20 / 7.70 / 5.50 us (typ / slow / fast).

**Ramp direction in the model's trip deck.** Read on a rising ramp in `benches/model_trip.sp`, the decision level
came out 2 to 3 mV higher at 2 mV a decision than at 1 mV, from the divider's lag. The regulating loop decides
while the output droops, so the deck ramps down at each code's droop rate. At fast, codes 2 to 4 then decided 25
to 30 mV below their centres and a 3.2 us ramp missed code 3, so the span is set from the droop rate (50 mV at the
slowest), with one wider rerun when a code makes no decision.

**Operating point of the model's pump deck.** With `uic`, `benches/model_pump.sp` stopped with 'Timestep too
small' at its first point, in a pnpMPA of pumpsub at 2.3 V. The deck runs without `uic`, holding the stage nodes'
`.ic` through the operating point, with cshunt 1 fF as in the whole-macro decks.

**Time step in the model's whole-macro deck.** `benches/model_macro.sp` with PD falling at 0.501 us stopped with
'Timestep too small' at 18.87 us (typ). With PD at 1.001 us, as in the wakeup deck, it ran through, but the copy
with the dac_bottom_segment fault stopped at 19.87 us. The deck runs at reltol 5e-5, as the setpoint deck does.

**$ROOT in included files.** The simulator, ngspice, does not expand `$ROOT` inside a file that a deck includes,
so the d_cosim path in ip/tonpump.spice broke in the model bench's own decks. The bench writes the top's text into
its deck, as signoff does for its benches.

**Load envelope in the second bank's mode.** Repeating the envelope at the trip of the load it had found flipped
between the load-line case and the regulating case (typ, code 1.5 V, BANK = 1). The mean output falls steadily
with the load, so the envelope now halves on it. The first form of the trip's shift with the load also moved the
decision level by the tap's lag times the droop rate, 22.8 mV at 15 uA, slow, and left the model 16.7 mV under the
transistors there (modelbank, before the fix); while the loop regulates the output's mean slope is nil, and only
the half-droop term stays (-1.60 mV in the sweep `sweeps/bank.toml`).

**The model's BANK = 1 peaks were not reliable.** With the lag each two-bank step was followed by a second
transfer in the model, which put regulation peaks of 1.624 V at fast, code 1.5 V, where the transistors show none
such; the model prints no peak, and bankwake's transistor rows judge it.

**The pump bench's settling claim.** Its two-pass deck said the unbroken pass settles within 0.03 % by 2 us; against
the earlier 5 to 9 us window at slow, iout_22 reads 0.15 % low (10.751 against 10.767 uA). The comment says so; the
rows' margins are far wider, but pump_iout_bank_2v2_slow's is 2 % (21.45 against 21 uA).

## Second bank (BANK)

**Wake-up peak with both banks from PD falling (R22).** As first built, with the pad BANK on clkgen's BANK
flop, bank B pumped from the first cycle, and the bankwake deck at fast (PD high for its first microsecond, as the
setpoint deck) peaked at 1.6271 V at code 1.5 V (vmax_wake's 1.575 V) and 2.2954 V at 2.2 V (2.31 V), with TAP
lagging the ideal divider by 26.8 mV at the first decision past the target. The climb per cycle and its rate both
double, and the overshoot is one cycle's climb plus the rate times TAP's lag. First attempt, less lag: on a copy of
the tree without the 150 fF on TAP and REFF, the peaks fell to 1.5630 and 2.2419 V (lag -1.2 mV), and the mismatch
deck with mismatch off kept the trip error within +0.36 to +0.87 mV at every code at typ and at codes 0, 3 and 7
at slow and fast; but R8's hand-over case lost its margin: copy bp at slow gave -4.42 mV against +-2 mV
(`signoff sim sweeps/handover.toml handover --corner slow` on the copy; +0.17 mV with the 150 fF, doc/sweeps.md),
as on 4c31f8b. The 150 fF stays. Second attempt, the fix: bank B joins late. The sequencer takes BANK and gives
BANKEN to clkgen's BANK flop: bank B joins at the first counted decision above the set point that follows one
below, or after 64 cycles of RUN without one, since bank A alone can't reach 2.2 V at 15 uA at slow and gating
on READY would deadlock there. The peak at fast is then bank A's climb: 1.5665 and 2.2532 V. At slow, code 2.2 V,
bank A alone reaches its first decision above only about cycle 95, so the time-out joins bank B during the climb
(cycle 66), and the peak is 2.2315 V.

**A counter of its own for the time-out broke idd_pd.** With a second counter the sequencer grew by 40 cells,
7 of them flops, and the powerdown deck at fast gave 1.042 uA against 1 uA (the cells 0.80 uA, 0.48 uA before).
One 6-bit counter now serves both: it counts the time-out's cycles until bank B joins, stops at 0, and counts
READY's 32 cycles from the decision above. The cells draw 0.64 uA and idd_pd is 0.868 uA, still over the plan's
0.75 uA budget for the second bank (see the datasheet's power-down current).

**BANKEN's first slack measured the wrong path.** The flow's first banken figure, 27.70 ns, came from the static
BANK input's nominal 20 ns input delay and hid the path from the joined flop. The report now starts at the flops:
46.87 ns at slow. clkgen alone at slow takes a rising BANK 1 ns before CLK falls and misses it at 0.5 ns, and a
falling one is still taken 0.3 ns after CLK falls: the SDC asks BANKEN to arrive 2 ns before CLK falls.

**The setpoint deck's second circuit had no BANK.** Its header, copied from the run's deck, holds only the
parameters that a row's `at` sets, and the idd row sets the code alone, so the cells' BANK pin had no value. The
deck now appends the bank parameter with ngspice's own `echo ... >> file` (a `shell echo ... >>` does not append:
ngspice takes the redirection itself).

**bankstep counted READY's own rise as a fall.** Its first ready_dips added READY-high and the time before the
hold into one vector, 2 at READY's rise and 1 after it, so the step down read as a fall: ready_dips 1 with READY's
lowest at 1.32 V (fast, VDD). The two are now OR-ed.

**The cocotb bench's first BANK case failed on a stale reading.** bank_low_keeps_banken_low failed on the
watch's first reading, which still held the previous case's BANKEN; readings from that instant are ignored.

**bankstep's meas carried its figure's name.** `meas tran vmax_ready ...` printed "vmax_ready = ..." on its own,
beside the guarded echo, so the row read two values (2.250397 and 2.2504 V in the sweep) and would have read one
where the guard refused to print. The meas results are now named apart from the figures.

**BANK's whole-macro rows and CI's budget.** The second bank's rows need ten whole-macro runs: the wake-up peak
at two codes and three corners, the ripple run at fast, the supply-current run at typ, the BANK steps, 15 uA at
slow, where the pump runs nearly every cycle, and power-down: 50.7 CPU-minutes in their own sweep (doc/sweeps.md).
ngspice spends nearly all of a run in device evaluation (44 of 50 s on a 3 us cut at fast), a 2 or 5 ns step bound
instead of 1 ns gave the same time, KLU gave 10 %, and looser tolerances are not the way (the simulator settings
below); bank B's idle devices cost every BANK = 0 run too (a 3 us cut at fast: 45.3 s with them, 37.5 s without,
both beside other runs). The clean-clone CI with the ten runs in the sweep took 103.9 CPU-minutes (commit 2e5abe1,
17 min 19 s wall). With nine of them moved into CI, the fast peaks read from the ripple and bankstep runs (design
review R20: BANK's ripple and peak from one run) and the 15 uA run left in the sweep, the next clean-clone CI took
171.4 (commit ea166f4, 27 min 41 s): the nine added about 33 minutes, and with all eight cores busy for longer the
same benches ran about a quarter slower (wakeup 14.9 to 19.6 minutes, mismatch 11.6 to 14.9, model 5.7 to 7.0).
The ten runs stay a sweep, `sweeps/bank.toml` (`make bank`); CI keeps the second bank's block rows (idlebank, the
pump bench's two banks, clkgen_bank, the sequencer's BANK cases and BANKEN's slack) and the model's predictions
in both modes.

## Whole-macro decks and simulator settings

**Nodes without capacitance.** The first whole-macro wakeup deck at typ regulated but stopped with 'Timestep too
small' at a CLK falling edge (23.4 us), and runs without pumpsub ended, which pointed at the kit's pnpMPA. Nodes
with no capacitance of their own, inside pnpMPA (its model has no transit time, so no diffusion charge) and at the
d_cosim bridges, meet the pump's edges. Every whole-macro deck has cshunt = 1 fF from each node to ground, the
least wiring capacitance a drawn node has, beside abstol 100 pA and vntol 10 uV, which alone were not enough. With
cshunt the wakeup deck at typ ends (t_wake 9.40 us) where it stopped at 14.2 us without, and the setpoint deck
without the cells ends (vavg 2.0286 V). Trap integration, maxord 2, a 2 ns step limit, rshunt, 1 ns bridge delays,
gmin 1e-10, itl4 100 and a 100 ohm emitter resistor each still stopped between 12 and 40 us.

**gmin for the hand-over deck.** `benches/handover.sp` (four copies of clkgen, clkdrv and the pump) stopped at
0.37 us with 'Timestep too small' at a pumpsub pnpMPA, with gear, reltol 1e-4 and cshunt 1 fF. Trap integration,
cshunt 3 fF or gmin 1e-11 each let a 2 us cut finish, and every whole-macro deck now has gmin 1e-11 (10 pA at 1 V,
five orders under the currents judged). The deck later stopped again at a pnpMPA (0.57 us at slow, 9.37 us at
typ), and a 1 ns step bound ends both.

**Step bound and tolerance in the setpoint and wakeup decks.** The setpoint run at slow, code 2.2 V, 2 uA stopped
with 'Timestep too small' at pumpsub's pnpMPA 24.5 ns after a CLK rise, as the comparator's clock rose, and with a
2 ns bound at reltol 1e-4 the runs at typ and slow, code 1.5 V, stopped at the same device. For a while the setpoint
deck ran at reltol 5e-5, which costs about a third more time a microsecond than 1e-4. At 1e-4 with the 2 ns bound
the wakeup run at slow stopped again at the comparator's clock edge (8.77 us, and 14.17 us after clkgen's change),
while the same run with a 1 ns bound, or with 2 fF of wire load on each of the comparator's and clkgen's inner
nets, ran through in about the same time (458 and 465 s). Both decks now run at reltol 1e-4 with a 1 ns bound.
cshunt 3 fF also let it finish, but it is not the way. On the tracking divider it raised TAP's lag in the climb
and the wake-up peak at fast, code 1.5 V, by 29 mV (1.5668 to 1.5953 V, over the 1.575 V row), where the divider
with the tap-7 replica did not move (1.5375 / 1.5371 V). The comparator and clkgen schematics still carry no wire
loads of their own.

**Time steps in the mismatch deck.** Seeded samples at typ stopped with 'Timestep too small' on a comparator clock
edge, one at the dac's tap 7 and two (seeds 13 and 16) at STRTOP or the shifter's PG. For the first, rshunt 1e12
or cshunt 1 fF each let it finish, and the deck has both, as the whole-macro decks do. For the other two, abstol
100 pA and gmin 1e-13 still stopped, while trap integration, a 2 ns step bound or cshunt 3 or 10 fF each let both
finish with trips within 3 mV of each other at the output, and we took the 2 ns bound. With the comparator on a
clkgen, at reltol 1e-4 and 2 ns, two of 30 samples and a run at slow stopped in clkgen (GB0, X), and at fast the
first decisions gave ABOVE = 1 60 mV below the target; unbounded, a run tripped 14 mV early at TAP. The deck runs
at reltol 5e-5 with a 1 ns bound.

**Whole-macro run cost.** With XSPICE devices (d_cosim) present ngspice sets trtol to 1, and the macro takes about
400 time points a CLK cycle when idle and 800 a pump cycle, each edge (CLK's two, the comparator's clock) resolved
in 100 to 140 steps of about 20 ps, at about 5 ms a point, nearly all of it device evaluation. The sequencer's
~670 cell transistors cost about 22 ms a point, so in the macro run they made the code 2.0 V setpoint run about
five times longer. The cells now run alone in a second circuit of the setpoint deck, on the macro's CLK, PD, CODE
and ABOVE, to 2 us after their own READY, since they change nothing the loop sees. That circuit runs at gear,
reltol 1e-3, with CLK, PD and CODE through 1 kOhm (about 4 CPU-minutes): fed through the kit's buffers it stopped
with 'Timestep too small' at a buffer's inner node at gear (8.05 us) and at trap (7.35 us, in CI), trap stopped at
the resistor-fed CLK node too, and backward Euler stopped there and ran slower. Looser solver settings for the
macro are not the way. `set xtrtol=7` halved the time points, but four of six runs stopped with 'Timestep too
small' at the comparator clock's edge, xtrtol 3 with cshunt 3 fF stopped the setpoint run at typ, code 2.2 V, at a
pnpMPA (18.47 us), and reltol 3e-4 stopped too (setpoint, typ, code 7, at 25.4 us).

**Setpoint run length.** At fast, code 1.5 V, a 60 us run held fewer whole regulation cycles after READY than the
measure needs, while other runs held up to 52, and the run at slow, code 2.2 V, 2 uA, with the cells, had not
finished within the bench's 60 minutes (its limit is now 120). READY and the length of a regulation cycle both
vary with corner and code, so one fixed length fits no run. Each run now lasts until READY plus 8 of its corner's
and code's longest cycles (the measure's 6, one before the first starts and one spare).

**Two ramps in one power-up run.** The first power-up deck ran both VDD ramps in one ngspice session with
alterparam and reset, and at fast ngspice ended silently in the second run. Each run now makes one ramp, set by
its row's `at`.

**Node names after the string subcircuit.** The PD-entry sweep's first run on this revision failed all nine runs
with "no such vector" for v(xdut.xdac.t0): making the divider's string one subcircuit moved its taps to
xdut.xdac.xmain.t0 to t7, and the deck still read the old names. Fix: the new names in `benches/pdentry.sp`; the
rerun passed. The stress bench reads them under the new names too.

**ngspice's OpenMP threads and CI's CPU-minutes.** The clean-clone CI of commit 403b3fb (this machine, 8
cores) ended SIGNOFF PASS on every configuration but failed its own run-time gate: 191.4 CPU-minutes of
simulation (limit 150), faults 5.4 (limit 5), longest run 15.2 minutes, 30 min 59 s wall, where the same tree's
decks had taken 103.9 in the clean-clone CI of 2e5abe1 on the previous session's machine. The cause found: this
ngspice is built with OpenMP and its spinit leaves num_threads at 2, so every run, also under `signoff sim`, uses
two threads (user time twice the wall time), and CI's eight parallel runs put sixteen threads on eight cores. A
4 us cut of the setpoint deck (typ, code 2.2 V) took 140.8 s alone with `set num_threads=1` in its .control and
136.7 s with two threads, so the second thread buys nothing; eight copies at once took 2 min 38 s to 2 min 56 s each
with one thread, and with two threads had not finished after 11 min 27 s. The fix, not yet made: `set
num_threads=1` before `run` in every deck and command bench, then CI rerun. The same cut took 85.7 s on the tree of
154da03 and 123.2 s on this tree (two runs each at once, same machine): the second bank's idle instances cost 9 %
(a 4 us cut without them), clkgen's P1B/P2B copy (55 to 101 devices) is the likely rest, not timed apart. KLU (`.option klu`) stopped
the cut with 'Timestep too small' at VREF (1.15 us).

## Measurements

**Sign and names of the pump bench's figures.** `iout` printed negative, since ngspice's i(V) is positive into the
held source, and figure names built from a value with a dot were cut by signoff at the dot. The sign is corrected
and the tags are in tenths of a volt (iout_15 at 1.5 V).

**Names of the per-block current probes.** The setpoint and powerdown decks saved their per-block probes as
i(xdut.vi_clkgen) and so on, which ngspice does not know, since it names a flattened source v.xdut.vi_clkgen. The
setpoint runs ended in an ngspice error, and the power-down split by block was never printed. The decks use
i(v.xdut.vi_*), and the powerdown deck prints each block's mean current from 2 to 4 us (i_*_pd_ua). The measure
code then could not find `ivdd`, because ngspice writes a vector made by `let ivdd = -i(vdd)` as i(ivdd) and node
vectors as v(vout), so the raw reader accepts NAME, v(NAME) and i(NAME).

**Settling test on a two-pattern loop.** At fast, code 1.5 V, the measure refused a setpoint run because the
window's halves differed by 2.03 mV. Read cycle by cycle, the loop had settled into bursts of two pump cycles
lasting 5.0 us (cycle means 1.5220 to 1.5232 V), with two single-pump cycles of 2.6 us (1.509 V) that both fell in
the second half. Each half is now the median of its cycle means, which a drift still moves (the pytest drift case
still fails), and a pytest case holds this two-pattern loop. The set point itself, vavg, the time-mean of whole
cycles, is unchanged (1.52176 V there).

**Supply voltage in the mismatch deck.** A first version of the deck failed every measure, since v(vdd), which the
thresholds use, was not saved, and the run printed no vtrip. The deck saves it.

**The set-point window with BANK = 1.** A window of all whole cycles after READY, at least 3 (as much charge as
BANK = 0's 6), failed its settling test in both BANK = 1 runs: the halves differed by 6.61 mV at fast, code 1.5 V,
and 3.10 mV at typ, code 2.0 V. Bank B joins at the first decision above, about when READY's count starts, and the
cycle average creeps up over the first two-bank cycles (1.5242, 1.5309, 1.5307 V at fast; 2.0148, 2.0176, 2.0182 V
at typ). With BANK = 1 the window is the run's last 3 whole cycles after READY, tested by its halves like every
window, and the runs end one cycle later (30 and 22 us).
