model trip: the loop's decision level through the divider at each code, mismatch off
* The path of benches/mismatch.sp, eight codes side by side: park feed, dac and comparator, CK an ideal 10 MHz
* pulse, rising edge n at 50.5 ns + n x 100 ns. The loop pumps on the first decision below its trip, with VOUT
* drooping under the load: so each code's VOUT falls at its droop rate dropK (V/s) from its centre vcK (VREF over
* the tap ratio) + 10 mV until tramp. The model bench sets them (the span: 50 mV at the slowest droop; at fast,
* codes 2 to 4 decided 25 to 30 mV below their centres); by hand the targets, 15 mV/us and 3.4 us.
* Prints vdec_K (V): VOUT at the CK edge that decided the first ABOVE = 0.
* Not modelled here: the macro clocks the comparator with clkgen's CKC (~20 ns after CLK rises, falling with it).
* With each comparator on a clkgen of its own (typ, a step and the droop) codes 1 to 5 decided 7 to 14 mV higher
* at the output, codes 0 and 7 within 1.4 mV; eight clkgens cost 334 s of CPU against 75 s, and one clkgen's CKC
* copied to the eight by an ideal source kicked the taps far off.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.csparam vh={vdd/2}
.param vc0=1.5 vc1=1.6 vc2=1.7 vc3=1.8 vc4=1.9 vc5=2.0 vc6=2.1 vc7=2.2
.param drop0=15e3 drop1=15e3 drop2=15e3 drop3=15e3 drop4=15e3 drop5=15e3 drop6=15e3 drop7=15e3
.param tramp=3.4e-6
.csparam tstop={tramp}

.subckt model_trip_fixture vout ck above vdd params: code=0 centre=1.5 rate=15e3
vref vref 0 0.6
vpark park 0 0
vsel0 sel0 0 {vdd*(code == 0)}
vsel1 sel1 0 {vdd*(code == 1)}
vsel2 sel2 0 {vdd*(code == 2)}
vsel3 sel3 0 {vdd*(code == 3)}
vsel4 sel4 0 {vdd*(code == 4)}
vsel5 sel5 0 {vdd*(code == 5)}
vsel6 sel6 0 {vdd*(code == 6)}
vsel7 sel7 0 {vdd*(code == 7)}
vramp vout 0 pwl(0 {centre + 0.01} {tramp} {centre + 0.01 - rate*tramp})
xpark park vout strtop vdd 0 tonpump_park
xdac strtop vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tap reff vdd 0 tonpump_dac
xcomp tap reff ck above vdd 0 tonpump_comp
* ABOVE's load: clkgen's latch input and the sequencer's input, with their wire (as benches/comp.sp)
cab above 0 5f
.ends model_trip_fixture

vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
x0 vout0 ck above0 vdd model_trip_fixture code=0 centre={vc0} rate={drop0}
x1 vout1 ck above1 vdd model_trip_fixture code=1 centre={vc1} rate={drop1}
x2 vout2 ck above2 vdd model_trip_fixture code=2 centre={vc2} rate={drop2}
x3 vout3 ck above3 vdd model_trip_fixture code=3 centre={vc3} rate={drop3}
x4 vout4 ck above4 vdd model_trip_fixture code=4 centre={vc4} rate={drop4}
x5 vout5 ck above5 vdd model_trip_fixture code=5 centre={vc5} rate={drop5}
x6 vout6 ck above6 vdd model_trip_fixture code=6 centre={vc6} rate={drop6}
x7 vout7 ck above7 vdd model_trip_fixture code=7 centre={vc7} rate={drop7}
* every SR latch starts with ABOVE = 1; the first decisions, 10 mV above the centre, keep it there
.ic v(x0.xcomp.lq)={vdd} v(x0.xcomp.lqb)=0 v(x1.xcomp.lq)={vdd} v(x1.xcomp.lqb)=0
.ic v(x2.xcomp.lq)={vdd} v(x2.xcomp.lqb)=0 v(x3.xcomp.lq)={vdd} v(x3.xcomp.lqb)=0
.ic v(x4.xcomp.lq)={vdd} v(x4.xcomp.lqb)=0 v(x5.xcomp.lq)={vdd} v(x5.xcomp.lqb)=0
.ic v(x6.xcomp.lq)={vdd} v(x6.xcomp.lqb)=0 v(x7.xcomp.lq)={vdd} v(x7.xcomp.lqb)=0
* options as benches/mismatch.sp, less its 2 ns step bound (for seeded samples; this deck has no mismatch)
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15

.control
save vout0 vout1 vout2 vout3 vout4 vout5 vout6 vout7 above0 above1 above2 above3 above4 above5 above6 above7
tran 10n $&tstop
foreach k 0 1 2 3 4 5 6 7
  * a failed meas keeps the old value: both start at -1, which the model bench refuses
  let tdn = -1
  let vt = -1
  meas tran tdn when v(above$k)=$&vh fall=1
  let t0 = 50.5e-9 + floor((tdn - 50.5e-9)/100e-9)*100e-9
  meas tran vt find v(vout$k) at=$&t0
  echo "vdec_$k = $&vt"
end
.endc
.end
