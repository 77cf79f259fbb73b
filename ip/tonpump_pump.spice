* tonpump_pump: five-stage Dickson charge pump of diode-connected sg13_lv_pmos and 3 pF cap_cmim flying caps.
* Ideal output (the Dickson output equation, "A novel approach to design Charge Pump", section II.A):
*   VOUT = (N + 1) (VDD - Vd) - N I / (f C),  N = 5, C = 3 pF, f = 10 MHz: R_out = N / (f C) = 167 kOhm.
* Each diode: source on the upstream node, gate and drain on the downstream node, n-well on the downstream node,
* so the well is never below the source by more than the diode's own drop (its vertical PNP is in pumpsub).
* N1, N3, N5 are pumped by PHI1, N2, N4 by PHI2; the last stage is on PHI1, so charge reaches VOUT in the CLK-low
* half (plan, one clock cycle). Each node's lv devices see at most VDD + Vd across any two terminals.
.subckt tonpump_pump PHI1 PHI2 VOUT N1 N2 N3 N4 N5 VDD VSS
* diodes: 12 um wide at 0.15 um long, one finger (design review R9: a 3 um diode took the drivers' mA edges at
* 0.8 to 0.93 V of source-well bias); drawn source 12 um x 0.34 um, the area pumpsub's pnpMPA takes
XD0 N1 N1 VDD N1 sg13_lv_pmos w=12u l=0.15u
XD1 N2 N2 N1 N2 sg13_lv_pmos w=12u l=0.15u
XD2 N3 N3 N2 N3 sg13_lv_pmos w=12u l=0.15u
XD3 N4 N4 N3 N4 sg13_lv_pmos w=12u l=0.15u
XD4 N5 N5 N4 N5 sg13_lv_pmos w=12u l=0.15u
XD5 VOUT VOUT N5 VOUT sg13_lv_pmos w=12u l=0.15u
* flying caps: 3 pF (44.72 um square at 1.5 fF/um2), matched units; top plate (PLUS) on the stage node so the
* stage sees only the small top-plate parasitic, Metal5 bottom plate (MINUS) on the clock line
XC1 N1 PHI1 cap_cmim w=44.72u l=44.72u
XC2 N2 PHI2 cap_cmim w=44.72u l=44.72u
XC3 N3 PHI1 cap_cmim w=44.72u l=44.72u
XC4 N4 PHI2 cap_cmim w=44.72u l=44.72u
XC5 N5 PHI1 cap_cmim w=44.72u l=44.72u
.ends tonpump_pump
