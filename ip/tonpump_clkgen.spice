* tonpump_clkgen: gated clock, pump enable and non-overlapping pump phases, lv static CMOS.
* The first gate gates CLK by RUN: GB0 = NAND(CLK, RUN); CKC = not GB0 = the gated CLK (the comparator's clock).
* With RUN low nothing behind that gate toggles.
* The enable is split ICG-style into two static latches, both cleared while RUN is low (RUN enters each latch's
* NAND, one gate from RUN, while CKC is two gates from RUN):
*   L1, transparent while CKC is high, closes at the falling edge: L1 = RUN and not ABOVE (L1N its complement)
*   L2, transparent while CKC is low, closes at the rising edge:   L2 = L1, held through the next high half
* Phases, a cross-coupled NOR pair, each NOR buffered by two inverters, fed back from the buffered outputs:
*   P1 = NOR(L1N, CKC, P2): the CLK-low half after L1 was taken as 1
*   P2 = NOR(L2N, GB0, P1): the next CLK-high half
* Glitch-free by order: a phase ends on the clock itself (CKC rising forces P1 low, GB0 rising forces P2 low),
* and the latch feeding it changes only later: L2 opens on the same GB0 edge that forces P2 low and needs three
* gates to reach it; L1's data (ABOVE) changes only after the comparator has evaluated on CKC high, by which time
* CKC holds P1 low. At the closing edges the latch data are steady (ABOVE is settled 10 ns after the rising edge).
* Non-overlap: a NOR's output rises only after the other phase has fallen at its output. The enable pmos of each
* NOR (gate L1N or L2N, static while the pump runs) is long and next to the output: it starves the rising edge to a
* few ns of dead time and, its gate being static, costs no gate charge a cycle. Falling edges stay fast.
* Power (enabled every cycle): GB0, CKC, the NOR outputs and their buffers switch; latch nodes hold.
.subckt tonpump_clkgen CLK RUN ABOVE CKC P1 P2 VDD VSS

* ---- gated clock: GB0 = NAND(CLK, RUN). RUN next to the output: with RUN low, CLK only toggles G_X, which sits
* ---- at VSS (no charge from VDD). Minimum devices: GB0 carries ~2 fF
XG1 GB0 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XG2 GB0 RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XG3 GB0 RUN G_X VSS sg13_lv_nmos w=0.3u l=0.13u
XG4 G_X CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* CKC drives ~20 fF of comparator clock: a 0.3/0.15 inverter gives ~1 ns edges
XG5 CKC GB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XG6 CKC GB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ---- L1: transparent while CKC high. Clocked inverter A = not ABOVE; data devices on the rails, clock devices
* ---- on A, so that a clock edge moves no charge while the data are steady. Minimum: A carries ~1 fF
XL1 L1_P ABOVE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XL2 A GB0 L1_P VDD sg13_lv_pmos w=0.3u l=0.13u
XL3 A CKC L1_N VSS sg13_lv_nmos w=0.15u l=0.13u
XL4 L1_N ABOVE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* L1N = NAND(A, RUN): the clear; RUN low holds L1N high (L1 = 0)
XL5 L1N A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XL6 L1N RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XL7 L1N A L1_X VSS sg13_lv_nmos w=0.15u l=0.13u
XL8 L1_X RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper: weak inverter A = not L1N; 1.5 um long so that the clocked inverter overpowers it (0.5 um did not)
XL9 A L1N VDD VDD sg13_lv_pmos w=0.15u l=1.5u
XL10 A L1N VSS VSS sg13_lv_nmos w=0.15u l=1.5u

* ---- L2: transparent while CKC low. Clocked inverter B = not L1N = L1
XM1 L2_P L1N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM2 B CKC L2_P VDD sg13_lv_pmos w=0.3u l=0.13u
XM3 B GB0 L2_N VSS sg13_lv_nmos w=0.15u l=0.13u
XM4 L2_N L1N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* L2N = NAND(B, RUN): the clear
XM5 L2N B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM6 L2N RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM7 L2N B L2_X VSS sg13_lv_nmos w=0.15u l=0.13u
XM8 L2_X RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper: weak inverter B = not L2N, as L1's
XM9 B L2N VDD VDD sg13_lv_pmos w=0.15u l=1.5u
XM10 B L2N VSS VSS sg13_lv_nmos w=0.15u l=1.5u

* ---- P1 = NOR3(P2, CKC, L1N). Pull-up: two minimum pmos, then the long enable pmos at the output (sets the
* ---- dead time); pull-downs minimum (they end the phase fast)
XN1 N1_A P2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN2 N1_B CKC N1_A VDD sg13_lv_pmos w=0.15u l=0.13u
XN3 N1 L1N N1_B VDD sg13_lv_pmos w=0.15u l=2u
XN4 N1 CKC VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN5 N1 L1N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XN6 N1 P2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* first buffer, threshold skewed low (weak pmos, 2x nmos): it switches early on N1's slow rise, and its weak pmos
* bounds the crowbar current meanwhile
XN7 N1B N1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN8 N1B N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output inverter: drives a few fF of driver input and the other NOR
XN9 P1 N1B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN10 P1 N1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ---- P2 = NOR3(P1, GB0, L2N), as P1
XP1 N2_A P1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XP2 N2_B GB0 N2_A VDD sg13_lv_pmos w=0.15u l=0.13u
XP3 N2 L2N N2_B VDD sg13_lv_pmos w=0.15u l=2u
XP4 N2 GB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP5 N2 L2N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP6 N2 P1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP7 N2B N2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XP8 N2B N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP9 P2 N2B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XP10 P2 N2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends tonpump_clkgen
