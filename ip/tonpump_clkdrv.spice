* tonpump_clkdrv: the pump's clock drivers. Two matched tapered chains of four inverters (even, so PHI1
* follows P1 and PHI2 follows P2). PHI1 drives flying caps 1, 3, 5 (9 pF + 60 fF of bottom plate), PHI2 caps
* 2, 4 (6 pF + 40 fF). The last stage is sized, not made stronger, so that the edges stay 3 to 10 ns (10-90 %)
* over the corners: slow edges keep each diode's source-well forward bias low (R3) and the supply current peak
* small. P1 and P2 come from clkgen already non-overlapping; the chains' delays are matched so that the dead
* time survives to PHI1 and PHI2.
.subckt tonpump_clkdrv P1 P2 PHI1 PHI2 VDD VSS
* ---- PHI1 chain: fanout ~3 a stage up to the last ----
XA1N A1 P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XA1P A1 P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XA2N A2 A1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XA2P A2 A1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XA3N A3 A2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XA3P A3 A2 VDD VDD sg13_lv_pmos w=4u l=0.13u
* last stage: ~1.7 mA average over an edge moves 9 pF by 0.8 VDD in ~5 ns at typ; 0.2 um long to cut the
* off-leakage at fast and to soften the fast corner's edge
XA4N PHI1 A3 VSS VSS sg13_lv_nmos w=4u l=0.2u
XA4P PHI1 A3 VDD VDD sg13_lv_pmos w=10u l=0.2u
* ---- PHI2 chain: the same input stages (matched delay), last stage 2/3 for 6 pF ----
XB1N B1 P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB1P B1 P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XB2N B2 B1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB2P B2 B1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XB3N B3 B2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XB3P B3 B2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XB4N PHI2 B3 VSS VSS sg13_lv_nmos w=2.7u l=0.2u
XB4P PHI2 B3 VDD VDD sg13_lv_pmos w=6.7u l=0.2u
.ends tonpump_clkdrv
