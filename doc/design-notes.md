# tonpump: design notes

Each design failure met on the way: what failed, its cause, its fix. Figures name the run that made them.

- Whole macro, wakeup deck at typ (`signoff sim signoff/dev_lead.toml wakeup --corner typ`, first cut of every
  block): the loop regulates (READY at 9.35 us, VOUT 2.01 to 2.05 V at code 5 between 12 and 23 us), but the
  transient stops with "Timestep too small" at a CLK falling edge (23.4 us; 20.5 us with reltol 1e-3). Cause,
  found by variants of the deck at typ (`signoff sim signoff/dev_lead.toml vN --corner typ`): the kit's pnpMPA in
  pumpsub. Without pumpsub the run ends (t_wake 9.20 us); with reltol 1e-3 ngspice names a pnpMPA instance
  (xq3); trap integration, maxord 2, a 2 ns step limit, rshunt and 1 ns d_cosim bridge delays each still stopped
  between 12 and 40 us, as did gmin 1e-10, itl4 100 and a 100 ohm emitter resistor. First fix: abstol 100 pA and
  vntol 10 uV in every whole-macro deck (variant w3: t_wake 9.60 us at typ); the currents judged are 1000 times
  larger. That was not enough: in CI's run of commit 7236941 the setpoint deck at typ, code 5 stopped at 21.35 us
  (ngspice named xdut.xpumpsub.xq0), and the same deck without the sequencer's cells stopped at 6.20 us, 0.3 ns
  into a CLK falling edge ("cause unrecorded"). Cause: nodes with no capacitance of their own, inside the kit's
  pnpMPA (its model has no transit time, so no diffusion charge) and at the d_cosim bridges, meet the pump's
  edges. Second fix: cshunt = 1 fF from every node to ground, the least wiring capacitance a drawn node has.
  Runs at typ (`signoff sim signoff/dev_lead.toml eN --corner typ`): the wakeup deck with default tolerances and
  cshunt ends (t_wake 9.40 us) where it stopped at 14.2 us without; the setpoint deck without the cells, with
  cshunt, ends (vavg 2.0286 V, idd 9.57 uA without the cells).
- Comparator offset: 4.35 mV sigma at typ (30 samples, `dev_dac` comp bench) against the 4 mV block budget; the
  input pair and the regenerative nmos dominate (2.70 and 2.22 mV). Fix proposed (longer devices, 2.81 mV), not
  yet adopted.
- Clock generator: less dead time between P1 and P2 than the few ns the block's comments aim at. Clkgen bench
  (`signoff sim signoff/dev_pdentry.toml clkgen --corner typ`, and slow, fast): 0.74 / 0.83 ns at typ, 1.08 to
  1.29 ns at slow, 0.57 to 0.63 ns at fast, at clkgen's own outputs; no overlap (min(P1, P2) <= 0.37 mV). Its
  supply current with the bench's 30 fF of loads is 0.58 uA at typ against the 0.5 uA budget (0.22 uA without
  them). An earlier version gave 0.36 ns; hv devices in the NOR enable gave ~4 ns in a scratch copy, not yet in
  the block. Whether PHI1 and PHI2 overlap after the drivers is not measured yet.
