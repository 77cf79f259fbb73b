* tonpump_clkdrv: the pump's clock drivers, split-gate last stages with slewed turn-on
* PHI1: caps 1, 3, 5; PHI2: caps 2, 4; even chains: PHI1 follows P1, PHI2 follows P2
* Each last stage's NMOS and PMOS have their own pre-driver, fast to turn off and slow to turn on (design review
* R9): the slow turn-on bounds the diodes' peak current, the wide NMOS holds the low phase against the other
* phase's transfer.
* drawn, extracted, benches/clkdrv.sp (ns, 10-90 %, typ / slow / fast)
*   PHI1 into 9 pF: rise 10.4 / 13.8 / 8.6, fall 2.5 / 3.2 / 2.3
*   PHI2 into 6 pF: rise 10.1 / 13.5 / 8.3, fall 2.3 / 2.9 / 2.1
*   PHI1 plates only: rise 0.56 / 0.68 / 0.54, fall 0.53 / 0.70 / 0.46
*   PHI2 plates only: rise 0.50 / 0.61 / 0.48, fall 0.40 / 0.52 / 0.35
*   dead time kept from 2.2 ns: 2.61 / 2.33 / 2.78
.subckt tonpump_clkdrv P1 P2 PHI1 PHI2 VDD VSS
* ---- PHI1 chain ----
XA1N A1 P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XA1P A1 P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XA2N A2 A1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XA2P A2 A1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* NMOS gate AN: fast off, weak on
XA3NN AN A2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XA3NP AN A2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
* PMOS gate AP: fast off, weak and long on (3 um: the PMOS turns on after the other NMOS is on)
XA3PN AP A2 VSS VSS sg13_lv_nmos w=0.3u l=3u
XA3PP AP A2 VDD VDD sg13_lv_pmos w=3u l=0.13u
* last stage: NMOS 16 um (4 um let the low phase rise to 40 % of VDD), PMOS 10 um
XA4N PHI1 AN VSS VSS sg13_lv_nmos w=16u l=0.2u
XA4P PHI1 AP VDD VDD sg13_lv_pmos w=10u l=0.2u
* ---- PHI2 chain: same input stages, last stage 2/3 for 6 pF ----
XB1N B1 P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB1P B1 P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XB2N B2 B1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB2P B2 B1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XB3NN BN B2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XB3NP BN B2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XB3PN BP B2 VSS VSS sg13_lv_nmos w=0.3u l=3u
XB3PP BP B2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XB4N PHI2 BN VSS VSS sg13_lv_nmos w=10.8u l=0.2u
XB4P PHI2 BP VDD VDD sg13_lv_pmos w=6.7u l=0.2u
.ends tonpump_clkdrv
