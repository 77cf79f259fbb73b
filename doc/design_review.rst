tonpump design review
=====================

The reviews' findings (R1 to R7 on the plan, R8 to R13 on the first cut, case 1 of the second review of the plan,
R14 to R19 on the drawn core, R20 to R23 on the revised plan and the second bank), each with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it with its result. Severity: *high*, a
locked row of the specification fails; *medium*, a budget or an own row fails, or the design works only by luck;
*low*, a figure is wrong in a comment or a document. A result names the run that made it: "CI" is the clean-clone
``.ci/run`` named in the README's results (commit 154da03), "CI 420be4b" the previous revision's, whose figures were
not refreshed here unless the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 24 40

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and its result
   * - R1
     - Each of the sequencer's flops takes ~0.26 uA of clock power at 10 MHz: 3 to 5 uA with PD high against the 1
       uA power-down row; d_cosim draws nothing, so no deck shows it.
     - high
     - The sequencer's clock gated at its root while PD is high and once READY is set; its standard cells as
       transistors on the measured VDD in the powerdown and setpoint (code 2.0 V) decks.
     - ``benches/powerdown.sp``, row idd_pd (the cells in the macro run); ``benches/setpoint.sp`` at code 5, row idd,
       the cells in the deck's second circuit on the macro's CLK, PD, CODE and ABOVE (``idd_cells``). The cells are
       the stock flow's netlist (``flow/``, no port buffers). CI: idd 10.14 uA at typ, code 2.0 V, the cells 0.024 uA of it. Clean-clone CI of c245e8a: idd_pd 0.868 uA at fast, the cells 0.640 uA of it. cocotb case ``clock_stopped`` watches every
       flop's clock pin on the flow's netlist in PD and after READY (row sequencer_gates).
   * - R2
     - The loop's sign was not fixed at the block boundaries: a clkgen that pumps on ABOVE = 1 runs VOUT to its
       open-circuit 4.5 to 6 V, and READY rises on the first decision.
     - high
     - clkgen takes ABOVE and latches RUN and not ABOVE; ABOVE = 1 when TAP > REFF.
     - ``benches/clkgen.sp``, rows clkgen_pattern and clkgen_hold, every corner; setpoint's vmax_wake (rows
       vmax_wake_1v5, vmax_wake_2v2) and vout_at_ready. CI 420be4b: pattern_errors, n_edges_above and n_toggle_runlow 0 at
       typ, slow and fast; vmax_wake at most 1.5520 V at code 1.5 V and 2.2547 V at 2.2 V.
   * - R3
     - The pump diodes' vertical PNPs lose charge to the substrate, unseen by the MOS model and by extraction.
     - high
     - pumpsub, one kit pnpMPA a diode (and one for the park switch's drain, R10), in every whole-macro deck;
       substrate charge budget 2 %.
     - ``benches/pump.sp``, rows pump_subst_* and pump_vfwd_* (R9). CI 420be4b: substrate charge at most 0.29 % (fast, 1.5
       V, clocked without a break), peak forward bias at most 752 mV (typ, 1.5 V).
   * - R4
     - Comparator kickback on the ~1 MOhm tap: 10 to 36 mV at TAP with an ideal VREF.
     - high
     - REFF through a replica of the tap's source with equal caps, so that the kick is common-mode.
     - ``benches/mismatch.sp`` with mismatch off, rows trip_codes (every code, typ) and trip_codes_corners, and the
       set-point rows. CI 420be4b: -5.73 mV at code 3, the middle codes pending; with R14's tracking replica, CI:
       +0.59 to +1.19 mV at codes 0 to 7 (typ), +0.73 to +0.88 mV (slow) and +0.58 to +1.17 mV (fast) at codes 0, 3 and 7.
   * - R5
     - The pump's budget was open-circuit; loaded at slow the planned pump could stop below 2.112 V at 2 uA.
     - high
     - A loaded budget at slow with bcs caps: >= 3.2 uA into 2.2 V and >= 8 uA into 1.5 V.
     - ``benches/pump.sp`` at slow, rows pump_iout_1v5_slow, pump_iout_2v2_slow; row vout_2v2_2ua. CI 420be4b: 14.60 uA into
       1.5 V and 10.77 uA into 2.2 V at slow; vout_2v2_2ua 2.2042 V.
   * - R6
     - The efficiency stretch did not close on the plan's budgets (11.8 %).
     - medium
     - Block budgets: comparator <= 1.0 uA, clkgen <= 0.5 uA, drivers and plates <= 1.5 uA, the sequencer's clock
       stopped after READY.
     - ``benches/setpoint.sp`` per-block currents (``i_*_ua``) and the efficiency stretch at code 7. CI 420be4b: efficiency
       17.25 % at typ, code 2.2 V (idd 10.67 uA there); clkgen draws 1.36 uA enabled at typ (clkgen bench). clkgen
       draws more than its 0.5 uA share since R8's delay and the wider dead time (design notes); the total keeps its
       margin.
   * - R7
     - PD rising while regulating: the shifter may stick at VOUT = 2.35 V, VDD = 1.08 V; a string opened at its
       bottom lifts lv devices to VOUT; RUN falling may leave PHI1 high.
     - high
     - The string opened at its top by an hv PMOS; the shifter sized for the worst flip; clkgen's latches cleared
       while RUN is low.
     - ``benches/park.sp`` (signoff/tonpump_park.toml: t_park; flips printed), row clkgen_runlow; ``make pdentry``
       (doc/sweeps.md). tonpump_park CI 420be4b: t_park 0.337 / 0.502 / 0.259 us (typ / slow / fast, drawn and extracted),
       PASS.
   * - R8
     - The comparator decided on the drivers' edges: 1 fF of PHI-to-TAP coupling is ~8 mV at TAP, and a shared
       ground adds the drivers' current to the reference.
     - medium
     - CKC delayed ~20 ns on its rising edge by a reset rhigh RC into a footed dynamic stage (clkgen); TAP and REFF
       as a pair away from the PHI lines; clkdrv on its own straps.
     - Row clkgen_ckc_delay (8 to 38 ns, every corner). CI 420be4b: 19.9 / 23.8 / 13.8 ns (typ / slow / fast); crossings 9.2
       to 36.9 ns (doc/sweeps.md). ``make handover`` (``benches/handover.sp``, 0.5 fF from each PHI line to TAP and
       1 ohm of shared ground): trip error at TAP, copies a / b / ap / bp (undelayed, delayed, planted undelayed,
       planted delayed): 0.55 / 0.59 / 0.33 / 0.37 mV at typ, 0.77 / 0.82 / 0.55 / 0.17 mV at slow and 0.55 / 0.58 /
       0.33 / 0.14 mV at fast (1 ns step bound); rows on b and bp within 2 mV met. Before the 150 fF went back on
       TAP and REFF, bp missed by 2.7 to 4.2 mV and ap by 4.3 to 4.9 mV: the caps, not the delay, hold the planted
       case now (doc/sweeps.md).
   * - R9
     - 3 um pump diodes conducted at 0.8 to 0.93 V of source-well bias: 8 to 11 % substrate loss at fast; clkdrv's
       header claimed 3 to 10 ns edges.
     - high
     - 12 um diodes, pumpsub's areas from the drawn sources; split-gate drivers with slewed turn-on and wide NMOS;
       clkgen's dead time 2.4 to 4.4 ns; clkdrv's header from its bench; guard rings drawn.
     - Rows pump_subst_*, pump_vfwd_* (continuous and one cycle in ten), phi_overlap (``benches/phases.sp``);
       signoff/tonpump_clkdrv.toml (clkdrv_dead_time). CI 420be4b: substrate charge at most 0.29 %, forward bias at most 752
       mV, output current at slow 10.77 uA into 2.2 V; clkdrv_dead_time (drawn) 2.61 / 2.33 / 2.78 ns; phi_overlap
       5.05 / 3.97 / 6.26 % of VDD (typ / slow / fast).
   * - R10
     - Power-up with PD high: MPARK's drain junction in the VOUT well was expected to carry C dV/dt into the
       substrate; no deck ramped VDD.
     - low (the premise did not hold)
     - A pnpMPA for MPARK's drain in pumpsub; a VSS p+ ring round the park well (drawn).
     - ``make powerup`` (``benches/powerup.sp``, row powerup_follow, slow and fast, 1 and 10 us ramps): VOUT within
       0.01 mV of VDD 10 us after the ramp; MPARK's PNP collects 0.013 to 0.020 pC (doc/sweeps.md).
   * - R11
     - The mismatch row's spread (11.8 mV at VOUT) was below the comparator bench's own (4.35 mV at TAP, ~17 mV
       expected at VOUT).
     - medium
     - None needed: decomposed, nothing is left unsampled.
     - ``make r11`` (30 seeds each, typ, code 7, run on the compensated divider before the 150 fF went back on TAP
       and REFF, not rerun since): full deck 16.2 mV sigma at VOUT (4.41 mV at TAP); divider and park mismatch off
       18.1 mV; comparator bench with the dac's source networks 4.95 mV. The dac's networks explain none of the old
       gap; the full deck's figure holds in the macro. Row vout_2v2_3sigma, CI 420be4b: 2.1649 to 2.2443 V (limit 2.068 to
       2.332 V).
   * - R12
     - Wake-up overshoot at fast, code 1.5 V: VOUT peaked at 1.640 V (+9.3 %): TAP lagged the climb.
     - medium
     - A compensated divider: MIM caps across the string's three sections on both strings, 150 fF kept on TAP and
       REFF.
     - Rows vmax_wake_1v5 and vmax_wake_2v2 (<= target + 5 %, every corner); ``benches/daclag.sp`` (lag at TAP on a
       0.25 V/us climb). Setpoint cut to 5 and 12 us at fast: 1.539 V and 2.256 V. CI 420be4b: vmax_wake 1.5520 / 2.2273 V
       (typ, codes 1.5 / 2.2 V), 1.5295 / 2.2176 (slow), 1.5385 / 2.2547 (fast); tap_lag_mv 3.2 to 19.5 mV. Three
       attempts are in the design notes. With R14's tracking replica, CI: vmax_wake 1.5508 / 2.2262 V (typ, codes 1.5 / 2.2 V), 1.5304 / 2.2211 (slow), 1.5667 / 2.2539 (fast): the tracking replica raised the fast peak at code 1.5 V by 29 mV (design notes), within the 1.575 V row by 8 mV.
   * - R13
     - The divider read 4.82 MOhm, not 4.4: rhigh is 0.42 um wide in the simulation at 0.5 um drawn.
     - low
     - Segment lengths from the effective width; comments from the simulation.
     - ``benches/dac.sp``, rows dac_rstring_typ and dac_ratio. CI 420be4b: 4.400 MOhm at typ (3.511 slow, 4.805 fast), worst
       tap ratio error 0.030 %.
   * - Case 1
     - A code change after READY must re-target, but the sequencer's clock is gated off once READY is set: a SEL
       held in a flop would freeze.
     - high
     - ``rtl/tonpump_seq.sv`` decodes SEL from CODE in an ``always_comb`` block, with no flop.
     - Icarus case ``tests/test_seq.py`` with ``tests/cases/seq_code_change_tb.sv``: runs to READY at code 0, checks
       the gated clock has stopped, changes CODE to 7, checks SEL follows: passes in CI 420be4b's pytest. cocotb case
       ``code_change_after_ready`` in ``benches/seq_tb.py``, on the RTL (bench sequencer, row sequencer_rtl) and on
       the stock flow's netlist with the kit's cell models (bench seqflow, row sequencer_gates): passes in CI 420be4b, 0 of 7 cases failing on each.
   * - R14
     - REFF's replica was tapped at tap 7 only, so the comparator's kick was not common-mode at the middle codes:
       -5.73 mV at TAP at code 3 (typ), -1.6 to -5.7 mV at codes 1 to 5.
     - medium
     - The replica string with its own one-hot mux, switched by the same SEL lines and the mux's complements; the
       string is one subcircuit (``tonpump_dac_string``) instanced twice, main and replica.
     - ``benches/mismatch.sp`` with mismatch off, rows trip_codes (every code, typ) and trip_codes_corners (codes
       0, 3 and 7 at slow and fast), within 2 mV. CI: +0.59 to +1.19 mV at codes 0 to 7 (typ), +0.73 to +0.88 mV (slow) and +0.58 to +1.17 mV (fast) at codes 0, 3 and 7.
   * - R15
     - The trip decks decided at CLK rising, where the macro decides 14 to 24 ns later; the delay after the reset
       kick decides how much of the kick is left (code 3, typ: -5.73 mV at CLK rising, -1.20 mV 20 ns later).
     - medium
     - The mismatch deck clocks the comparator from clkgen's last stage at clkgen's CKC delay for the corner (row
       clkgen_ckc_delay); the model's trip deck from a whole clkgen with its ABOVE held high.
     - Rows trip_codes, trip_codes_corners, vout_2v2_3sigma and model_agreement rerun on those decks. CI: trip_codes as R14; vout_2v2_3sigma 2.1528 to 2.2503 V (30 samples, limit 2.068 to 2.332 V); model_agreement -1.02 mV (was -8.25).
   * - R16
     - Device voltages were never checked against the process specification's ratings; MPARK and MFEED, hv PMOS
       whose VGS reaches VOUT, were 0.4 um long, under the 0.5 um qualified for 3.3 V.
     - high
     - MPARK 16/0.5 um, MFEED 5/0.5 um, the shifter's MN1 and MN2 2.6/0.6 um; a stress bench. It found lv VGS
       1.653 V in clkgen (the 8 um enable pmos's channel charge), mended by an rhigh pull-up (design notes).
     - ``benches/stress.sp`` (bench stress, fast, code 2.2 V, a wake-up and PD rising 2.25 us after READY), rows
       stress_lv_vgs, _vgd, _vds, stress_hv_vgs, _vgd, _vds and stress_diode_reverse. CI: lv VGS 1.469 V, VGD 1.518 V, VDS 1.497 V; hv VGS 2.500 V, VGD 2.500 V, VDS 2.500 V; diode reverse bias 1.349 V, all within their ratings.
       signoff/tonpump_park.toml: t_park 0.443 / 0.647 / 0.350 us (typ / slow / fast), drc, lvs and pex clean, SIGNOFF PASS.
   * - R17
     - READY could rise with VREF missing (the first counted decision ABOVE = 1 with VOUT at VDD), and stays high
       when CLK stops after READY.
     - medium
     - READY counts from the first ABOVE after a counted decision below the set point (the decision counter's
       spare state, no flop added); the datasheet says that CLK must run while PD is low.
     - cocotb cases ``missing_reference`` and ``above_after_below`` on the RTL (row sequencer_rtl) and the flow's
       netlist (row sequencer_gates). CI: 0 of 9 cases failing on the RTL and on the netlist; the fault seq_ready_early caught. ``make clkstop`` (doc/sweeps.md): with CLK held low or high 20 us after READY, PHI1 and PHI2 stay low and VOUT falls at about 15 mV/us, leaving -4 % after about 6 us, while READY stays high (run while this revision was in progress, not rerun on the final tree); the datasheet states that CLK must run while PD is low.
   * - R18
     - VREF took the replica's kick: 17.5 mV spikes through 10 kOhm, +4.6 to +6.0 mV of trip error through
       100 kOhm.
     - medium
     - 10 pF of cap_cmim (two 5 pF units) from VREF to VSS in the dac.
     - ``make vref`` (doc/sweeps.md): with the inside 10 pF, sources of 1 ohm to 1 MOhm keep the trip error at TAP within +0.58 to +1.49 mV at every corner and both end codes, the pin within 1.22 mV (commit 22f0c88, SIGNOFF PASS, 24 points).
   * - R19
     - The model_agreement row accepted any negative error.
     - medium
     - min = -20 mV in the locked limits.
     - Row model_agreement prints both bounds, stretch row model_agreement_5mv. CI: -1.02.
   * - R20
     - CI could not close on 2 cores: 220 CPU-minutes of simulation, one run of 47 minutes, faults of 9.6 minutes.
     - high
     - The sequencer's cells in a second circuit of the setpoint deck; windows of READY plus 8 regulation cycles;
       the wakeup deck to its final value's 10 us; the model's fits apart from its whole-macro run; the mismatch
       deck on clkgen's last stage and stopped at its decision.
     - ``tonpump/runtimes.py``, printed by ``make test``. CI: .ci/run 20 min 53 s wall on 8 cores; 125.3 CPU-minutes of simulation (limit 150, aim 120 missed by 5); longest run 8.5 min; the faults 5.2 CPU-minutes against 5 (a miss; a PD-entry sweep shared the machine on two cores for about the first 12 minutes). Not run on 2 cores.
   * - R23
     - The integrated clock gate would cost power-down current and is dont_use; the plain gate's enable was untimed.
     - medium
     - The root gate stays a kit nand3; the enable flop to the gate's pin bounded in the SDC (max half a cycle, min
       0) and reported by the flow.
     - Row sequencer_gate_enable (seqflow). CI: 0.26.
   * - R21
     - The second bank's idle nodes settle between VDD and VOUT over milliseconds; its first PHI1B edge may lift
       its input diode past the lv rating.
     - high
     - None needed: the idle levels split VOUT - VDD over the five nodes (N1B to N5B 1.29 to 2.09 V at slow, 1.48 to
       2.12 V at fast, VOUT held at 2.29 V), so the first edges stay under the rating.
     - ``benches/idlebank.sp`` (clkgen, bank B's clkdrv, pump and pumpsub; the operating point with BANK = 0 and VOUT
       at 2.29 V, then BANK to 1), rows idlebank_vgs, idlebank_vds (slow and fast) and idlebank_leak (fast). Clean-clone CI of
       403b3fb (SIGNOFF PASS; the run failed only its own run-time gate, design notes): largest |VGS| = |VDS| 1.3802 V
       at slow and 1.4735 V at fast (1.65 V); the idle bank's leakage from VOUT 10.08 nA at fast (budget 20 nA). The
       idle levels above are from a run of the same bench on 0f1a704's tree.
   * - R22
     - Twice the climb rate with both banks would put the wake-up peak at ~1.581 and ~2.312 V at fast, over
       vmax_wake's 1.575 and 2.31 V.
     - high
     - Bank B joins late: the sequencer takes BANK and gives clkgen BANKEN, high from the first counted decision above
       the set point that follows one below, or after 64 cycles of RUN without one (one bank can't reach 2.2 V at 15
       uA at slow). As first built, with both banks from PD falling, the peaks at fast were 1.6271 and 2.2954 V. Less
       lag at TAP was tried first: without the 150 fF on TAP and REFF the peaks fell to 1.5630 and 2.2419 V, but R8's
       planted hand-over case missed at slow (-4.42 mV against +-2 mV), so the cap stays (design notes, doc/sweeps.md).
     - ``benches/bankwake.sp``, rows vmax_wake_1v5_bank and vmax_wake_2v2_bank at every corner, from the locked
       vmax_wake rows' start (PD high for 1 us), in ``sweeps/bank.toml`` (``make bank``, commit 0f1a704, SIGNOFF PASS, 9 of 9 rows; with nine of the
       ten BANK = 1 whole-macro runs in it, CI took 171.4 CPU-minutes against 150, design notes): 1.5506 / 1.5302 / 1.5665 V at code
       1.5 V and 2.2258 / 2.2316 / 2.2532 V at 2.2 V (typ / slow / fast). The sequencer's cocotb cases bank_joins_after_first_above,
       bank_join_time_out, bank_low_keeps_banken_low, pd_clears_banken and banken_follows_bank_after_ready on the
       RTL and the flow's netlist (rows sequencer_rtl, sequencer_gates), and BANKEN's slack at CLK falling less 2 ns
       (row sequencer_banken). Clean-clone CI of 403b3fb: 14 of 14 cocotb cases pass on the RTL and on the netlist, BANKEN's slack 46.87 ns. From a settled power-down (R24's start) the peak is bank A's climb, 1.6174
       V at fast, code 1.5 V (doc/sweeps.md), as with BANK = 0: R24's repair is due for both modes.
