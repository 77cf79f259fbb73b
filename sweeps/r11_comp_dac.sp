r11_comp_dac: the comparator's offset with the dac's source networks on its inputs (design review R11)
* As benches/comp.sp's offset ramp, with the dac between the sources and the comparator: STRTOP is driven so
* that tap 7 (code 2.2 V) gives 0.6 + dp/2, and VREF is 0.6 - dp/2 into REFF's replica network. dp ramps
* linearly from -12 to +12 mV, 0.2 mV a cycle (0.06 mV rms of quantisation); offset_mv is dp at the rising CK
* edge that decided the first ABOVE = 1. Run by sweeps/r11_deck.py with the dac's mismatch off: the spread is the
* comparator's alone. The kit draws rhigh with mismatch about +1 sigma even with mm_ok = 0 (design review,
* "Checked and holding"), so the mean moves by the ratio's shift; the sigma does not.
.param code=7
.param frac={0.6/2.2}
.csparam vh={vdd/2}
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15

vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vdp dp 0 pwl(0 -12m 0.1105u -12m 12.1105u 12m)
bstr strtop 0 v=(0.6+v(dp)/2)/frac
bref vref 0 v=0.6-v(dp)/2
vsel7 sel7 0 {vdd}
xdac strtop vref 0 0 0 0 0 0 0 sel7 tap reff vdd 0 tonpump_dac
xcomp tap reff ck above vdd 0 tonpump_comp
cab above 0 5f
.ic v(xcomp.lq)=0 v(xcomp.lqb)={vdd}
.save v(above) v(dp)
.tran 10n 12.2u 0 2n
.control
run
meas tran tup when v(above)=$&vh rise=1
let t0 = 50.5e-9 + floor((tup - 50.5e-9)/100e-9)*100e-9
meas tran dpup find v(dp) at=$&t0
let off = dpup*1e3
echo "offset_mv = $&off"
.endc
.end
