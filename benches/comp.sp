tonpump_comp alone: decision time, supply current and input-referred offset, ideal inputs at 0.6 V
* CK: 10 MHz from {vdd}, 1 ns edges; rising edge n (n = 1, 2, ...) at t = (n - 1) x 100 ns + 50 ns.
* The differential input dp changes only in the reset half (10 ns after CK falls), never at an edge.
*   0 to 1.11 us: -1 mV (edges 1-5, ABOVE = 0), +1 mV (edges 6-8), -1 mV (edges 9-11): decision time
*   1.11 to 2.11 us: +-1 mV alternating each cycle (edges 12-21): supply current with the SR latch toggling
*   2.21 to 34.21 us: slow ramp -16 to +16 mV, 0.1 mV a cycle: offset = dp at the first edge giving ABOVE = 1
*   34.31 to 66.31 us: the ramp back down: the trip of the falling ramp, and the hysteresis between them
* With mismatch (--samples) an input of 1 mV may not beat the offset: decision_ns is read from plain runs, and
* t_trip_ns (the decision at the ramp's trip, overdrive < 0.1 mV) from every run.
.param code=0
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vdp dp 0 pwl(0 -1m 0.510u -1m 0.511u 1m 0.810u 1m 0.811u -1m 1.110u -1m
+ 1.111u 1m 1.210u 1m 1.211u -1m 1.310u -1m 1.311u 1m 1.410u 1m 1.411u -1m 1.510u -1m
+ 1.511u 1m 1.610u 1m 1.611u -1m 1.710u -1m 1.711u 1m 1.810u 1m 1.811u -1m 1.910u -1m
+ 1.911u 1m 2.010u 1m 2.011u -1m 2.110u -1m 2.111u -16m 2.210u -16m
+ 34.21u 16m 34.31u 16m 66.31u -16m)
binp inp 0 v=0.6+v(dp)/2
binn inn 0 v=0.6-v(dp)/2
xdut inp inn ck above vdd 0 tonpump_comp
* ABOVE's load: clkgen's flop input and the sequencer's input, with their wire
cab above 0 5f
* the SR latch starts with ABOVE = 0 (the first decisions, at -1 mV, keep it there)
.ic v(xdut.lq)=0 v(xdut.lqb)={vdd}

.save v(vdd) v(ck) v(above) v(dp) i(vdd)
.tran 1n 66.4u

.control
run
let vh = v(vdd)[0]/2
* decision time at +-1 mV (plain runs): CK 50 % to ABOVE 50 %
meas tran td_r trig v(ck) val=$&vh rise=6 targ v(above) val=$&vh rise=1
meas tran td_f trig v(ck) val=$&vh rise=9 targ v(above) val=$&vh fall=1
let dec_r = td_r*1e9
let dec_f = td_f*1e9
echo "decision_rise_ns = $&dec_r"
echo "decision_fall_ns = $&dec_f"
* supply current: quiet (ABOVE steady at 0, 50 cycles) and toggling every cycle (10 cycles)
meas tran iq avg i(vdd) from=2.2u to=7.2u
meas tran it avg i(vdd) from=1.1u to=2.1u
let idd_q = -iq*1e6
let idd_t = -it*1e6
echo "idd_ua = $&idd_q"
echo "idd_toggle_ua = $&idd_t"
* offset: the rising ramp's first ABOVE = 1, and the edge t0 that decided it
meas tran tup when v(above)=$&vh rise=1 td=2.2u
let t0up = 50.5e-9 + floor((tup - 50.5e-9)/100e-9)*100e-9
meas tran dpup find v(dp) at=$&t0up
meas tran tdn when v(above)=$&vh fall=1 td=34.3u
let t0dn = 50.5e-9 + floor((tdn - 50.5e-9)/100e-9)*100e-9
meas tran dpdn find v(dp) at=$&t0dn
let off = dpup*1e3
let hys = (dpup - dpdn)*1e3
let ttrip = (tup - t0up)*1e9
echo "offset_mv = $&off"
echo "hyst_mv = $&hys"
echo "t_trip_ns = $&ttrip"
.endc
.end
