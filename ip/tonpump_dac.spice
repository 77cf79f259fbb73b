* tonpump_dac: feedback divider, 4.4 MOhm rhigh string, eight taps, one-hot mux, REFF replica
* Tap k at 0.6 / (1.5 + 0.1 k) of STRTOP. REFF is VREF through a replica of the tap's source (R4): a second string
* with both ends on VREF, tapped at tap 7 through one on-state gate and seven off gates, the same caps, so that the
* comparator's kick is common-mode. STRTOP is 0 V in power-down; running, the highest tap is <= 0.94 V (lv).
* Segments are single instances (own mismatch). rhigh at w = 0.5 um is 0.42 um in the simulation (subcircuit
* w - 0.04 um, model 0.04 um more): 3238 ohm/um; lengths R / 3238 less the model's two 160 ohm ends.
* benches/dac.sp: 4.400 MOhm at typ (3.511 slow, 4.805 fast), tap ratios within 0.031 %.
.subckt tonpump_dac STRTOP VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TAP REFF VDD VSS
.param rpu={1360/0.42e-6} rend=320
* bottom segment, VSS to tap 7 (fraction 0.2727): 1.2 MOhm
XRB T7 VSS VSS rhigh w=0.5u l={(1.2e6-rend)/rpu}
* between taps: 57 to 110 kOhm, one step of 0.1 V at the output each
XR76 T6 T7 VSS rhigh w=0.5u l={(57143-rend)/rpu}
XR65 T5 T6 VSS rhigh w=0.5u l={(62857-rend)/rpu}
XR54 T4 T5 VSS rhigh w=0.5u l={(69474-rend)/rpu}
XR43 T3 T4 VSS rhigh w=0.5u l={(77193-rend)/rpu}
XR32 T2 T3 VSS rhigh w=0.5u l={(86275-rend)/rpu}
XR21 T1 T2 VSS rhigh w=0.5u l={(97059-rend)/rpu}
XR10 T0 T1 VSS rhigh w=0.5u l={(110000-rend)/rpu}
* top, tap 0 to STRTOP (fraction 0.6): 2.64 MOhm in two equal halves
XRTA TM T0 VSS rhigh w=0.5u l={(1.32e6-rend)/rpu}
XRTB STRTOP TM VSS rhigh w=0.5u l={(1.32e6-rend)/rpu}

* ---- one-hot mux: a transmission gate a tap. 1 um long: an off gate's leakage (7 of them, up to 0.3 V across,
* fast 85 C) times the tap's 1 MOhm must stay well under 1 mV; the on-resistance (~20 kOhm) is in series with
* the comparator's gate only, and its replica is on REFF. Each SEL's inverter (minimum devices) drives one
* gate pair of ~1 fF, so its complement settles in well under a ns
XI0P SB0 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI0N SB0 SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG0N T0 SEL0 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG0P T0 SB0 TAP VDD sg13_lv_pmos w=0.5u l=1u
XI1P SB1 SEL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI1N SB1 SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG1N T1 SEL1 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG1P T1 SB1 TAP VDD sg13_lv_pmos w=0.5u l=1u
XI2P SB2 SEL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI2N SB2 SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG2N T2 SEL2 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG2P T2 SB2 TAP VDD sg13_lv_pmos w=0.5u l=1u
XI3P SB3 SEL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI3N SB3 SEL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG3N T3 SEL3 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG3P T3 SB3 TAP VDD sg13_lv_pmos w=0.5u l=1u
XI4P SB4 SEL4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI4N SB4 SEL4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG4N T4 SEL4 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG4P T4 SB4 TAP VDD sg13_lv_pmos w=0.5u l=1u
XI5P SB5 SEL5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI5N SB5 SEL5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG5N T5 SEL5 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG5P T5 SB5 TAP VDD sg13_lv_pmos w=0.5u l=1u
XI6P SB6 SEL6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI6N SB6 SEL6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG6N T6 SEL6 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG6P T6 SB6 TAP VDD sg13_lv_pmos w=0.5u l=1u
XI7P SB7 SEL7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI7N SB7 SEL7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG7N T7 SEL7 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG7P T7 SB7 TAP VDD sg13_lv_pmos w=0.5u l=1u

