* tonpump_pump: five-stage Dickson pump, diode-connected lv PMOS, 3 pF MIM flying caps
* each diode's n-well on its downstream node (its vertical PNP is in pumpsub); the last stage is on PHI1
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
