# tonpump: the project's review table

Each finding of the design review of the plan, with the bench or run that answers it and its result. A
result names the run that made it; "not run" means no run exists yet.

| finding | what answers it | result |
|---|---|---|
| R1: sequencer clock power; CLK running in PD | `benches/powerdown.sp` (cells as transistors, CLK running, PD high), and `benches/setpoint.sp` (cells on the measured VDD, `i_seq_ua`) | `signoff sim signoff/dev_lead.toml powerdown --corner fast`: idd_pd = 0.480 uA (limit 1), of which the sequencer's cells 0.403 uA, above the plan's 0.1 uA share for them (design notes). setpoint at typ: see the README's table |
| R2: loop sign at the block boundaries | clkgen bench `benches/clkgen.sp` (ABOVE = 1 for 10 cycles: `n_edges_above`); setpoint prints `vmax_wake` and `vout_at_ready` | clkgen bench at typ, run on a version two minutes older than the committed file: n_edges_above = 0, P1/P2 overlap 4.5 mV. Slow and fast: not run. setpoint: see the README's table |
| R3: the pump diodes' vertical PNPs | `ip/tonpump_pumpsub.spice` in every whole-macro deck; `benches/pump.sp` (peak forward bias, substrate charge over delivered charge) | `signoff sim signoff/dev_pump.toml pump --corner slow` (pumpsub area before its correction to the model's as formula): substrate charge 0.24 % at 1.5 V, 0.01 % at 2.2 V; peak forward bias 838 mV at 1.5 V. The budget's corners (fast at 1.5 V, typ at 2.0 V): not run |
| R4: comparator kickback on the tap | REFF replica in `ip/tonpump_dac.spice`; the mismatch deck with mismatch off at codes 0 and 7 | the mismatch deck is not built (pending) |
| R5: loaded pump budget at slow | `benches/pump.sp` at slow, VOUT held at 1.1 to 2.4 V | `signoff sim signoff/dev_pump.toml pump --corner slow`: 15.1, 13.0, 10.3, 9.3, 8.2 uA at 1.1, 1.5, 2.0, 2.2, 2.4 V (budget >= 8 uA at 1.5 V and >= 3.2 uA at 2.2 V: met); largest diode reverse voltage 1.45 V (<= 1.6). No-load output: not printed yet |
| R6: efficiency budget | `benches/setpoint.sp` per-block currents (`i_*_ua`, READY to end) and `efficiency` | see the README's table; code 7 at typ comes from CI's run |
| R7: PD rising while regulating | `benches/park.sp` (shifter flips at VDD = 1.08 V, VOUT 1.08 and 2.35 V); the pdentry deck | `signoff sim signoff/dev_park.toml park --corner slow`: flips both ways (3.3 / 6.3 ns at 2.35 V, 15.1 / 35.1 ns at 1.08 V), t_park 0.51 us. Fast: not run. The pdentry deck is not built (pending) |