* ---- REFF: VREF through the tap's replica source ----
* The string again, both ends on VREF (no DC current: every node sits at VREF), tapped at tap 7's place: its
* Thevenin source (0.87 MOhm) and its distributed capacitance match TAP's, and stay in the same rhigh sheet.
* Each segment is its own instance, as the main string's
XQB RR VREF VSS rhigh w=0.5u l={(1.2e6-rend)/rpu}
XQ76 Q6 RR VSS rhigh w=0.5u l={(57143-rend)/rpu}
XQ65 Q5 Q6 VSS rhigh w=0.5u l={(62857-rend)/rpu}
XQ54 Q4 Q5 VSS rhigh w=0.5u l={(69474-rend)/rpu}
XQ43 Q3 Q4 VSS rhigh w=0.5u l={(77193-rend)/rpu}
XQ32 Q2 Q3 VSS rhigh w=0.5u l={(86275-rend)/rpu}
XQ21 Q1 Q2 VSS rhigh w=0.5u l={(97059-rend)/rpu}
XQ10 Q0 Q1 VSS rhigh w=0.5u l={(110000-rend)/rpu}
XQTA QM Q0 VSS rhigh w=0.5u l={(1.32e6-rend)/rpu}
XQTB VREF QM VSS rhigh w=0.5u l={(1.32e6-rend)/rpu}
* one transmission gate of the mux's size, held on: the selected gate's replica
XGRN RR VDD REFF VSS sg13_lv_nmos w=0.5u l=1u
XGRP RR VSS REFF VDD sg13_lv_pmos w=0.5u l=1u
* seven gates of the mux's size, held off, from the replica's other taps: the unselected gates' capacitance and
* leakage on REFF, as on TAP
XDN0 Q0 VSS REFF VSS sg13_lv_nmos w=0.5u l=1u
XDP0 Q0 VDD REFF VDD sg13_lv_pmos w=0.5u l=1u
XDN1 Q1 VSS REFF VSS sg13_lv_nmos w=0.5u l=1u
XDP1 Q1 VDD REFF VDD sg13_lv_pmos w=0.5u l=1u
XDN2 Q2 VSS REFF VSS sg13_lv_nmos w=0.5u l=1u
XDP2 Q2 VDD REFF VDD sg13_lv_pmos w=0.5u l=1u
XDN3 Q3 VSS REFF VSS sg13_lv_nmos w=0.5u l=1u
XDP3 Q3 VDD REFF VDD sg13_lv_pmos w=0.5u l=1u
XDN4 Q4 VSS REFF VSS sg13_lv_nmos w=0.5u l=1u
XDP4 Q4 VDD REFF VDD sg13_lv_pmos w=0.5u l=1u
XDN5 Q5 VSS REFF VSS sg13_lv_nmos w=0.5u l=1u
XDP5 Q5 VDD REFF VDD sg13_lv_pmos w=0.5u l=1u
XDN6 Q6 VSS REFF VSS sg13_lv_nmos w=0.5u l=1u
XDP6 Q6 VDD REFF VDD sg13_lv_pmos w=0.5u l=1u

* ---- compensation: each section bridged by a MIM cap, the same on both strings ----
* C x R of 0.60 us (bottom), 0.72 (taps) and 0.83 (top), so that taps 0 and 7 follow a climbing VOUT (R12):
* wake-up at fast peaks at 1.539 V at code 1.5 V and 2.256 V at 2.2 V (1.653 V uncompensated)
XKB T7 VSS cap_cmim w=18.2u l=18.2u
XKM T0 T7 cap_cmim w=29.19u l=29.19u
XKT T0 STRTOP cap_cmim w=14.46u l=14.46u
XLB RR VREF cap_cmim w=18.2u l=18.2u
XLM Q0 RR cap_cmim w=29.19u l=29.19u
XLT Q0 VREF cap_cmim w=14.46u l=14.46u
* wire load: each cap's plates to substrate until drawn, 0.67 % of C for the bottom plate (MINUS), 0.21 % for
* the top
CWKBT T7 VSS 1.05f
CWKMB T7 VSS 8.6f
CWKMT T0 VSS 2.69f
CWKTB STRTOP VSS 2.12f
CWKTT T0 VSS 0.66f
CWLBB VREF VSS 3.35f
CWLBT RR VSS 1.05f
CWLMB RR VSS 8.6f
CWLMT Q0 VSS 2.69f
CWLTB VREF VSS 2.12f
CWLTT Q0 VSS 0.66f
* equal caps on TAP and REFF: 150 fF hold the comparator's kick; without them the middle taps, which the section
* caps do not hold, tripped 26 mV (TAP) late at codes 1 and 2 and not at all within 80 mV at codes 3 to 6
* (mismatch deck, mismatch off, typ). With them, typ: trip error +0.5 to +0.6 mV at codes 0, 6 and 7, -1.6 to
* -5.7 mV at codes 1 to 5 (design notes)
XCT TAP VSS cap_cmim w=10u l=10u
XCR REFF VSS cap_cmim w=10u l=10u
.ends tonpump_dac
