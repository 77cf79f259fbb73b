tonpump pump_iout: clkdrv + pump + pumpsub clocked without a break, VOUT held at 2.2 V
* Prints iout (uA, mean into VOUT over the last 2 us of 6 us), subst_pct (%, pnpMPA collector charge over
* the charge delivered), and in the last cycle PHI1's 10-90 % edges (ns) and the peak of each phase while it
* is driven low (% of VDD). The stage nodes start near the 2.2 V load line.
.param code=0
* pumpsub is never drawn: its substrate PNPs stand beside the extracted pump
.include ../ip/tonpump_pumpsub.spice
* ideal non-overlapping clkgen phases: 10 MHz, ~2 ns dead time, 1 ns edges
Vdd vdd 0 {vdd}
Vp1 p1 0 pulse(0 {vdd} 2n 1n 1n 46n 100n)
Vp2 p2 0 pulse(0 {vdd} 52n 1n 1n 46n 100n)
Xdrv p1 p2 phi1 phi2 vdd 0 tonpump_clkdrv
Xpump phi1 phi2 vout n1 n2 n3 n4 n5 vdd 0 tonpump_pump
Xsub vdd n1 n2 n3 n4 n5 vout sub tonpump_pumpsub
Vsub sub 0 0
Vout vout 0 2.2
.ic v(n1)=1.55 v(n2)=1.65 v(n3)=1.8 v(n4)=1.9 v(n5)=2.0
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 cshunt=1e-15
.tran 0.5n 6u uic
.control
save i(vout) i(vsub) v(vdd) v(phi1) v(phi2)
run
meas tran iav avg i(vout) from=4u to=6u
meas tran isav avg i(vsub) from=4u to=6u
let iout = iav*1e6
let sp = 100*abs(isav)/iav
echo "iout = $&iout"
echo "subst_pct = $&sp"
* last cycle: P1 high 5.902 to 5.949 us, P2 high 5.952 to 5.999 us
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran r1 trig v(phi1) val=$&lo td=5.9u rise=1 targ v(phi1) val=$&hi td=5.9u rise=1
meas tran f1 trig v(phi1) val=$&hi td=5.94u fall=1 targ v(phi1) val=$&lo td=5.94u fall=1
* the low phase, pulled up through a conducting diode and its flying cap while the other rises
meas tran b2 max v(phi2) from=5.901u to=5.95u
meas tran b1 max v(phi1) from=5.9515u to=6u
let ns = 1e9
let phi1_rise = r1*ns
let phi1_fall = f1*ns
let bump2 = 100*b2/v(vdd)[0]
let bump1 = 100*b1/v(vdd)[0]
echo "phi1_rise_ns = $&phi1_rise"
echo "phi1_fall_ns = $&phi1_fall"
echo "phi1_bump_pct = $&bump1"
echo "phi2_bump_pct = $&bump2"
.endc
.end
