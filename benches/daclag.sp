daclag: TAP's lag behind a climbing STRTOP, the comparator clocked (design review R12)
* STRTOP climbs at 0.25 V/us (the wake-up climb at fast, code 1.5 V) from 0.3 V below the code's target to
* 0.2 V above it. lag_mv is what an ideal divider gives the comparator less what it is given:
* fraction x STRTOP - VREF - (TAP - REFF), in mV at TAP, 2 ns before the CK edge at 2.1505 us (1.15 us into the
* climb, 13 mV below the target); lag_end_mv is the same 2.95 us after the climb has stopped.
* CK: 10 MHz from {vdd}, 1 ns edges, as benches/comp.sp, so that the kick is on both inputs.
.param code=0
.param vtgt={1.5 + 0.1*code}
.csparam frac={0.6/(1.5 + 0.1*code)}
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15

vdd vdd 0 {vdd}
vref vref 0 0.6
vck ck 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vstr strtop 0 pwl(0 {vtgt - 0.3} 1u {vtgt - 0.3} 3u {vtgt + 0.2} 6u {vtgt + 0.2})
vsel0 sel0 0 {vdd*(code == 0)}
vsel1 sel1 0 {vdd*(code == 1)}
vsel2 sel2 0 {vdd*(code == 2)}
vsel3 sel3 0 {vdd*(code == 3)}
vsel4 sel4 0 {vdd*(code == 4)}
vsel5 sel5 0 {vdd*(code == 5)}
vsel6 sel6 0 {vdd*(code == 6)}
vsel7 sel7 0 {vdd*(code == 7)}
xdac strtop vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tap reff vdd 0 tonpump_dac
xcomp tap reff ck above vdd 0 tonpump_comp
* ABOVE's load, as benches/comp.sp; the latch starts at ABOVE = 0
cab above 0 5f
.ic v(xcomp.lq)=0 v(xcomp.lqb)={vdd}
.save v(strtop) v(tap) v(reff)
.tran 1n 6u 0 2n
.control
run
let lagv = frac*v(strtop) - 0.6 - v(tap) + v(reff)
meas tran lag find lagv at=2.1485u
meas tran lag_end find lagv at=5.9485u
let lag_mv = lag*1e3
let lag_end_mv = lag_end*1e3
echo "lag_mv = $&lag_mv"
echo "lag_end_mv = $&lag_end_mv"
.endc
.end
