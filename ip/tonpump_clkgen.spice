* tonpump_clkgen: gated clock, pump enable latches, non-overlapping phases, delayed comparator clock
.subckt tonpump_clkgen CLK RUN ABOVE CKC P1 P2 VDD VSS

* ---- gated clock GK, GB0 = NAND(CLK, RUN) ----
* RUN next to the output: with RUN low, CLK only toggles G_X, which sits at VSS
XG1 GB0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XG2 GB0 RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XG3 GB0 RUN G_X VSS sg13_lv_nmos w=0.3u l=0.13u
XG4 G_X CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG5 GK GB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XG6 GK GB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ---- comparator clock CKC: GK delayed ~20 ns on its rising edge ----
* The comparator must decide after the drivers' edges at the CLK edge (R8), and before L1 closes at CLK falling.
* An rhigh RC (its own distributed capacitance is the C) moves less over the corners than a starved chain. The RC
* drives only the gate of a footed dynamic stage and is reset while GK is low, so its slow edge draws no crowbar current; CKC falls with GK.
XRD GK DLY VSS rhigh w=0.5u l=494u
* DLY reset while GK is low, so that every rising edge starts from 0 V
XDR DLY GB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* X precharged while GK is low, discharged once DLY passes the nmos threshold
XD1 X GK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XD2 X DLY XF VSS sg13_lv_nmos w=0.3u l=0.13u
XD3 XF GK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* drives ~20 fF of comparator clock
XD4 CKC X VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XD5 CKC X VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- L1, open while GK high: L1 = RUN and not ABOVE ----
* clock devices next to A, so that an edge moves no charge while the data are steady
XL1 L1_P ABOVE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XL2 A GB0 L1_P VDD sg13_lv_pmos w=0.3u l=0.13u
XL3 A GK L1_N VSS sg13_lv_nmos w=0.15u l=0.13u
XL4 L1_N ABOVE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* L1N = NAND(A, RUN): RUN low clears
XL5 L1N A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XL6 L1N RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XL7 L1N A L1_X VSS sg13_lv_nmos w=0.15u l=0.13u
XL8 L1_X RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper, 1.5 um long: the clocked inverter must overpower it (0.5 um did not)
XL9 A L1N VDD VDD sg13_lv_pmos w=0.15u l=1.5u
XL10 A L1N VSS VSS sg13_lv_nmos w=0.15u l=1.5u

* ---- L2, open while GK low: L2 = L1 ----
XM1 L2_P L1N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM2 B GK L2_P VDD sg13_lv_pmos w=0.3u l=0.13u
XM3 B GB0 L2_N VSS sg13_lv_nmos w=0.15u l=0.13u
XM4 L2_N L1N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* L2N = NAND(B, RUN): RUN low clears
XM5 L2N B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM6 L2N RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM7 L2N B L2_X VSS sg13_lv_nmos w=0.15u l=0.13u
XM8 L2_X RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper
XM9 B L2N VDD VDD sg13_lv_pmos w=0.15u l=1.5u
XM10 B L2N VSS VSS sg13_lv_nmos w=0.15u l=1.5u

* ---- P1 = NOR3(P2, GK, L1N) ----
* An rhigh of ~480 kOhm in the pull-up starves the rising edge: 3.4 to 3.8 ns of dead time, which covers the
* drivers' slewed turn-off; the falling edge stays fast. A long pmos did the same, but its channel charge pulled
* N1 below VSS and N1_B above VDD every cycle, and its transit time is beyond what a quasi-static model covers
XN1 N1_A P2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN2 N1_B GK N1_A VDD sg13_lv_pmos w=0.15u l=0.13u
XN3 N1_C L1N N1_B VDD sg13_lv_pmos w=0.15u l=0.13u
XRN1 N1_C N1 VSS rhigh w=0.5u l=150u
XN4 N1 GK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN5 N1 L1N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN6 N1 P2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* first buffer skewed low: switches early on N1's slow rise, weak pmos bounds the crowbar
XN7 N1B N1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN8 N1B N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output inverter
XN9 P1 N1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN10 P1 N1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ---- P2 = NOR3(P1, GB0, L2N) ----
XP1 N2_A P1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XP2 N2_B GB0 N2_A VDD sg13_lv_pmos w=0.15u l=0.13u
XP3 N2_C L2N N2_B VDD sg13_lv_pmos w=0.15u l=0.13u
XRN2 N2_C N2 VSS rhigh w=0.5u l=150u
XP4 N2 GB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP5 N2 L2N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP6 N2 P1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP7 N2B N2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XP8 N2B N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP9 P2 N2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP10 P2 N2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tonpump_clkgen
