* tonpump_dac: feedback divider, its one-hot mux, and REFF's tracking replica
.subckt tonpump_dac STRTOP VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TAP REFF VDD VSS

* select inverters, minimum devices: each drives two gate pairs of ~1 fF, main and replica
XI0P SB0 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI0N SB0 SEL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI1P SB1 SEL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI1N SB1 SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2P SB2 SEL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI2N SB2 SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI3P SB3 SEL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI3N SB3 SEL3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI4P SB4 SEL4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI4N SB4 SEL4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI5P SB5 SEL5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI5N SB5 SEL5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI6P SB6 SEL6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI6N SB6 SEL6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI7P SB7 SEL7 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI7N SB7 SEL7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* main string: STRTOP to VSS, TAP to the comparator's INP
XMAIN STRTOP VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 TAP VDD VSS
+ tonpump_dac_string
* replica: the same string with both ends on VREF, so it carries no current and every tap sits at VREF. Its mux
* takes the same select lines, so that REFF's source impedance and kick are TAP's at every code and the
* comparator's kickback stays common-mode
XREPLICA VREF VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 REFF VDD VSS
+ tonpump_dac_string

* VREF decoupling: 2 x 5 pF (the kit's cell tops at 8 pF), so that the replica's kick returns here and not
* into the reference's source
XCV1 VREF VSS cap_cmim w=57.7u l=57.7u
XCV2 VREF VSS cap_cmim w=57.7u l=57.7u
* wire load: top plates to substrate, 0.21 % of C
CWV1 VREF VSS 10.5f
CWV2 VREF VSS 10.5f
.ends tonpump_dac

* One rhigh string with its section caps and mux. Tap k sits at 0.6 / (1.5 + 0.1 k) of TOP - BOT.
* rhigh at w = 0.5 um simulates 0.42 um wide (the kit's subcircuit passes w - 0.04 um, its model narrows
* 0.04 um more): 3238 ohm/um, lengths R / 3238 less the model's two 160 ohm heads. Segments are single
* instances, each with its own mismatch draw.
.subckt tonpump_dac_string TOP BOT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7
+ TAP VDD VSS
.param rpu={1360/0.42e-6} rend=320
* bottom segment, BOT to tap 7 (fraction 0.2727): 1.2 MOhm
XRB T7 BOT VSS rhigh w=0.5u l={(1.2e6-rend)/rpu}
* between taps: 57 to 110 kOhm, 0.1 V of output each
XR76 T6 T7 VSS rhigh w=0.5u l={(57143-rend)/rpu}
XR65 T5 T6 VSS rhigh w=0.5u l={(62857-rend)/rpu}
XR54 T4 T5 VSS rhigh w=0.5u l={(69474-rend)/rpu}
XR43 T3 T4 VSS rhigh w=0.5u l={(77193-rend)/rpu}
XR32 T2 T3 VSS rhigh w=0.5u l={(86275-rend)/rpu}
XR21 T1 T2 VSS rhigh w=0.5u l={(97059-rend)/rpu}
XR10 T0 T1 VSS rhigh w=0.5u l={(110000-rend)/rpu}
* top, tap 0 to TOP (fraction 0.6): 2.64 MOhm in two halves
XRTA TM T0 VSS rhigh w=0.5u l={(1.32e6-rend)/rpu}
XRTB TOP TM VSS rhigh w=0.5u l={(1.32e6-rend)/rpu}

* one-hot mux, a transmission gate a tap
* 1 um long: seven off gates' leakage (up to 0.3 V across, fast, 85 C) into the tap's 1 MOhm stays well under
* 1 mV. The ~20 kOhm on-resistance is in series with a gate only
XG0N T0 SEL0 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG0P T0 SB0 TAP VDD sg13_lv_pmos w=0.5u l=1u
XG1N T1 SEL1 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG1P T1 SB1 TAP VDD sg13_lv_pmos w=0.5u l=1u
XG2N T2 SEL2 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG2P T2 SB2 TAP VDD sg13_lv_pmos w=0.5u l=1u
XG3N T3 SEL3 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG3P T3 SB3 TAP VDD sg13_lv_pmos w=0.5u l=1u
XG4N T4 SEL4 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG4P T4 SB4 TAP VDD sg13_lv_pmos w=0.5u l=1u
XG5N T5 SEL5 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG5P T5 SB5 TAP VDD sg13_lv_pmos w=0.5u l=1u
XG6N T6 SEL6 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG6P T6 SB6 TAP VDD sg13_lv_pmos w=0.5u l=1u
XG7N T7 SEL7 TAP VSS sg13_lv_nmos w=0.5u l=1u
XG7P T7 SB7 TAP VDD sg13_lv_pmos w=0.5u l=1u

* section caps: C x R of 0.60 us (bottom), 0.72 (taps) and 0.83 (top), so that the taps follow a climbing
* output and the wake-up does not run past its set point
XKB T7 BOT cap_cmim w=18.2u l=18.2u
XKM T0 T7 cap_cmim w=29.19u l=29.19u
XKT T0 TOP cap_cmim w=14.46u l=14.46u
* 150 fF on the tap: holds the comparator's kick, which the section caps hold only at taps 0 and 7
XCT TAP VSS cap_cmim w=10u l=10u

* wire load: plates to substrate until drawn, 0.67 % of C for the bottom plate (MINUS), 0.21 % for the top
CWKBB BOT VSS 3.35f
CWKBT T7 VSS 1.05f
CWKMB T7 VSS 8.6f
CWKMT T0 VSS 2.69f
CWKTB TOP VSS 2.12f
CWKTT T0 VSS 0.66f
.ends tonpump_dac_string
