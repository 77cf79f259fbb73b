# tonpump: the project's review table

Each finding of the design review of the plan, with the bench or run that answers it and its result. A
result names the run that made it; "not run" means no run exists yet.

| finding | what answers it | result |
|---|---|---|
| R1: sequencer clock power; CLK running in PD | `benches/powerdown.sp` (cells as transistors, CLK running, PD high), and `benches/setpoint.sp` (cells on the measured VDD at code 2.0 V, the supply-current row's point; `i_seq_ua`) | `signoff sim signoff/tonpump.toml powerdown --corner fast` (commit 92e0fd8's deck): idd_pd = 0.480 uA (limit 1), of which the sequencer's cells 0.404 uA, above the plan's 0.1 uA share for them (design notes). setpoint at typ, code 2.0 V, with the cells (`signoff sim signoff/dev_lead.toml e1 --corner typ --at code=5`, the deck of commit 92e0fd8 run to 80 us, before the dac's replica string): idd = 9.58 uA, of which the cells 0.012 uA after READY; in the clean-clone `.ci/run` of commit f53a1af: idd = 9.57 uA at typ, code 2.0 V, the cells 0.014 uA of it after READY; idd_pd = 0.480 uA at fast, the cells 0.404 uA; by block (`signoff sim signoff/tonpump.toml powerdown --corner fast` after d738b1f): clkdrv 0.038, clkgen 0.013, comparator 0.010, dac 0.006, pump 0.005, park 0.004 uA against the plan's 0.2 + 0.1 + 0.05 + 0.05 uA |
| R2: loop sign at the block boundaries | clkgen bench `benches/clkgen.sp` (ABOVE = 1 for 10 cycles: `n_edges_above`; ABOVE = 0 for 10 cycles: `n_cycles_above0`, P1 alone in the CLK-low half and P2 alone in the next CLK-high half); setpoint prints `vmax_wake` and `vout_at_ready` | `signoff sim signoff/dev_pdentry.toml clkgen --corner typ`: n_edges_above = 0 (P1, P2 peak 64 uV), n_cycles_above0 = 10 of 10, pattern_errors = 0; P1 rises 1.31 ns after CLK falls, P2 1.48 ns after CLK rises; dead time 0.74 / 0.83 ns at clkgen's outputs. `signoff sim signoff/dev_pdentry.toml clkgen --corner slow` and `--corner fast`: n_edges_above = 0 and n_cycles_above0 = 10 of 10 at both, pattern_errors = 0; dead time 1.08 to 1.29 ns (slow), 0.57 to 0.63 ns (fast). setpoint in the clean-clone `.ci/run` of commit f53a1af, vout_at_ready / vmax_wake (V): typ 1.530 / 1.573 (code 1.5 V), 2.011 / 2.058 (2.0 V), 2.202 / 2.251 (2.2 V); slow 1.515 / 1.536, 2.211 / 2.226; fast 1.600 / **1.640**, 2.246 / 2.290. READY only after 98 % of target: met everywhere. Max VOUT below target + 5 % (1.575, 2.100, 2.310 V): met at typ (as the issue asks) and slow, missed at fast, code 1.5 V (+9.3 %: the pump runs about five cycles past the set point during the fast climb; design notes) |
| R3: the pump diodes' vertical PNPs | `ip/tonpump_pumpsub.spice` in every whole-macro deck; `benches/pump.sp` (clocked without a break, VOUT held; peak source-well forward bias, substrate charge over delivered charge) | `signoff sim signoff/dev_pump.toml pump --corner typ` and `--corner fast` (the deck with figures tagged by VOUT in tenths of a volt): substrate charge at 1.1 / 1.5 / 2.0 / 2.2 / 2.4 V: typ 4.72 / 3.83 / 2.04 / 1.31 / 0.77 %, fast 11.1 / 10.4 / 9.42 / 8.88 / 8.19 %; peak forward bias typ 814 to 925 mV, fast 853 to 877 mV. Budget 2 %: missed at fast at every VOUT and at typ up to 2.0 V (the design review's fix of 3 to 10 ns driver edges and wider diodes is not in the first cut; design notes). Largest reverse voltage 1.48 V (<= 1.6). The whole-macro rows already carry the loss, pumpsub being in every deck |
| R4: comparator kickback on the tap | REFF replica in `ip/tonpump_dac.spice` (a second string, both ends on VREF, tapped at tap 7, with the mux's off gates); `benches/mismatch.sp` with mismatch off at codes 0 and 7 (`trip_err_mv`, TAP-referred; `kick_tap_mv`, `kick_reff_mv`, `kick_diff_mv`) | `signoff sim signoff/tonpump.toml mismatch --corner typ,slow,fast --at code=0,7 --samples 0`: trip_err_mv 0.40 / 0.60 (typ, codes 0 / 7), 0.24 / 0.60 (slow), 0.56 / 0.49 (fast), budget 2 mV: met. The kick is 65 to 87 mV on each input, 4 to 7 mV differential. With the first replica (one 0.95 MOhm resistor) it was 4.6 to 6.2 mV (design notes) |
| R5: loaded pump budget at slow | `benches/pump.sp` at slow, VOUT held at 1.1 to 2.4 V | `signoff sim signoff/dev_pump.toml pump --corner slow`: 15.1, 13.0, 10.3, 9.3, 8.2 uA at 1.1, 1.5, 2.0, 2.2, 2.4 V (budget >= 8 uA at 1.5 V and >= 3.2 uA at 2.2 V: met); largest diode reverse voltage 1.45 V (<= 1.6). No-load output: not printed yet |
| R6: efficiency budget | `benches/setpoint.sp` per-block currents (`i_*_ua`, READY to end) and `efficiency` | `signoff sim signoff/tonpump.toml setpoint --corner typ --at code=0,7` (commit f53a1af's decks), code 2.2 V: clkgen 0.18 uA (budget 0.5), comparator 0.82 uA (budget 1.0), clkdrv 7.41 uA and the pump's first diode 1.47 uA (together the pumped charge, ideal (N + 1) x 1.5 uA = 9.0 uA, and the bottom plates), park and dac under 0.001 uA from VDD (the string is fed from VOUT); idd 9.93 uA, efficiency 18.55 % (stretch >= 15 %: met). The sequencer's cells are not in the code 2.2 V run (setpoint deck); after READY they drew 0.012 uA at typ |
| R7: PD rising while regulating | `benches/park.sp` (shifter flips at VDD = 1.08 V, VOUT 1.08 and 2.35 V); `benches/pdentry.sp` (whole macro at code 2.2 V, PD rising mid-PHI1, mid-PHI2 and idle, picked from the run) | `signoff sim signoff/dev_park.toml park --corner slow`: flips both ways (3.3 / 6.3 ns at 2.35 V, 15.1 / 35.1 ns at 1.08 V), t_park 0.51 us. `signoff sim signoff/dev_pdentry.toml pdentry --corner C --at phase=P`, all nine: t_park_us 0.34 to 0.35 (typ), 0.48 (slow), 0.28 to 0.29 (fast); lv_peak_v at most 0.914 V (lv limit 1.6 V) and TAP at most 0.652 V after PD; PHI1 and PHI2 under 0.1 mV 2 us after PD and no pump edge after PD (phi_peak_late <= 0.92 mV); VOUT 2 us after PD 0.8 mV under VDD (the 1 uA load through the park switch). idd_pd is the powerdown deck's (R1) |
