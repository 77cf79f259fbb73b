* tonpump_clkgen: gated clock, pump enable latches, non-overlapping phases (two banks), delayed comparator clock
.subckt tonpump_clkgen CLK RUN ABOVE BANK CKC P1 P2 P1B P2B VDD VSS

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

* ---- second bank: P1B, P2B = P1, P2 of an enabled cycle while BANK is high ----
* BANK is taken beside EN, on the same GK edges, by a copy of the L1/L2 pair whose data is EN and BANK; its
* NORs are copies of P1's and P2's, so every edge of P1B and P2B is framed by GK and GB0 exactly as P1's and
* P2's are, and a BANK change starts or ends bank B at a whole cycle
XK1 BANKN BANK VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XK2 BANKN BANK VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* L1B, open while GK high: AB = not ABOVE and BANK (a clocked NOR2 in place of L1's clocked inverter)
XLB1 LB_P1 ABOVE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XLB2 LB_P2 BANKN LB_P1 VDD sg13_lv_pmos w=0.3u l=0.13u
XLB3 AB GB0 LB_P2 VDD sg13_lv_pmos w=0.3u l=0.13u
XLB4 AB GK LB_N VSS sg13_lv_nmos w=0.15u l=0.13u
XLB5 LB_N ABOVE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XLB6 LB_N BANKN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* L1BN = NAND(AB, RUN): RUN low clears
XLB7 L1BN AB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLB8 L1BN RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLB9 L1BN AB LB_X VSS sg13_lv_nmos w=0.15u l=0.13u
XLB10 LB_X RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper, as L1's
XLB11 AB L1BN VDD VDD sg13_lv_pmos w=0.15u l=1.5u
XLB12 AB L1BN VSS VSS sg13_lv_nmos w=0.15u l=1.5u

* L2B, open while GK low: L2B = L1B
XMB1 MB_P L1BN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMB2 BB GK MB_P VDD sg13_lv_pmos w=0.3u l=0.13u
XMB3 BB GB0 MB_N VSS sg13_lv_nmos w=0.15u l=0.13u
XMB4 MB_N L1BN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB5 L2BN BB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMB6 L2BN RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMB7 L2BN BB MB_X VSS sg13_lv_nmos w=0.15u l=0.13u
XMB8 MB_X RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB9 BB L2BN VDD VDD sg13_lv_pmos w=0.15u l=1.5u
XMB10 BB L2BN VSS VSS sg13_lv_nmos w=0.15u l=1.5u

* P1B = NOR3(P2B, GK, L1BN), as P1
XNB1 NB1_A P2B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNB2 NB1_B GK NB1_A VDD sg13_lv_pmos w=0.15u l=0.13u
XNB3 NB1_C L1BN NB1_B VDD sg13_lv_pmos w=0.15u l=0.13u
XRNB1 NB1_C NB1 VSS rhigh w=0.5u l=150u
XNB4 NB1 GK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNB5 NB1 L1BN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNB6 NB1 P2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNB7 NB1B NB1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNB8 NB1B NB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB9 P1B NB1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB10 P1B NB1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* P2B = NOR3(P1B, GB0, L2BN), as P2
XPB1 NB2_A P1B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPB2 NB2_B GB0 NB2_A VDD sg13_lv_pmos w=0.15u l=0.13u
XPB3 NB2_C L2BN NB2_B VDD sg13_lv_pmos w=0.15u l=0.13u
XRNB2 NB2_C NB2 VSS rhigh w=0.5u l=150u
XPB4 NB2 GB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPB5 NB2 L2BN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPB6 NB2 P1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPB7 NB2B NB2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPB8 NB2B NB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPB9 P2B NB2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPB10 P2B NB2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tonpump_clkgen
