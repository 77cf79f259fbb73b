mismatch: the feedback path's trip point (dac + comp + the park block's feed), VOUT ramped through the set point
* Row vout_2v2_3sigma takes vtrip (V): VOUT at the CKC edge that decided the first ABOVE = 1, over seeded samples.
* Design review R4 reads trip_err_mv and the kick figures with mismatch off, at codes 0 and 7, every corner.
*
* The loop as the top wires it (ip/tonpump.spice): VOUT feeds STRTOP through the park block (PARK = 0), the dac's
* tap k and its REFF replica go to the comparator's INP and INN, ABOVE = 1 when TAP > REFF. In the macro CKC is
* CLK through clkgen's two gates (GB0 = NAND(CLK, RUN), CKC = not GB0), so it is CLK itself here: an ideal
* 10 MHz pulse with 1 ns edges as in benches/comp.sp, rising edge n (n = 0, 1, ...) at 50.5 ns + n x 100 ns (50 %).
* VOUT is an ideal ramp from the target - 60 mV to the target + 80 mV over 17.5 us: 8 mV/us, 0.8 mV a decision
* at the output (0.22 mV at TAP at code 7), 175 decisions, the target crossed at 7.5 us. The window holds the
* trip with margin: 30 seeded samples at typ, code 7, tripped from -26 to +35 mV about the target (sigma 16 mV).
.param code=7 iload=1u
* target of this code; tap fraction 0.6 / target
.param vtgt={1.5 + 0.1*code}
.csparam vh={vdd/2}
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15
* rshunt and cshunt as the whole-macro decks: without them one of 30 seeded samples at typ (seed 10) stopped with
* 'Timestep too small' at xdac.t7 on the CKC edge at 5.35 us; either one alone lets it finish

vdd vdd 0 {vdd}
vref vref 0 0.6
vck ck 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vout vout 0 pwl(0 {vtgt - 0.06} 17.5u {vtgt + 0.08})
* the output's load: drawn from the ideal ramp source, it changes nothing here; kept so the deck takes {iload}
iload vout 0 {iload}
* PARK = 0: the park switch off, the feed on, the shifter supplied from VOUT
vpark park 0 0
* one-hot select from {vdd}: SELk = vdd for k = code
vsel0 sel0 0 {vdd*(code == 0)}
vsel1 sel1 0 {vdd*(code == 1)}
vsel2 sel2 0 {vdd*(code == 2)}
vsel3 sel3 0 {vdd*(code == 3)}
vsel4 sel4 0 {vdd*(code == 4)}
vsel5 sel5 0 {vdd*(code == 5)}
vsel6 sel6 0 {vdd*(code == 6)}
vsel7 sel7 0 {vdd*(code == 7)}

xpark park vout strtop vdd 0 tonpump_park
xdac strtop vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tap reff vdd 0 tonpump_dac
xcomp tap reff ck above vdd 0 tonpump_comp
* ABOVE's load: clkgen's latch input and the sequencer's input, with their wire (as benches/comp.sp)
cab above 0 5f
* the SR latch starts with ABOVE = 0; the first decisions, 60 mV below the target, keep it there
.ic v(xcomp.lq)=0 v(xcomp.lqb)={vdd}

.save v(vout) v(above) v(tap) v(reff)
* 10 ns print step (the solver's own steps resolve the edges), steps bounded to 2 ns: ~35 s a run, against ~100 s
* for the 50 us ramp at 4 mV/us. Same seeds, the two ramps tripped within one decision (0.2 and 0.6 mV at the
* output, seeds 1 and 2 at typ, code 7; 0.2 mV with mismatch off), against 16 mV of sigma. The 2 ns bound: in
* CI's 30 samples at typ (commit f53a1af) seeds 13 and 16 stopped with 'Timestep too small' at STRTOP or the
* shifter's PG at a CKC rising edge; with the bound both ended, their trips within 0.8 mV of runs with a 10 fF cshunt
.tran 10n 17.5u 0 2n

.control
run
* the first ABOVE = 1; a run without one fails here (tup is never set), it prints no vtrip
meas tran tup when v(above)=$&vh rise=1
* the rising CKC edge that decided it, and VOUT there
let t0 = 50.5e-9 + floor((tup - 50.5e-9)/100e-9)*100e-9
meas tran vt find v(vout) at=$&t0
let tdec = (tup - t0)*1e9
* the target: the ramp starts 60 mV below it
let vtg = v(vout)[0] + 0.06
echo "vtrip = $&vt"
echo "t_decision_ns = $&tdec"
* TAP-referred trip error: (vtrip - target) x fraction
let terr = (vt - vtg)*0.6/vtg*1e3
echo "trip_err_mv = $&terr"
* kick: over six edges, three deciding ABOVE = 0 (near 2.5 us, the ramp 40 mV below the target) and three
* deciding ABOVE = 1 (near 15 us, 60 mV above), the largest |v - v(t0 - 2 ns)| from t0 - 2 ns to t0 + 98 ns, for TAP, REFF
* and their difference (what the comparator sees)
let vd = v(tap) - v(reff)
let ktap = 0
let kreff = 0
let kdiff = 0
foreach e 24 25 26 149 150 151
  let tb = 50.5e-9 + $e*100e-9 - 2e-9
  let te = tb + 100e-9
  meas tran b_tap find v(tap) at=$&tb
  meas tran hi_tap max v(tap) from=$&tb to=$&te
  meas tran lo_tap min v(tap) from=$&tb to=$&te
  meas tran b_reff find v(reff) at=$&tb
  meas tran hi_reff max v(reff) from=$&tb to=$&te
  meas tran lo_reff min v(reff) from=$&tb to=$&te
  meas tran b_d find vd at=$&tb
  meas tran hi_d max vd from=$&tb to=$&te
  meas tran lo_d min vd from=$&tb to=$&te
  if hi_tap - b_tap > ktap
    let ktap = hi_tap - b_tap
  end
  if b_tap - lo_tap > ktap
    let ktap = b_tap - lo_tap
  end
  if hi_reff - b_reff > kreff
    let kreff = hi_reff - b_reff
  end
  if b_reff - lo_reff > kreff
    let kreff = b_reff - lo_reff
  end
  if hi_d - b_d > kdiff
    let kdiff = hi_d - b_d
  end
  if b_d - lo_d > kdiff
    let kdiff = b_d - lo_d
  end
end
let ktap_mv = ktap*1e3
let kreff_mv = kreff*1e3
let kdiff_mv = kdiff*1e3
echo "kick_tap_mv = $&ktap_mv"
echo "kick_reff_mv = $&kreff_mv"
echo "kick_diff_mv = $&kdiff_mv"
.endc
.end