- Pump bench: `iout` printed negative (ngspice's i(V) is positive into the held source); figure names built from
  a value with a dot were cut by signoff at the dot. Fix: sign corrected; tags in tenths of a volt (iout_15 at 1.5 V).
- Sequencer cells: 0.404 uA of leakage at fast (ff, 85 C, 1.32 V) with the clock gated, PD high (powerdown deck
  in the clean-clone `.ci/run` of commit f53a1af; idd_pd 0.480 uA in all), far above the design review's 0.1 uA
  share for them; the rest of the macro draws 0.076 uA there (`signoff sim signoff/tonpump.toml powerdown --corner fast`,
  commit after d738b1f: clkdrv 0.038, comparator 0.010, clkgen 0.013, dac 0.006, pump 0.005, park 0.004 uA). Not a failure of the row (limit 1 uA), but of the
  budget's split.
- Setpoint deck in CI's run of commit 7236941: every run but one ended in an ngspice error. Cause: the per-block
  current probes were named i(xdut.vi_clkgen); ngspice names a flattened source v.xdut.vi_clkgen. Fix:
  i(v.xdut.vi_*). The measure code then could not find `ivdd`: ngspice writes a vector made by `let ivdd = -i(vdd)`
  as i(ivdd) and node vectors as v(vout). Fix: the raw reader accepts NAME, v(NAME) and i(NAME).
- Setpoint at fast, code 1.5 V (same CI run, raw file read afterwards): only 9 whole regulation cycles between
  READY and the end of a 60 us run (a cycle lasts ~6 us there: the strong pump refills in one or two pump
  cycles, then the 1 uA load takes ~6 us to pull VOUT back down), below the measure's minimum of 10. Fix: the run
  is 80 us.
- Setpoint at slow, code 2.2 V, 2 uA (same CI run): ngspice had not finished after the bench's 60 minutes, with
  eight setpoint runs (each with the sequencer's 55 cells as transistors) sharing the machine. Fix: the bench's
  time-out is 120 minutes.
- Comparator kickback through the divider (design review R4), mismatch deck with mismatch off
  (`signoff sim signoff/dev_mismatch.toml mismatch --corner typ,slow,fast --at code=0,7 --samples 0`): with REFF
  fed through a single 0.95 MOhm rhigh and one on gate, the trip sat 4.6 to 6.2 mV high at TAP (+14 to +23 mV at
  the output) at every corner and both codes, against the 2 mV budget. The kick itself was common-mode (70 to
  88 mV on each input, ~16 mV differential). Cause: an AC run of the dac alone gave TAP 0.5 MOhm in parallel with
  208 fF at 10 MHz, REFF 1.0 MOhm with 179 fF: the string's distributed parasitics make TAP lossy, the lumped
  replica not. With ideal equal networks on both inputs the comparator alone gave 0.16 to 0.24 mV. Tried on
  copies: seven off gates on REFF (5.0 to 5.2 mV), a larger REFF cap (6.0 to 6.2 mV, worse), a whole replica string
  (0.24 to 0.60 mV at every corner and both codes). Fix: the replica string, both ends on VREF (no current), with
  the mux's seven off gates on REFF; about 1490 um more of 0.5 um rhigh.
- Mismatch deck: one of 30 seeded samples at typ stopped with "Timestep too small" at the dac's tap 7 on a CKC
  edge; rshunt 1e12 or cshunt 1 fF each let it finish. Fix: both, as in the whole-macro decks. A first version
  failed every measure since v(vdd), which the thresholds use, was not saved; the run failed and printed no vtrip.
- Pump diodes' substrate loss (design review R3), pump bench clocked without a break with VOUT held
  (`signoff sim signoff/dev_pump.toml pump --corner typ` and `--corner fast`): the pnpMPA collectors take 8.2 to
  11.1 % of the delivered charge at fast and 0.8 to 4.7 % at typ (1.1 to 2.4 V), against the 2 % budget; the
  largest source-well forward bias is 0.81 to 0.93 V. Cause: clkdrv's ~1 ns edges drive each diode's Vsd
  above 0.8 V at the start of every transfer, where the p+/n-well junction conducts as the PNP's emitter. Not
  fixed in the first cut: the review's fix (3 to 10 ns driver edges at every corner, wider diodes) goes with the
  pump's drawing. The whole-macro rows already count the loss (pumpsub is in every deck).
- Set point at fast, code 1.5 V, in the clean-clone `.ci/run` of commit f53a1af: the measure refused the run
  ("the window's halves differ by 2.03 mV: not settled"). Reading the raw file cycle by cycle: from 14.5 us on,
  every regulation cycle is a burst of two pump cycles lasting 5.0 us (cycle averages 1.5220 to 1.5232 V),
  except two single-pump cycles of 2.6 us (1.509 V), at 64.4 and 77.0 us, both in the second half. The loop had
  settled; the halves' means differed only by where those two fell. Fix in the measure: each half is the
  median of its cycle averages (a drift still moves the medians: the drift case of the pytest cases still
  fails), and a pytest case with this two-pattern cycle. vavg is unchanged (the time-mean of whole cycles):
  1.52176 V there.
- Mismatch deck in the same run: seeds 13 and 16 of the 30 samples at typ stopped with "Timestep too small" at
  STRTOP or the shifter's PG, at CKC rising edges (2.45 and 16.75 us). Their netlists rerun by hand: abstol 100 pA
  or gmin 1e-13 still stopped; trap integration, a 2 ns step bound, or cshunt 3 or 10 fF each let both finish,
  their trips within 3 mV of each other at the output. Fix: the 2 ns step bound (no added capacitance).
- Wake-up overshoot at fast, code 1.5 V (clean-clone `.ci/run` of commit f53a1af, setpoint's vmax_wake): VOUT
  peaks at 1.640 V, 9.3 % over target, against the design review's R2 bound of target + 5 % (met at typ,
  1.573 V, and at slow). Read from that run's raw file: the pump runs 12 cycles from 1.20 us, VOUT climbing
  ~0.25 V/us (~27 mV a pump cycle), crosses 1.5 V at ~1.8 us, and the pump goes on until 2.30 us, about five
  pump cycles past the set point. Likely cause, not yet confirmed (TAP was not saved): TAP lags VOUT during so
  fast a climb (~0.16 us at the tap's 150 fF, more along the string's distributed capacitance). Not fixed in
  the first cut: it goes with the corners (probe TAP; a smaller first burst, or a faster tap).
- Powerdown deck: it saved the per-block current probes under the names i(xdut.vi_*), which ngspice does not
  know (a flattened source is v.xdut.vi_*), and measured none of them, so the power-down split by block was never
  printed. Fix: the right names, and each block's mean current from 2 to 4 us printed (i_*_pd_ua).
- Pump diodes (R9): 12 um diodes (one finger, 0.15 um) with pumpsub's emitter areas from their drawn sources
  (12 um x 0.34 um). Pump bench, first-cut drivers (`signoff sim` of the pump bench at fast on a
  configuration of the schematics): substrate charge 0.18 / 0.17 % clocked without a break and 0.076 /
  0.042 % one cycle in ten (1.5 / 2.2 V), peak source-well forward bias 720 / 712 mV, against 8.2 to 11.1 % with
  the 3 um diodes.
- Comparator clock (R8): CKC delayed on its rising edge by an rhigh RC (0.5 um x 494 um; its own distributed
  capacitance is the C) into a footed dynamic stage that is precharged, and the RC reset, while the gated clock is
  low. Clkgen bench (`signoff sim` at typ, slow and fast, schematics): CKC rises 19.9 / 23.8 /
  13.8 ns after CLK (typ / slow / fast), falls 0.5 to 1.2 ns after it. Tried first: a plain inverter behind the RC
  (15 ns, but 1.6 uA at typ and 3.3 uA at fast of crowbar current through its slow input), and the dynamic stage
  without the reset (at typ and fast the RC was not discharged in the 50 ns low half, and the delay collapsed).
  Cost: the RC's charge, C VDD f, ~0.5 uA: clkgen draws 1.36 uA enabled at typ (was 0.58), over the plan's
  0.5 uA share; the supply-current row (25 uA) and the efficiency stretch keep their margin (see the results).
- Non-overlap at the pump (R9's test, `benches/phases.sp`: clkgen, clkdrv and the pump, max of min(PHI1, PHI2)):
  the first-cut drivers gave 39.7 / 33.0 / 51.7 % of VDD (typ / slow / fast) against 10 %. Read from the
  waveforms: the phase held low is lifted by the other phase's transfer current through its last NMOS (4 and
  2.7 um): at typ PHI1 was at 0.10 V when PHI2 rose and went back to 0.22 V. Attempt 1, the last NMOS four times
  wider: 6.7 / 5.0 / 9.8 %, but at fast the substrate charge rose to 1.94 % and the forward bias to 853 mV (the
  faster fall drives the diodes harder). Attempt 2, split-gate last stages (each device's gate from its own
  pre-driver, fast off, slow on through a 0.3/0.5 um device) with the wide NMOS: substrate 0.33 % at fast, but the
  slowed edges overlapped in time (21 to 32 %, dead time negative); feeding each phase back into the other chain's
  second stage did not help (21 to 25 %). Fix: the split-gate drivers and clkgen's dead time raised from 0.6-1.3 ns
  to 2.4-4.4 ns (the NORs' enable pmos 8 um long in place of 2 um): 6.1 / 4.6 / 8.4 %; substrate charge 0.015 to
  0.33 %, forward bias at most 748 mV, output current unchanged (34.3 uA at fast, 10.9 uA at slow into 2.2 V).
  Clkgen draws 1.36 uA at typ with it (1.10 slow, 2.29 fast).
- Clock drivers' own dead time after the split-gate change (`benches/clkdrv.sp`, ideal phases 2.2 ns apart into
  the bottom plates, drawn and extracted): 2.01 / 1.53 / 2.27 ns at typ / slow / fast against the 2.0 ns row, the
  first-cut drivers 2.92 / 2.88 / 2.94. Cause: a falling phase waits for AN to rise through the weak 0.3/0.5 um
  pmos into the 16 um NMOS gate, later than AP falls. Fix: that pmos 0.6/0.5 um in both chains:
  `signoff run signoff/tonpump_clkdrv.toml` 2.49 / 2.26 / 2.62 ns (PASS); on a scratch copy the phases bench gave
  6.08 / 4.59 / 8.37 % and the substrate charge at fast 0.60 %.
- Lumped flying caps give a false overlap: with 9 / 6 pF lumped on PHI1 / PHI2 the first clkdrv bench showed the
  outputs overlapping at 10 % by 3.4 to 3.8 ns, because a lumped cap slows the falls to 6.5 to 9.4 ns, while in
  the pump a flying cap loads its line only while a diode conducts. The drivers' own dead time is judged into the
  bottom plates; the non-overlap with the pump as load by the phases bench.
- Whole-macro hand-over deck (`benches/handover.sp`, four copies of clkgen, clkdrv and pump) stopped at 0.37 us
  with 'Timestep too small' at a pumpsub pnpMPA (xbp.xsub.xq0), with gear, reltol 1e-4 and cshunt 1 fF.
  Trap integration, cshunt 3 fF or gmin 1e-11 each let a 2 us cut finish. Fix: gmin 1e-11 (10 pA at 1 V, five
  orders under the currents judged) in every whole-macro deck. reltol 3e-4 in place of 1e-4 in the setpoint deck
  (typ, code 7) stopped the same way at 25.4 us: the tolerance stays.
- Park switch drawn (`signoff run signoff/tonpump_park.toml`): DRC traps met on the way: an ntap1 inside
  ThickGateOx needs 0.62 um of NWell and 0.27 um of ThickGateOx round its Activ (NW.e1, TGO.a; the PCell draws
  0.24); a lone 1 x 1 Metal1-Metal3 via stack is under the Metal1 and Metal2 minimum area (M1.d, M2.d); the ptap
  ring's pieces leave a Metal1 notch at the corners (M1.b). Each is mended in the script.
- Power-up (R10, `make powerup`): R10's premise did not hold. The review assumed MPARK's drain junction carries
  C dV/dt (132 uA) while VDD ramps; in simulation MPARK's channel charges VOUT: PG stays below 67 mV, VOUT lags
  VDD by about the hv PMOS threshold (up to 660 mV at slow, 1 us ramp), and the drain PNP's collector peaks at 27
  to 46 nA (0.013 to 0.020 pC, nearly the same for 1 and 10 us ramps: the well's own capacitance charging). The
  guard ring is drawn anyway. A first version of the deck ran both ramps with alterparam and reset: at fast
  ngspice ended silently in the second run; fix: one ramp a run, set by the row's `at`.
- Divider string (R13): it read 4.82 MOhm, not 4.4: rhigh's subcircuit passes w - 0.04 um and its model narrows
  by 0.04 um more, so 0.5 um drawn is 0.42 um simulated. Lengths from 3238 ohm/um: `benches/dac.sp` gives 4.400
  MOhm at typ (3.511 slow, 4.805 fast), tap ratios within 0.031 %.
- Wake-up overshoot (R12): at PD release STRTOP steps from 0 to VDD while VOUT climbs at 0.25 V/us; 150 fF on TAP
  with the string's own capacitance left TAP - REFF 100 mV short at the first decision past the target, and VOUT
  peaked at 1.653 V at fast, code 1.5 V (setpoint copy cut to 5 us). Attempt A1, MIM caps across the main string's
  three sections only (C x R 0.6 us): the kick no longer matched REFF and the lag grew to 45 mV with the
  comparator clocked. A2, the same caps on both strings with 150 fF kept: 16 / 11 mV, VOUT peak 1.5375 V (+2.5 %).
  B0-B2, no cap on TAP and REFF, the section caps trimmed: B2 (0.5 / 1.283 / 0.316 pF on both strings) gives a
  lag of +0.5 / -0.8 mV at fast (codes 0 / 7; `benches/daclag.sp`), VOUT peak 1.529 V (+1.9 %). Costs: 4.2 pF of
  MIM (~2800 um2); the kick on TAP now swings 0.49 V at fast, common-mode: the trip error with mismatch off stays
  within 0.4 mV (R4's bound 2 mV).
- rhigh mismatch mean (R11): the kit's mismatch sections centre rhigh's draw on +1 sigma, and mm_ok = 0 does not
  remove the offset (gauss(1,1,0) = 1): sampled trip errors average +1.4 to +1.7 mV at TAP against 0.33 mV without
  mismatch.
- Mismatch deck cost (part 1): the ramp cut from +-0.1 V over 50 us to -60 / +80 mV at 8 mV/us over 17.5 us
  (the 30 samples' trips lie within -26 / +35 mV of the target): one run 39.1 s and 21,221 time points against
  96.6 s and 60,676; seed for seed the trips agree within one decision (2.2166 / 2.2164 V, 2.2086 / 2.2092 V),
  under 4 % of sigma.
- Divider compensation and the middle codes: with the section caps of R12's fix and no cap on TAP or REFF, the
  mismatch deck with mismatch off at typ tripped at +0.5 mV (TAP) at codes 0 and 7, but +26 mV at codes 1 and 2
  and not at all within the +80 mV ramp at codes 3 to 6; the wakeup deck at code 2.0 V settled at 2.09 V. Cause:
  the caps hold only taps 0 and 7, where the replica (tapped at tap 7) matches; a middle tap sees the kick through
  its own resistance to them, which the replica does not follow. Attempts: 150 fF back on TAP and REFF (kept):
  +0.48 / -1.65 / -4.94 / -5.73 / -4.67 / -2.28 / +0.57 / +0.55 mV at codes 0 to 7; 300 fF: +1.12 / -2.55 /
  -4.66 / -5.20 / -4.67 / -3.00 / -0.34 / +0.98 mV. The first cut's uncompensated string gave +0.98 to +1.27 mV
  at every code. With the 150 fF the wake-up at fast still peaks at 1.539 V at code 1.5 V and 2.256 V at 2.2 V
  (setpoint deck cut to 5 and 12 us). The middle codes' error, -17 mV at the output at code 3, is on the pending
  list against the comparator's 2 mV budget; the set point's +-4 % holds.
- Drivers re-balanced: the AN pull-up at 0.6/0.5 um (the dead-time fix above) raised the pump's peak forward
  bias at typ to 796 mV (row bar 800) and the substrate charge at fast to 0.83 % (`signoff sim
  signoff/tonpump.toml pump --corner typ,slow,fast`): a faster NMOS turn-on drives the diodes harder. Fix: AN's
  pull-up back to 0.3/0.5 um and AP's pull-down 0.3/3 um, so the dead time comes from a later PMOS turn-on
  instead. Schematic runs: forward bias at most 743 mV, substrate at most 0.24 %, phi_overlap 4.5 / 3.5 / 5.7 %
  (typ / slow / fast), output current unchanged (10.85 uA at slow into 2.2 V); `signoff run
  signoff/tonpump_clkdrv.toml` (drawn): dead time 2.61 / 2.33 / 2.78 ns, PASS. Tried on the way: AP's pull-down
  at 1 um (dead time 1.69 ns at slow) and 2 um (2.03 ns).
- Setpoint run length (CI time): the runs held 13 to 52 regulation cycles after READY where the measure needs
  10; about 90 % of the time is the devices' evaluation, ~300 time points a 100 ns cycle when idle and ~610 a
  pump cycle. Fix: each run READY plus 13 of its corner's and code's longest cycles (24 to 43 us, by corner
  through the supply and by code); against the full windows vavg moved by at most 0.1 mV, ripple 0.34 mV, idd
  0.06 uA, efficiency 0.08 points. The setpoint bench went from ~193 to ~87 CPU-minutes. Looser solver settings
  were tried and dropped: ngspice sets trtol to 1 for XSPICE (d_cosim) and `set xtrtol=7` halved the time points,
  but four of six runs stopped with 'Timestep too small' at the comparator clock's edge; reltol 3e-4 stopped too.
- Setpoint at slow, code 2.2 V, 2 uA (row vout_2v2_2ua) stopped with 'Timestep too small' at 4.17 us, during
  wake-up, naming pumpsub's pnpMPA xq0, 24.5 ns after a CLK rise as the comparator clock rises; more Newton
  iterations and the Sparse solver stopped there too. A 6 us cut at that point: a 2 ns step bound, a 1 ns one,
  cshunt 3 fF and reltol 5e-5 each ran through, the 2 ns bound for 8 % more time a microsecond. Fix: the 2 ns bound
  (as the mismatch deck) in the setpoint and wakeup decks. The first cut's 80 us setpoint deck on the core of the
  time also stopped at typ, code 1.5 V, at 37.07 us, at the same pnpMPA.
- Hand-over deck (R8): on the tree before the 150 fF went back on TAP and REFF, the planted copy (0.5 fF from
  each PHI line to TAP, 1 ohm of ground shared by clkdrv and the comparator) on the delayed CKC tripped 2.7 to
  4.2 mV early at TAP (`make handover`). Cause: TAP and REFF had only the section caps, and the comparator's own
  kick as CKC rises moved TAP - REFF by +8.3 mV. With the 150 fF the same copy gives +0.17 mV at slow (+8.3 mV
  became +1.7 mV); coupling alone +0.17 mV, shared ground alone +0.82 mV. The deck also stopped with 'Timestep
  too small' in a pumpsub pnpMPA (0.57 us at slow, 9.37 us at typ); a 1 ns step bound ended both.
- With the 2 ns bound, CI's setpoint runs at typ and slow, code 1.5 V, stopped with 'Timestep too small' at a
  pumpsub pnpMPA at 8.07 and 6.67 us, during wake-up (clean-clone `.ci/run` of 44a05d6); the other six ran
  through. Cut to 10 us, both ran through with reltol 5e-5 (vout_at_ready 1.5076 / 1.5096 V) and with cshunt
  3 fF (1.5068 / 1.5047 V). Fix: reltol 5e-5 in the setpoint deck (a tighter tolerance, no added capacitance),
  about a quarter more time a microsecond.
- Sequencer's cocotb bench on a gate netlist: Icarus stops on the kit's sg13g2_stdcell.v with "sorry: ifnone
  with an edge-sensitive path is not supported" (68 such specify paths), and the flops need the kit's
  sg13g2_udp.v beside it. Cause: a limit of Icarus, not of the netlist. Fix: `tonpump/seqbench.py` compiles a
  copy of the cell models without the ifnone paths (every delay in them is 0, so no timing is lost) together
  with sg13g2_udp.v.
- Model bench, pump deck (`benches/model_pump.sp`): with `uic` the run stopped with 'Timestep too small' at its
  first point (a pnpMPA of pumpsub at 2.3 V). Fix: no `uic`; the stage nodes' `.ic` held through the operating
  point, and cshunt 1 fF as in the whole-macro decks.
- Model bench, trip deck (`benches/model_trip.sp`): read on a rising ramp, the decision level came out 2 to 3 mV
  higher at 2 mV a decision than at 1 mV, from the divider's lag. The regulating loop decides while the output
  droops, so the deck now ramps down at each code's droop rate. At fast, codes 2 to 4 decided 25 to 30 mV below
  their centres and a 3.2 us ramp missed code 3: the span is set from the droop rate (50 mV at the slowest), with
  one wider rerun when a code makes no decision.
- Model, wake-up: the first model gave 4.80 / 3.40 us (typ / fast) against the transistors' 5.91 / 5.21 us. Cause:
  the middle taps lag a climbing output (22.8 mV at 0.2 V/us, typ, dac block run), so the loop overshoots its
  trip on the way up. Fix: a first-order lag, its time constant from a dac block run, in the wake-up integration:
  6.20 / 7.70 / 5.50 us (typ / slow / fast).
- Model bench, whole-macro deck (`benches/model_macro.sp`): with PD falling at 0.501 us it stopped with 'Timestep
  too small' at 18.87 us (typ); with PD at 1.001 us, as the wakeup deck, it ran through, but the copy with the
  dac_bottom_segment fault stopped at 19.87 us. Fix: reltol 5e-5, as the setpoint deck.
- ngspice does not expand `$ROOT` inside a file that a deck includes, so ip/tonpump.spice's d_cosim path broke in
  the model bench's own decks. Fix: the bench writes the top's text into its deck, as signoff does for its benches.
- Comparator clock in the trip decks: the mismatch and model trip decks clock the comparator with an ideal 1 ns
  pulse. With each comparator on a clkgen of its own (its delayed, slower CKC edge), codes 1 to 5 decided 7 to 14
  mV higher at the output at typ, and codes 0 and 7 within 1.4 mV; in the whole macro at code 5 the decision level
  reads about -1.0 mV at TAP, against -2.28 mV in the mismatch deck. Not taken into the row's deck: eight clkgens
  took 334 s of CPU against 75 s, and one clkgen's CKC copied to the eight by an ideal source kicked the taps far
  off. So trip_codes keeps its three recorded attempts; this is the model's -8 mV against the transistors.
- Stock flow, cells for the decks: `tonpump/v2spice.py` stopped on "clkload0: pin X is not connected". Cause: CTS
  adds a buf_1 dummy load with no output net. Fix: the Makefile's OpenROAD step gives each open output a net of
  its own before writing the netlist.
- Stock flow, power-down current: with the flow's first netlist (16 port buffers, a buf_4 clock tree, 11 cloned
  clock inverters; 730 transistors against the synthesis's 618) idd_pd rose from 0.527 to 0.734 uA at fast, the
  cells drawing 0.609 uA, and the setpoint run with the cells took about 25 % more CPU (rusage over 0 to 10 us:
  8 % more time points from the tree's edges, 16 % more load a point). Fix: no port buffers (the ports are short
  nets inside the macro) and buf_2 for the tree (flow/config.mk).
- Stock flow, DRC: the kit's full deck gives 9 violations on the sequencer's GDS, all density rules (M1.j to
  M5.j, AFil.g, GFil.g, TM1.c, TM2.c): a 160 um block at 8.6 % utilisation with no fill, its size set by the
  platform's TopMetal2 straps. ORFS's USE_FILL cleared TM1.c and TM2.c only, and the kit's filler.py run on the
  GDS left all nine. sequencer_drc counts the deck without density (`--no_density`); the nine stay on
  signoff/pending until the block is filled in the macro's own layout.
- seqflow could not find cocotb: the script ran the bench through $PYTHON_EXE, a Python without it. Fix: the
  cocotb bench and the parsing use python3; only the DRC deck uses $PYTHON_EXE.
