# tonpump: the long sweeps

The sweeps outside CI, each its own configuration in `sweeps/`. Each section names the run that made its
figures. The drawn blocks (pump, clkdrv, park) are extracted (`make layout`); the others are schematics.

## Crossings

`signoff run sweeps/crossings.toml -j 1 --out build/hE/crossings2` (`make crossings` writes to
build/sweeps/crossings), on commit 25b3885: SIGNOFF PASS, 14 of 14 rows met, 41 runs in 1103 s.

Corners beyond the three of the lock: ss_hot_lv (ss, 85 C, 1.08 V), ff_hot_lv (ff, 85 C, 1.08 V), ff_cold_hv
(ff, 0 C, 1.32 V), ss_wcs (ss, 0 C, 1.08 V, wcs res, cap and hbt), ff_bcs (ff, 85 C, 1.32 V, bcs), sf_lv and
fs_lv (27 C, 1.08 V, for the comparator and the shifter). typ is the reference. "-": the row is not run there.

| row (unit) | limit | typ | ss_hot_lv | ff_hot_lv | ff_cold_hv | ss_wcs | ff_bcs | sf_lv | fs_lv |
|---|---|---|---|---|---|---|---|---|---|
| clkgen_pattern (errors) | <= 0 | - | 0 | 0 | 0 | 0 | 0 | - | - |
| clkgen_ckc_delay (ns) | 8 to 38 | - | 21.91 | 14.00 | 16.47 | **36.91** | **9.23** | - | - |
| phi_overlap (%) | <= 10 | - | 4.60 | 5.83 | 5.82 | 4.19 | 5.74 | - | - |
| clkdrv_dead (ns) | >= 2 | - | 2.46 | 2.66 | 2.73 | 2.33 | 2.78 | - | - |
| pump_subst_15 (%) | <= 2 | - | 0.481 | 0.040 | 0.004 | 0.012 | 0.255 | - | - |
| pump_subst_22 (%) | <= 2 | - | 0.183 | 0.013 | 0.013 | 0.034 | 0.232 | - | - |
| pump_iout_22 (uA) | >= 3.2 | - | 13.93 | 17.96 | 24.45 | 12.90 | 24.31 | - | - |
| dac_ratio (%) | <= 0.3 | - | 0.003 | 0.005 | 0.011 | 0.015 | 0.041 | - | - |
| comp_decision_rise (ns) | <= 10 | 1.29 | 2.01 | 1.43 | 0.93 | 1.90 | 1.10 | 1.60 | 1.53 |
| comp_decision_fall (ns) | <= 10 | 1.22 | 1.89 | 1.36 | 0.88 | 1.78 | 1.05 | 1.51 | 1.43 |
| comp_offset (mV) | -2 to 2 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 |
| t_park (us) | <= 1 | 0.337 | 0.518 | 0.365 | 0.230 | 0.502 | 0.259 | 0.380 | 0.459 |
| shifter_flip_up, VOUT 1.08 / 2.35 V (ns) | <= 100 | 15.3 / 3.5 | 19.3 / 4.7 | 12.6 / 3.6 | 11.8 / 2.9 | 19.9 / 3.8 | 12.5 / 3.6 | 13.8 / 3.6 | 17.2 / 3.5 |
| shifter_flip_dn, VOUT 1.08 / 2.35 V (ns) | <= 100 | 26.1 / 5.8 | 32.1 / 7.3 | 22.0 / 6.1 | 20.8 / 5.0 | 32.5 / 6.0 | 22.0 / 6.1 | 23.6 / 5.7 | 29.0 / 6.0 |

What failed: nothing. The closest row is the comparator clock's delay, an rhigh RC read by an nmos threshold:
36.9 ns at ss_wcs against 38 (slow nmos, high R, large C, cold), 9.2 ns at ff_bcs against 8. The comparator's
offset is the ramp's 0.1 mV step at every corner (0.04 mV is the first step above zero).

The clock and pump rows stand at the five unskewed crossings. Scratch configurations of the same rows at the
skewed ones, not rows (the clock rows with the clock drivers before 67ffb9d, the pump rows on 25b3885), all met: clkgen_pattern 0 errors; clkgen_ckc_delay 24.4 ns (sf_lv), 20.6 (fs_lv), 32.9 (sf, 0 C,
1.08 V, wcs); phi_overlap 5.3 to 6.9 %; clkdrv_dead 2.28 to 2.46 ns; pump_subst_15 0.0002 / 0.005 %,
pump_subst_22 0.024 / 0.025 %, pump_iout_22 15.4 / 13.5 uA (sf_lv / fs_lv).

