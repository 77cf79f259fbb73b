tonpump handover: the comparator's trip with the pump's drivers switching (design review R8)
* Four copies, each with its own clkgen, clkdrv and pump pumping every cycle into a held 2.2 V, and its own
* park, dac (code 7) and comparator on one VOUT ramp through the set point:
*   a  comparator on the undelayed gated clock (NAND(CLK, RUN) and an inverter, kit cells: the first cut's CKC)
*   b  comparator on clkgen's CKC (delayed ~20 ns, R8's fix)
*   ap, bp  as a and b, with the planted faults: 0.5 fF from PHI1 and from PHI2 to TAP, and 1 ohm of ground
*      shared by clkdrv and the comparator
* Prints trip_err_<copy>_mv: TAP-referred trip error, (VOUT at the deciding CKC edge - target) x 0.6 / target.
* VOUT ramps from the target - 60 mV to the target + 60 mV over 15 us: 0.8 mV at VOUT a decision.
.param code=7
.param vtgt={1.5 + 0.1*code}
.param tr=15u

Vdd vdd 0 {vdd}
* VREF from a 10 kOhm source (the datasheet's bound on the reference's source)
Vref vrefs 0 0.6
Rref vrefs vref 10k
Vclki clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Xbclk clk clki vdd 0 sg13g2_buf_2
Vrun run 0 {vdd}
Vpark park 0 0
Vsel7 sel7 0 {vdd}
Vsel0 sel0 0 0
Vout vout 0 pwl(0 {vtgt - 0.06} {tr} {vtgt + 0.06})
Vpo po 0 2.2
* undelayed comparator clock
Xna gb0 clk run vdd 0 sg13g2_nand2_1
Xia ckund gb0 vdd 0 sg13g2_inv_1

.subckt hcopy CLK RUN CKSEL CKC ABOVE VOUT PO VREF PARK SEL7 SEL0 TAP GDRV GCMP VDD VSS
Xgen CLK RUN VSS VSS CKC P1 P2 P1B P2B VDD VSS tonpump_clkgen
Xdrv P1 P2 PHI1 PHI2 VDD GDRV tonpump_clkdrv
Xpump PHI1 PHI2 PO N1 N2 N3 N4 N5 VDD VSS tonpump_pump
Xsub VDD N1 N2 N3 N4 N5 PO VSS tonpump_pumpsub
Xpk PARK VOUT STRTOP VDD VSS tonpump_park
Xdac STRTOP VREF SEL0 SEL0 SEL0 SEL0 SEL0 SEL0 SEL0 SEL7 TAP REFF VDD VSS tonpump_dac
Xcmp TAP REFF CKSEL ABOVE VDD GCMP tonpump_comp
Cab ABOVE VSS 5f
.ends hcopy

* a, b: clean grounds
Xa clk run ckund cka aba vout po vref park sel7 sel0 tapa 0 0 vdd 0 hcopy
Xb clk run ckb ckb abb vout po vref park sel7 sel0 tapb 0 0 vdd 0 hcopy
* ap, bp: planted coupling and shared ground
Xap clk run ckund ckap abap vout po vref park sel7 sel0 tapap gsa gsa vdd 0 hcopy
Rgsa gsa 0 1
Cap1 xap.phi1 tapap 0.5f
Cap2 xap.phi2 tapap 0.5f
Xbp clk run ckbp ckbp abbp vout po vref park sel7 sel0 tapbp gsb gsb vdd 0 hcopy
Rgsb gsb 0 1
Cbp1 xbp.phi1 tapbp 0.5f
Cbp2 xbp.phi2 tapbp 0.5f

* stage nodes near their load line; each comparator's SR latch starts at ABOVE = 0
.ic v(xa.xcmp.lq)=0 v(xa.xcmp.lqb)={vdd} v(xb.xcmp.lq)=0 v(xb.xcmp.lqb)={vdd} v(xap.xcmp.lq)=0 v(xap.xcmp.lqb)={vdd} v(xbp.xcmp.lq)=0 v(xbp.xcmp.lqb)={vdd}
.ic v(xa.n1)=1.55 v(xa.n2)=1.65 v(xa.n3)=1.8 v(xa.n4)=1.9 v(xa.n5)=2.0 v(xb.n1)=1.55 v(xb.n2)=1.65 v(xb.n3)=1.8 v(xb.n4)=1.9 v(xb.n5)=2.0 v(xap.n1)=1.55 v(xap.n2)=1.65 v(xap.n3)=1.8 v(xap.n4)=1.9 v(xap.n5)=2.0 v(xbp.n1)=1.55 v(xbp.n2)=1.65 v(xbp.n3)=1.8 v(xbp.n4)=1.9 v(xbp.n5)=2.0
.csparam vsup={vdd}
.csparam vtg={vtgt}
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
* 1 ns step limit: without it the run at slow stopped at 0.57 us with "Timestep too small" in copy bp's pnpMPA
.tran 5n {tr} 0 1n uic
.control
save v(vout) v(aba) v(abb) v(abap) v(abbp) v(ckund) v(ckb) v(ckbp)
run
let vh = vsup/2
* each copy: the first ABOVE = 1 after 0.5 us, the last rising edge of its comparator clock before it, VOUT there
meas tran tua when v(aba)=$&vh rise=1 td=0.5u
meas tran tea when v(ckund)=$&vh rise=last from=0.5u to=$&tua
meas tran tub when v(abb)=$&vh rise=1 td=0.5u
meas tran teb when v(ckb)=$&vh rise=last from=0.5u to=$&tub
meas tran tuap when v(abap)=$&vh rise=1 td=0.5u
meas tran teap when v(ckund)=$&vh rise=last from=0.5u to=$&tuap
meas tran tubp when v(abbp)=$&vh rise=1 td=0.5u
meas tran tebp when v(ckbp)=$&vh rise=last from=0.5u to=$&tubp
meas tran vta find v(vout) at=$&tea
meas tran vtb find v(vout) at=$&teb
meas tran vtap find v(vout) at=$&teap
meas tran vtbp find v(vout) at=$&tebp
let trip_err_a_mv = (vta - vtg)*0.6/vtg*1e3
let trip_err_b_mv = (vtb - vtg)*0.6/vtg*1e3
let trip_err_ap_mv = (vtap - vtg)*0.6/vtg*1e3
let trip_err_bp_mv = (vtbp - vtg)*0.6/vtg*1e3
echo "trip_err_a_mv = $&trip_err_a_mv"
echo "trip_err_b_mv = $&trip_err_b_mv"
echo "trip_err_ap_mv = $&trip_err_ap_mv"
echo "trip_err_bp_mv = $&trip_err_bp_mv"
.endc
.end
