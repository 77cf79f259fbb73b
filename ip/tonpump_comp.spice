* tonpump_comp: clocked StrongARM latch comparator with a NAND SR latch.
* CK high evaluates: the sg13_lv_nmos input pair (INP = TAP, INN = REFF, both near 0.6 V) discharges its drains SP, SN
* from VDD, the cross-coupled nmos/pmos pair regenerates, and ON (INP side) or OP falls to 0. CK low precharges
* SP, SN, ON and OP to VDD. Through two inverters a side, a NAND SR latch holds the decision through the
* precharge: ON low sets it.
* ABOVE = 1 when INP > INN. No static current: it draws only the switched charge of its nodes.
.subckt tonpump_comp INP INN CK ABOVE VDD VSS
* tail switch: wide enough that the pair keeps its 0.6 V gate drive at VDD = 1.08 V (ss, 0 C)
XMT TL CK VSS VSS sg13_lv_nmos w=1u l=0.13u
* input pair, separate instances: W L = 4 um2 gives 3.9/2 = 1.95 mV a device, 2.8 mV for the pair
XM1 SP INP TL VSS sg13_lv_nmos w=4u l=1u
XM2 SN INN TL VSS sg13_lv_nmos w=4u l=1u
* regenerative nmos pair: 0.5 um long for matching (5.5 mV a device, divided by the pair's integration gain)
XM3 ON OP SP VSS sg13_lv_nmos w=1u l=0.5u
XM4 OP ON SN VSS sg13_lv_nmos w=1u l=0.5u
* regenerative pmos pair: 0.5 um long for matching (3.1 mV a device), sized to pull the winner to VDD at slow
XM5 ON OP VDD VDD sg13_lv_pmos w=1u l=0.5u
XM6 OP ON VDD VDD sg13_lv_pmos w=1u l=0.5u
* precharge switches: near-minimum, they only need to restore ~5 fF in the 50 ns reset half
XS1 ON CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XS2 OP CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XS3 SP CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XS4 SN CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* buffers, two inverters a side: a NAND input's gate capacitance depends on the latch state, and loading ON and OP
* with it directly gave +-4.4 mV of hysteresis; an inverter's input sees only its own side's swing.
* The first inverter's threshold is skewed low (strong nmos, weak long pmos), so that ON and OP falling together
* (common-mode, near metastability) never set both latch inputs at once, which made 0.15 ns glitches on ABOVE
XBA1 ONB ON VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XBA2 ONB ON VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* second inverter: minimum, it drives one NAND input
XBA3 SB ONB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBA4 SB ONB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBB1 OPB OP VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XBB2 OPB OP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XBB3 RB OPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XBB4 RB OPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NAND SR latch, minimum devices: LQ = NAND(SB, LQB), LQB = NAND(RB, LQ); SB (from ON) low sets LQ
XNA1 LQ SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA2 LQ LQB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA3 LQ SB LNA VSS sg13_lv_nmos w=0.3u l=0.13u
XNA4 LNA LQB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNB1 LQB RB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB2 LQB LQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB3 LQB RB LNB VSS sg13_lv_nmos w=0.3u l=0.13u
XNB4 LNB LQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output inverter from LQB (ABOVE = LQ), and a dummy on LQ, so that the load on ABOVE never unbalances the latch
XIO1 ABOVE LQB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIO2 ABOVE LQB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XID1 LQD LQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XID2 LQD LQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