The second bank's phases (row clkgen_bank_phases, added to `sweeps/crossings.toml` with the bank): `signoff sim
sweeps/crossings.toml clkgen_bank --corner K` at each of the five unskewed crossings, on the tree of the second
bank's commit (clkgen as in 20d6ae2): 0 errors at ss_hot_lv, ff_hot_lv, ff_cold_hv, ss_wcs and ff_bcs. Not run
with the rest of the configuration.

## PD entry (design review R7)

`make pdentry` (`signoff run sweeps/pdentry.toml -j 8 --out build/sweeps/pdentry`) on the tree of commit 00626b1
(the tracking replica, clkgen's pull-up resistors, the park switch at 0.5 um; VREF through 10 kOhm and a 1 ns
step bound in the deck): SIGNOFF PASS, 3 of 3 rows met at 9 runs (3 corners x 3 phases), 546 s wall. Whole macro
at code 2.2 V, PD rising mid-PHI1 (phase 0), mid-PHI2 (1) and idle (2). Levels after PD are read 2 us after PD
rising. A first run of the sweep on this tree failed every run: the deck still read the dac's taps as xdac.t0 to
t7, which the string subcircuit moved to xdac.xmain.t0 to t7; the names were mended and the sweep rerun.

| corner | phase | t_pd (us) | PHI1 / PHI2 at PD (V) | VOUT at PD (V) | t_park (us) | TAP peak (V) | lv peak (V) | STRTOP peak (V) | PHI peak from +100 ns (mV) | VOUT after (V) | STRTOP / TAP after (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | 15.93 | 1.194 / 0.001 | 2.218 | 0.440 | 0.609 | 0.890 | 2.217 | 0.105 | 1.1990 | 0.309 / 0.104 |
| typ | 1 | 15.98 | 0.001 / 1.196 | 2.218 | 0.454 | 0.670 | 0.880 | 2.218 | 0.062 | 1.1989 | 0.310 / 0.104 |
| typ | 2 | 15.13 | 0.000 / 0.000 | 2.212 | 0.454 | 0.608 | 0.888 | 2.211 | 0.022 | 1.1989 | 0.310 / 0.104 |
| slow | 0 | 15.13 | 1.074 / 0.001 | 2.211 | 0.602 | 0.606 | 0.887 | 2.210 | 0.046 | 1.0784 | 0.168 / 0.060 |
| slow | 1 | 15.18 | 0.001 / 1.076 | 2.211 | 0.610 | 0.654 | 0.879 | 2.209 | 0.013 | 1.0783 | 0.169 / 0.060 |
| slow | 2 | 15.33 | 0.000 / 0.000 | 2.208 | 0.610 | 0.608 | 0.886 | 2.207 | 0.000 | 1.0783 | 0.168 / 0.060 |
| fast | 0 | 16.83 | 1.314 / 0.001 | 2.226 | 0.377 | 0.613 | 0.895 | 2.226 | 0.159 | 1.3192 | 0.394 / 0.129 |
| fast | 1 | 16.88 | 0.001 / 1.316 | 2.227 | 0.388 | 0.681 | 0.885 | 2.226 | 0.234 | 1.3191 | 0.395 / 0.129 |
| fast | 2 | 15.13 | 0.000 / 0.000 | 2.222 | 0.388 | 0.612 | 0.893 | 2.221 | 0.043 | 1.3191 | 0.395 / 0.129 |

Limits: t_park <= 1 us, lv peak <= 1.6 V, PHI peak from 100 ns after PD <= 0.12 V. What failed: nothing. The lv
peak is the dac's top tap T0 at its regulating level when PD rises (0.88 to 0.89 V); TAP peaks at phase 1 (PD
while CLK is high) at the comparator's reset as RUN falls, 0.65 to 0.68 V. The park time here (VOUT within
20 mV of VDD, the 1 uA load on) is 0.44 / 0.61 / 0.38 us at typ / slow / fast, against 0.34 / 0.47 / 0.29 us with
the 0.4 um park switch.

## Hand-over (design review R8)

`signoff run sweeps/handover.toml -j 1` (`make handover`). Four copies of clkgen, clkdrv and pump pumping every
cycle into a held 2.2 V, each with its park block, dac (code 7) and comparator on one VOUT ramp, 0.8 mV at VOUT a
decision. a, ap: comparator on the undelayed gated clock; b, bp: on clkgen's CKC (R8's fix); ap, bp: 0.5 fF
from PHI1 and from PHI2 to TAP and 1 ohm of ground shared by clkdrv and the comparator. Rows handover_trip_b and
handover_trip_bp: trip_err_b_mv and trip_err_bp_mv within +-2 mV at TAP; a and ap are printed for the review
table. Trip errors in mV at TAP, about 17 min a corner on one thread.

| run | tree | corner | a | b | ap | bp |
|---|---|---|---|---|---|---|
| `signoff run sweeps/handover.toml -j 1 --out build/hE/handover` | 4c31f8b | typ | 0.33 | 0.37 | -4.25 | **-2.90** |
| | | slow | 0.55 | 0.60 | -4.91 | **-4.20** |
| | | fast | 0.11 | 0.36 | -4.69 | **-2.69** |
| `signoff run sweeps/handover.toml -j 1 --out build/hE/handover2` | 25b3885 | typ | stopped at 9.37 us | | | |
| | | slow | stopped at 0.57 us | | | |
| | | fast | 0.55 | 0.58 | 0.33 | 0.14 |
| `signoff sim sweeps/handover.toml handover --corner slow --out build/hE/ho_slow_fix`, 1 ns step limit | 25b3885 | slow | 0.77 | 0.82 | 0.55 | 0.17 |
| `signoff sim sweeps/handover.toml handover --corner typ --out build/hE/ho_typ_fix`, 1 ns step limit | 25b3885 | typ | 0.55 | 0.59 | 0.33 | 0.37 |
| `signoff sim sweeps/handover.toml handover --corner fast --out build/sweeps/handover_fast`, 1 ns step limit | 4f8cc82 | fast | 0.55 | 0.58 | 0.33 | 0.14 |

What failed:
- On 4c31f8b the planted copy bp missed at every corner (-2.7 to -4.2 mV; the undelayed ap -4.3 to -4.9 mV):
  the comparator trips early. Scratch runs of copy bp alone at slow, with the clock drivers of 25b3885: with
  the dac of 4c31f8b (no 150 fF on TAP and REFF) -4.20 mV, as in the four-copy run; with the dac of 25b3885
  (150 fF on TAP and REFF, commit 38e2539) +0.17 mV. In the cycle from 5.05 us, TAP - REFF in copy bp moves by
  +8.3 mV with the old dac and +1.7 mV with the new one as CKC rises (read 25 and 28 ns after CLK rises): the
  comparator's kick on inputs with little capacitance of their own. So the 150 fF on TAP and REFF, landed for
  the divider's settling, is also what holds R8's planted case. Which part of the planted fault (coupling or
  ground) did it on 4c31f8b was not run apart; on 25b3885 at slow, coupling alone gives +0.17 mV and the
  shared ground alone +0.82 mV (a scratch deck of the two).
- On 25b3885 the deck stopped with "Timestep too small" in copy bp's pnpMPA at slow (0.57 us) and at typ
  (9.37 us, after the trips; signoff counts the run as failed). A 1 ns step limit on `.tran` passed the slow
  stall (a scratch copy run to 1.5 us); benches/handover.sp now has it. The sweep was not rerun whole with it:
  slow and typ were rerun alone (rows above), and fast on 4f8cc82 (the same figures as handover2's, within 0.01 mV).

Without the 150 fF on TAP and REFF (design review R22's first attempt, a copy of the second bank's tree with
the cap removed from the string subcircuit, not landed): `signoff sim sweeps/handover.toml handover --corner
slow`, 26.2 min on one thread: a 0.98, b 0.38, ap -4.47, **bp -4.42** mV (row handover_trip_bp missed). The cap
stays (design notes, Second bank).

## Power-up (design review R10)

`make powerup` (`signoff run sweeps/powerup.toml --out build/sweeps/powerup`; deck `benches/powerup.sp`) on the
tree of commit 22f0c88 (MPARK 16/0.5 um), the pump, clkdrv and park block extracted, the other leaves schematics:
VDD ramped from 0 to 1.32 V in 1 us and in 10 us, PD = VDD, CLK running at the ramping supply's level, code 5,
100 pF on VOUT (80 pF reservoir, 20 pF gate load), no load current. The sequencer stands as its cells on the
ramping VDD in place of d_cosim, whose bridges are fixed to the final VDD; PD reaches RUN and PARK through two
gates, with no clock. pumpsub holds MPARK's drain PNP, XQPARK (a = 3.04 pm2, p = 16.76 um, the drawn VDD
strip). SIGNOFF PASS (row powerup_follow, +-20 mV), 499 s.

| corner | ramp | peak VDD - VOUT (mV) | MPARK PNP collector charge (pC) | its peak collector current (nA) | all pumpsub PNPs (pC) | VOUT - VDD 10 us after the ramp (mV) |
|---|---|---|---|---|---|---|
| slow (ss, 0 C, bcs) | 1 us | 679 | 0.0150 | 27.5 | 0.0557 | 0.000 |
| slow | 10 us | 531 | 0.0133 | 3.5 | 0.0541 | 0.000 |
| fast (ff, 85 C, wcs) | 1 us | 575 | 0.0330 | 113.3 | 0.1084 | -0.011 |
| fast | 10 us | 377 | 0.0151 | 3.5 | 0.0919 | -0.011 |

VOUT follows VDD at both corners and both ramps. R10's case assumed MPARK's drain junction carries C dV/dt
(132 uA for 1 us) until the switch turns on; MPARK's channel carries it instead: its gate PG stays below 67 mV,
VOUT stays within 2 mV of 0 V until VDD passes about 0.53 V and then follows (slow, 1 us, probed on commit
4f8cc82), so VOUT lags VDD by about the hv PMOS threshold and the drain junction never carries more than 113 nA
(fast, 1 us; 46 nA with the 0.4 um MPARK of commit 4f8cc82). At slow the collector charge is nearly the same for
both ramps, the well's own junction capacitance charging as VOUT rises; at fast the 1 us ramp doubles it, to
0.033 pC.
The VSS p+ ring round the park well (R10's fix) is drawn in tonpump_park. A first run, before the pump and
drivers were drawn, gave the same figures to the digits shown: with PD high the pump is idle.

## VREF's source

`make vref` (`signoff run sweeps/vref.toml`), on the tree of commit 22f0c88 (the tracking replica and 10 pF on
VREF inside the macro), schematics (dac, comp, park, clkgen): SIGNOFF PASS, 24 points (codes 1.5 and 2.2 V,
typ, slow and fast, sources of 1 ohm to 1 MOhm, no decoupling outside), 1644 CPU-s. `benches/vref.sp` is the
mismatch deck's loop, mismatch off, with VREF fed through the source. Trip error at TAP (the comparator's budget
is 2 mV) and the pin's largest excursion:

| VREF source | trip error at TAP, every corner and both codes | VREF's largest excursion |
|---|---|---|
| 1 ohm | +0.58 to +1.19 mV | 0.005 mV |
| 10 kOhm | +0.81 to +1.49 mV | 0.65 to 0.88 mV |
| 100 kOhm | +0.81 to +1.49 mV | 0.90 to 1.14 mV |
| 1 MOhm | +0.58 to +1.19 mV | 1.05 to 1.22 mV |

The charge drawn from VREF is under 0.1 fC a decision. Without the inside 10 pF (commit 7a69ec4) a 100 kOhm
source gave +4.6 to +6.0 mV; with it every point is within the budget, and the datasheet asks nothing of the
source up to 1 MOhm.

## Mismatch spread decomposed (design review R11)

`make r11`, 30 seeds each at typ, code 2.2 V, on the tree of commit 22f0c88. Sigma of the trip point:

| deck | sigma | CPU |
|---|---|---|
| full (the vout_2v2_3sigma row's deck and seeds; `sweeps/r11_full.toml` itself was not run, its figure is that row's run) | 11.0 mV at the output, 2.99 mV at TAP | (the row's run) |
| nodiv: divider and park mismatch off, the comparator on clkgen's CKC | 12.9 mV at the output, 3.51 mV at TAP | 40.8 min |
| comp_dac: the comparator bench with the dac's source networks, CK at CLK rising (ideal) | 4.36 mV at TAP | 23 min |
| comp: the comparator bench alone | 4.42 mV at TAP | 54 min |

The comparator alone is over the plan's 4 mV budget (4.42 mV; the model's figure from the kit's coefficients is
4.31 mV at typ, 3.85 slow, 4.99 fast). In the loop, on clkgen's CKC, the spread is smaller (3.51 mV), and the
set point's 3-sigma row keeps a wide margin (2.171 to 2.237 V against 2.068 to 2.332 V). The comp_dac deck still
clocks at CLK rising, not at clkgen's CKC.

## CLK stopped after READY (design review R17)

`make clkstop` (`signoff run sweeps/clkstop.toml -j 2`, `benches/clkstop.sp`), typical, code 2.2 V, 1 uA and
20 pF, VREF through 10 kOhm, the sequencer through d_cosim. It ran while this revision was in progress: the
sequencer of commit cafaf20, the divider and the park switch in mid-change, before clkgen's pull-up resistors. It
has not been rerun on the final tree. READY at 9.65 us; CLK's last edge at 13.0 us (held low)
or 13.05 us (held high), then 20 us more. CPU 429 and 447 s.

| CLK | PHI1 / PHI2 at the end | VOUT at the stop | VOUT 20 us later | drop | fall rate | below -4 % after | READY |
|---|---|---|---|---|---|---|---|
| held low | both ~0 V | 2.203 V | 1.911 V | 292 mV | 14.8 mV/us | 6.15 us | 1.2 V (stays high) |
| held high | both ~0 V | 2.203 V | 1.911 V | 292 mV | 14.9 mV/us | 6.10 us | 1.2 V (stays high) |

CKC stays at the CLK level and neither pump phase is left high, so nothing is stressed; VOUT falls linearly on
its load and is still falling at the end. READY stays high, since only PD clears it: the datasheet asks for CLK to
run while PD is low. The sweep's rows are stretch rows except clkstop_ready_first, and the droop rows are the
finding it records.

## BANK = 1 wake-up from a settled power-down (design review R24)

`signoff sim signoff/tonpump.toml bankwake --corner fast --at code=0 --at iload=1e-6 --at bank=1 --at settled=1`,
on the second bank's tree: the deck starts from the state of a long power-down (the string discharged, REFF at
VREF) instead of PD high for 1 us from the operating point. VOUT peaks at 1.6174 V against vmax_wake's 1.575 V,
1.05 us after PD falls, with TAP 47.0 mV behind the ideal divider at the first decision past the target (22.4 mV
behind, peak 1.5665 V, from the rows' start). Bank B had not joined by the run's end (8.5 us): the peak is bank
A's climb alone, as with BANK = 0, so R24's repair (PARK released a counted number of cycles before RUN) serves
both modes. Every vmax_wake row, both modes, is judged from the setpoint deck's start until then.

## Second bank (BANK = 1)

`signoff run sweeps/bank.toml --out build/sweeps/bank` (`make bank`), on commit 0f1a704: SIGNOFF PASS, 9 of 9 rows
met, 11 runs, 50.7 CPU-minutes of simulation (the longest, modelbank, 12.1 minutes). The second bank's
whole-macro rows, which CI's budget does not hold (design notes, Second bank). The decks are CI's; the pump, its
drivers and the park block extracted. The clean-clone CI of commit ea166f4, which judged all but the last two rows
in CI, gave the same values for them.

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| vmax_wake_1v5_bank (V) | <= 1.575 | 1.5506 | 1.5302 | 1.5665 |
| vmax_wake_2v2_bank (V) | <= 2.31 | 2.2258 | 2.2316 | 2.2532 |
| ripple_1v5_bank (mV) | <= 100 | - | - | 65.45 |
| idd_bank (uA, without the cells) | <= 25 | 10.476 | - | - |
| idd_pd_bank (uA) | <= 1 | - | - | 0.8682 |
| bankstep_vmax (V) | <= 2.31 | - | - | 2.2504 |
| bankstep_ready (falls) | 0 | - | - | 0 |
| bank_vout_2v2_15ua (V) | >= 2.112 | - | 2.1971 | - |
| model_agreement_b1 (mV) | -20 to 20 | - | -1.60 | - |

Printed beside the rows: the ripple run's cycle-averaged output 1.5308 V and READY 5.15 us after t = 0 (fast,
code 1.5 V); the supply-current run's 2.0183 V and READY 8.55 us (typ, code 2.0 V); at 15 uA, slow, READY 20.25 us
after PD falls, bank B joining on the time-out 6.55 us after it (the model), the model's 2.1955 V against the
transistors' 2.1971 V. What failed: nothing. bankstep printed vmax_ready twice in this run (2.250397 from its meas
line, 2.2504 from its guarded echo: the meas result carried the figure's name, so it would have printed even where
the guard refused); commit 2e5abe1 renamed it, and `signoff sim sweeps/bank.toml bankstep --corner fast --at code=7
--at iload=1e-6` on that commit gave vmax_ready 2.2504 V and no fall of READY, each printed once (both rows met).
