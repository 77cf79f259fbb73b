# tonpump: design notes

Each design failure met on the way: what failed, its cause, its fix. Figures name the run that made them.

- Whole macro, wakeup deck at typ (`signoff sim signoff/dev_lead.toml wakeup --corner typ`, first cut of every
  block): the loop regulates (READY at 9.35 us, VOUT 2.01 to 2.05 V at code 5 between 12 and 23 us), but the
  transient stops with "Timestep too small" at a CLK falling edge (23.4 us; 20.5 us with reltol 1e-3). Cause,
  found by variants of the deck at typ (`signoff sim signoff/dev_lead.toml vN --corner typ`): the kit's pnpMPA in
  pumpsub. Without pumpsub the run ends (t_wake 9.20 us); with reltol 1e-3 ngspice names a pnpMPA instance
  (xq3); trap integration, maxord 2, a 2 ns step limit, rshunt and 1 ns d_cosim bridge delays each still stopped
  between 12 and 40 us, as did gmin 1e-10, itl4 100 and a 100 ohm emitter resistor. Fix: abstol 100 pA and vntol
  10 uV in every whole-macro deck (variant w3: t_wake 9.60 us at typ); the currents judged are 1000 times larger.
- Comparator offset: 4.35 mV sigma at typ (30 samples, `dev_dac` comp bench) against the 4 mV block budget; the
  input pair and the regenerative nmos dominate (2.70 and 2.22 mV). Fix proposed (longer devices, 2.81 mV), not
  yet adopted.
- Clock generator: 0.36 ns of dead time between P1 and P2 at typ (lv version); hv devices in the NOR enable gave
  ~4 ns in a scratch copy, not yet in the block.
- Pump bench: `iout` printed negative (ngspice's i(V) is positive into the held source); figure names built from
  a value with a dot were cut by signoff at the dot. Fix: sign corrected; fixed tags still to do.
- Sequencer cells: 0.466 uA of pure leakage at fast (ff, 85 C, 1.32 V) with the clock gated, far above the
  design review's 0.1 uA share for them; the rest of the macro must stay under ~0.5 uA in power-down.
