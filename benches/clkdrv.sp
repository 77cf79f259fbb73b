tonpump clkdrv: the two driver chains from ideal non-overlapping phases, into the pump's capacitance lumped
* Prints, in ns, each output's 10-90 % edges in the second cycle for two loads, and the dead time:
*   xfly  the whole flying capacitance (9 pF, 6 pF) and the bottom plates on each line: the slowest edges
*   xbp   the bottom plates and their wires alone, as while no diode conducts: the fastest edges (bp1, bp2)
*   dead_bp_ns  time with neither PHI1 nor PHI2 above 10 % of VDD, at xbp (the shorter of the two gaps)
* Bottom plate and wire loads from the pump's extraction (signoff run signoff/tonpump_pump.toml, pex).
.param code=0
* 10 MHz, 1 ns edges: 2.2 ns between the 10 % crossings of P1 falling and P2 rising, and of P2 and P1
Vdd vdd 0 {vdd}
Vp1 p1 0 pulse(0 {vdd} 2n 1n 1n 46n 100n)
Vp2 p2 0 pulse(0 {vdd} 52n 1n 1n 46n 100n)
Xfly p1 p2 phi1 phi2 vdd 0 tonpump_clkdrv
Cf1 phi1 0 9.069p
Cf2 phi2 0 6.060p
Cf12 phi1 phi2 8f
Xbp p1 p2 bp1 bp2 vdd 0 tonpump_clkdrv
Cb1 bp1 0 69f
Cb2 bp2 0 60f
Cb12 bp1 bp2 8f
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 cshunt=1e-15
.tran 0.02n 260n
.control
save v(vdd) v(phi1) v(phi2) v(bp1) v(bp2)
run
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
* second cycle: P1 high 102 to 149 ns, P2 high 152 to 199 ns
meas tran r1 trig v(phi1) val=$&lo rise=2 targ v(phi1) val=$&hi rise=2
meas tran f1 trig v(phi1) val=$&hi fall=2 targ v(phi1) val=$&lo fall=2
meas tran r2 trig v(phi2) val=$&lo rise=2 targ v(phi2) val=$&hi rise=2
meas tran f2 trig v(phi2) val=$&hi fall=2 targ v(phi2) val=$&lo fall=2
meas tran rb1 trig v(bp1) val=$&lo rise=2 targ v(bp1) val=$&hi rise=2
meas tran fb1 trig v(bp1) val=$&hi fall=2 targ v(bp1) val=$&lo fall=2
meas tran rb2 trig v(bp2) val=$&lo rise=2 targ v(bp2) val=$&hi rise=2
meas tran fb2 trig v(bp2) val=$&hi fall=2 targ v(bp2) val=$&lo fall=2
meas tran b1dn when v(bp1)=$&lo fall=2
meas tran b2up when v(bp2)=$&lo rise=2
meas tran b2dn when v(bp2)=$&lo fall=2
meas tran b1up when v(bp1)=$&lo rise=3
let ns = 1e9
let phi1_rise = r1*ns
let phi1_fall = f1*ns
let phi2_rise = r2*ns
let phi2_fall = f2*ns
let bp1_rise = rb1*ns
let bp1_fall = fb1*ns
let bp2_rise = rb2*ns
let bp2_fall = fb2*ns
let dead = min(b2up - b1dn, b1up - b2dn)*ns
echo "phi1_rise_ns = $&phi1_rise"
echo "phi1_fall_ns = $&phi1_fall"
echo "phi2_rise_ns = $&phi2_rise"
echo "phi2_fall_ns = $&phi2_fall"
echo "bp1_rise_ns = $&bp1_rise"
echo "bp1_fall_ns = $&bp1_fall"
echo "bp2_rise_ns = $&bp2_rise"
echo "bp2_fall_ns = $&bp2_fall"
echo "dead_bp_ns = $&dead"
.endc
.end
