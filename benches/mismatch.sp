mismatch: the feedback path's trip point, VOUT ramped through the set point, the comparator on clkgen's CKC
* Rows: vout_2v2_3sigma (vtrip, V, seeded samples at code 7), trip_codes and trip_codes_corners (trip_error_mv,
* at TAP, mismatch off). vtrip is VOUT at the CKC rising edge that decided the first ABOVE = 1.
.param code=7 iload=1u
.param target={1.5 + 0.1*code}
.csparam target={target}
.csparam vh={vdd/2}
* rshunt, cshunt, abstol and vntol as the whole-macro decks. reltol 5e-5: with 1e-4 and the whole clkgen two of
* 30 seeded samples at typ and a run at slow stopped with 'Timestep too small' in clkgen (GB0, X), and at fast
* the first decisions, 60 mV below the target, gave ABOVE = 1
.option method=gear reltol=5e-5 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15

vdd vdd 0 {vdd}
vref vref 0 0.6
* CKC as the macro's clkgen gives it: its last stage (XD4, XD5) as drawn there, its input X falling at clkgen's
* CKC delay for the corner (row clkgen_ckc_delay, told apart by the supply) after CLK rises at 50.5 ns and
* precharged again as CLK falls. The whole clkgen here cost about half the run's time
.param ckc_delay={vdd < 1.14 ? 23.8n : vdd < 1.26 ? 19.9n : 13.8n}
vx x 0 pulse({vdd} 0 {50.25n + ckc_delay} 0.5n 0.5n {49.25n - ckc_delay} 100n)
xd4 ckc x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd5 ckc x 0 0 sg13_lv_nmos w=0.3u l=0.13u
* VOUT from the target - 60 mV to the target + 80 mV over 17.5 us: 0.8 mV a decision at the output
vout vout 0 pwl(0 {target - 0.06} 17.5u {target + 0.08})
* the output's load, drawn from the ramp's source: it changes nothing here, and keeps {iload} in the deck
iload vout 0 {iload}
* PARK = 0: the park switch off, the feed on, the shifter supplied from VOUT
vpark park 0 0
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
xcomp tap reff ckc above vdd 0 tonpump_comp
* ABOVE's load: clkgen's latch input and the sequencer's input, with their wire (as benches/comp.sp)
cab above 0 5f
* defined start: the comparator's latch at ABOVE = 0 (the first decisions, 60 mV below the target, keep it)
.ic v(xcomp.lq)=0 v(xcomp.lqb)={vdd}

.save v(vout) v(above) v(ckc) v(tap) v(reff)
* steps bounded to 1 ns: unbounded, a run with mismatch off tripped 14 mV early at TAP; at 2 ns, with the whole
* clkgen, one of 30 seeded samples at typ stopped with 'Timestep too small' at clkgen's GB0 on a CLK edge
.tran 10n 17.5u 0 1n

.control
* run to the first ABOVE = 1, then 100 ns on for the deciding edge's kick; a run without one ends at 17.5 us and
* fails below, printing no vtrip
stop when v(above) > $&vh
run
if v(above)[length(time) - 1] > vh
  let t_more = time[length(time) - 1] + 100e-9
  delete all
  stop when time > $&t_more
  resume
end
meas tran t_above when v(above)=$&vh rise=1
* the CKC rising edge that decided it: the one in the 100 ns before
let t_search = t_above - 100e-9
meas tran t_edge when v(ckc)=$&vh rise=1 td=$&t_search
meas tran vout_at_edge find v(vout) at=$&t_edge
let decision_ns = (t_above - t_edge)*1e9
echo "vtrip = $&vout_at_edge"
echo "t_decision_ns = $&decision_ns"
let trip_error = (vout_at_edge - target)*0.6/target*1e3
echo "trip_error_mv = $&trip_error"

* kick: the largest excursion from 2 ns before a CKC edge over the next 100 ns, of TAP, REFF and TAP - REFF
* (what the comparator sees), over three edges near 2.5 us (40 mV below the target), the two before the
* trip and the one that decided it
let diff = v(tap) - v(reff)
let kick_tap = 0
let kick_reff = 0
let kick_diff = 0
foreach edge 25 26 27 -2 -1 0
  if $edge > 0
    meas tran t_kick when v(ckc)=$&vh rise=$edge
  else
    let t_find = t_edge + $edge*100e-9 - 50e-9
    meas tran t_kick when v(ckc)=$&vh rise=1 td=$&t_find
  end
  let t_from = t_kick - 2e-9
  let t_to = t_from + 100e-9
  meas tran base_tap find v(tap) at=$&t_from
  meas tran high_tap max v(tap) from=$&t_from to=$&t_to
  meas tran low_tap min v(tap) from=$&t_from to=$&t_to
  meas tran base_reff find v(reff) at=$&t_from
  meas tran high_reff max v(reff) from=$&t_from to=$&t_to
  meas tran low_reff min v(reff) from=$&t_from to=$&t_to
  meas tran base_diff find diff at=$&t_from
  meas tran high_diff max diff from=$&t_from to=$&t_to
  meas tran low_diff min diff from=$&t_from to=$&t_to
  if high_tap - base_tap > kick_tap
    let kick_tap = high_tap - base_tap
  end
  if base_tap - low_tap > kick_tap
    let kick_tap = base_tap - low_tap
  end
  if high_reff - base_reff > kick_reff
    let kick_reff = high_reff - base_reff
  end
  if base_reff - low_reff > kick_reff
    let kick_reff = base_reff - low_reff
  end
  if high_diff - base_diff > kick_diff
    let kick_diff = high_diff - base_diff
  end
  if base_diff - low_diff > kick_diff
    let kick_diff = base_diff - low_diff
  end
end
let kick_tap_mv = kick_tap*1e3
let kick_reff_mv = kick_reff*1e3
let kick_diff_mv = kick_diff*1e3
echo "kick_tap_mv = $&kick_tap_mv"
echo "kick_reff_mv = $&kick_reff_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc
.end
