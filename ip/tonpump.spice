* tonpump: regulated five-stage Dickson charge pump, the whole macro (the top; decks include it)

.subckt tonpump VDD VSS CLK VREF PD CODE2 CODE1 CODE0 BANK VOUT READY

* ---- the sequencer: RTL through d_cosim, bridged at {vdd} ----
* 1 ns bridge delays and edges: shorter ones crowded the analog steps at CLK edges. d_cosim draws nothing from
* VDD, so the setpoint and powerdown decks run the sequencer's standard cells as transistors on the same inputs
.model seq_a2d adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model seq_d2a dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=1n t_fall=1n
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tonpump_seq_cosim.vvp"]
* the lists map MSB first onto tonpump_seq_cosim's din and dout (its header gives the bit order)
* BANK, the pad, goes to the sequencer alone: bank B pumps on its BANKEN, once the climb is over (R22)
Aseq_in [CLK PD ABOVE CODE2 CODE1 CODE0 BANK] [d_clk d_pd d_above d_code2 d_code1 d_code0 d_bank] seq_a2d
Aseq [d_clk d_pd d_above d_code2 d_code1 d_code0 d_bank]
+ [d_park d_run d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_ready d_banken] seq_cosim
Aseq_out [d_park d_run d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_ready d_banken]
+ [PARK RUN SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 READY BANKEN] seq_d2a

* ---- clock generation and drivers (each block's VDD through a zero-volt probe, VI_*) ----
* BANKEN, not the pad: taken at CLK falling beside EN, so the sequencer's flow bounds it to the CLK-high half
Xclkgen CLK RUN ABOVE BANKEN CKC P1 P2 P1B P2B VDD_CLKGEN VSS tonpump_clkgen
VI_clkgen VDD VDD_CLKGEN 0
Xclkdrv P1 P2 PHI1 PHI2 VDD_CLKDRV VSS tonpump_clkdrv
* bank B's drivers on the same probe: VI_clkdrv and VI_pump count both banks
Xclkdrvb P1B P2B PHI1B PHI2B VDD_CLKDRV VSS tonpump_clkdrv
VI_clkdrv VDD VDD_CLKDRV 0

* ---- the two pump banks, their diodes' substrate PNPs, and the reservoir ----
* bank B pumps in phase with bank A while BANKEN is high; idle, its drivers hold PHI1B and PHI2B low
Xpump PHI1 PHI2 VOUT N1 N2 N3 N4 N5 VDD_PUMP VSS tonpump_pump
Xpumpsub VDD_PUMP N1 N2 N3 N4 N5 VOUT VSS tonpump_pumpsub
Xpumpb PHI1B PHI2B VOUT N1B N2B N3B N4B N5B VDD_PUMP VSS tonpump_pump
Xpumpsubb VDD_PUMP N1B N2B N3B N4B N5B VOUT VSS tonpump_pumpsub
VI_pump VDD VDD_PUMP 0
Xreservoir VOUT VSS tonpump_reservoir

* ---- feedback: park switch and divider feed, divider DAC, comparator ----
Xpark PARK VOUT STRTOP VDD_PARK VSS tonpump_park
Xparksub VDD_PARK VOUT VSS tonpump_parksub
VI_park VDD VDD_PARK 0
Xdac STRTOP VREF SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TAP REFF VDD_DAC VSS tonpump_dac
VI_dac VDD VDD_DAC 0
Xcomp TAP REFF CKC ABOVE VDD_COMP VSS tonpump_comp
VI_comp VDD VDD_COMP 0

* ---- wire loads of the long nets, until the core is drawn ----
* wire load: VOUT from the pump's output diode to the reservoir, the park switch and the port, ~300 um of Metal4
CWVOUT VOUT VSS 50f
* wire load: bank B's output diode to the VOUT strap, ~150 um of Metal4
CWVOUTB VOUT VSS 25f
* wire load: each clock line from its driver to the pump's bottom plates, ~200 um of Metal3
CWPHI1 PHI1 VSS 30f
CWPHI2 PHI2 VSS 30f
CWPHI1B PHI1B VSS 30f
CWPHI2B PHI2B VSS 30f

.ends tonpump
