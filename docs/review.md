# tonpump: the project's review table

Each finding of the design review of the plan, with the bench or run that answers it and its result. A
result names the run that made it; "not run" means no run exists yet.

| finding | what answers it | result |
|---|---|---|
| R1: sequencer clock power; CLK running in PD | `benches/powerdown.sp` (cells as transistors, CLK running, PD high), and `benches/setpoint.sp` (cells on the measured VDD, `i_seq_ua`) | `signoff sim signoff/dev_lead.toml powerdown --corner fast`: idd_pd = 0.480 uA (limit 1), of which the sequencer's cells 0.403 uA, above the plan's 0.1 uA share for them (design notes). setpoint at typ: see the README's table |
| R2: loop sign at the block boundaries | clkgen bench `benches/clkgen.sp` (ABOVE = 1 for 10 cycles: `n_edges_above`; ABOVE = 0 for 10 cycles: `n_cycles_above0`, P1 alone in the CLK-low half and P2 alone in the next CLK-high half); setpoint prints `vmax_wake` and `vout_at_ready` | `signoff sim signoff/dev_pdentry.toml clkgen --corner typ`: n_edges_above = 0 (P1, P2 peak 64 uV), n_cycles_above0 = 10 of 10, pattern_errors = 0; P1 rises 1.31 ns after CLK falls, P2 1.48 ns after CLK rises; dead time 0.74 / 0.83 ns at clkgen's outputs. Slow and fast: not run. setpoint: see the README's table |
| R3: the pump diodes' vertical PNPs | `ip/tonpump_pumpsub.spice` in every whole-macro deck; `benches/pump.sp` (peak forward bias, substrate charge over delivered charge) | `signoff sim signoff/dev_pump.toml pump --corner slow` (pumpsub area before its correction to the model's as formula): substrate charge 0.24 % at 1.5 V, 0.01 % at 2.2 V; peak forward bias 838 mV at 1.5 V. The budget's corners (fast at 1.5 V, typ at 2.0 V): not run |
| R4: comparator kickback on the tap | REFF replica in `ip/tonpump_dac.spice` (a second string, both ends on VREF, tapped at tap 7, with the mux's off gates); `benches/mismatch.sp` with mismatch off at codes 0 and 7 (`trip_err_mv`, TAP-referred; `kick_tap_mv`, `kick_reff_mv`, `kick_diff_mv`) | `signoff sim signoff/tonpump.toml mismatch --corner typ,slow,fast --at code=0,7 --samples 0`: trip_err_mv 0.40 / 0.60 (typ, codes 0 / 7), 0.24 / 0.60 (slow), 0.56 / 0.49 (fast), budget 2 mV: met. The kick is 65 to 87 mV on each input, 4 to 7 mV differential. With the first replica (one 0.95 MOhm resistor) it was 4.6 to 6.2 mV (design notes) |
| R5: loaded pump budget at slow | `benches/pump.sp` at slow, VOUT held at 1.1 to 2.4 V | `signoff sim signoff/dev_pump.toml pump --corner slow`: 15.1, 13.0, 10.3, 9.3, 8.2 uA at 1.1, 1.5, 2.0, 2.2, 2.4 V (budget >= 8 uA at 1.5 V and >= 3.2 uA at 2.2 V: met); largest diode reverse voltage 1.45 V (<= 1.6). No-load output: not printed yet |
| R6: efficiency budget | `benches/setpoint.sp` per-block currents (`i_*_ua`, READY to end) and `efficiency` | see the README's table; code 7 at typ comes from CI's run |
| R7: PD rising while regulating | `benches/park.sp` (shifter flips at VDD = 1.08 V, VOUT 1.08 and 2.35 V); `benches/pdentry.sp` (whole macro at code 2.2 V, PD rising mid-PHI1, mid-PHI2 and idle, picked from the run) | `signoff sim signoff/dev_park.toml park --corner slow`: flips both ways (3.3 / 6.3 ns at 2.35 V, 15.1 / 35.1 ns at 1.08 V), t_park 0.51 us. `signoff sim signoff/dev_pdentry.toml pdentry --corner C --at phase=P`, all nine: t_park_us 0.34 to 0.35 (typ), 0.48 (slow), 0.28 to 0.29 (fast); lv_peak_v at most 0.914 V (lv limit 1.6 V) and TAP at most 0.652 V after PD; PHI1 and PHI2 under 0.1 mV 2 us after PD and no pump edge after PD (phi_peak_late <= 0.92 mV); VOUT 2 us after PD 0.8 mV under VDD (the 1 uA load through the park switch). idd_pd is the powerdown deck's (R1) |
