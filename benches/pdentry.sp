tonpump pdentry: PD rising while the whole macro regulates at code 2.2 V, at a chosen phase of the pump cycle
* Design review R7. The macro wakes from PD falling at 1 us, regulates (READY at ~10 us), and PD rises again at a
* phase picked from the run itself, after the trigger is armed at tarm = 15 us:
*   phase = 0  mid-PHI1: 25 ns after the first PHI1 rising edge (50 %) after tarm (a pump cycle's P1 half)
*   phase = 1  mid-PHI2: 25 ns after the first PHI2 rising edge (50 %) after tarm (a pump cycle's P2 half)
*   phase = 2  idle:     25 ns after the first CLK falling edge (50 %) after tarm at which ABOVE = 1 and was 1
*                        at the falling edge before: no P1 in this CLK-low half, no P2 in the high half before
* The trigger is XSPICE logic outside the macro: a flop for each phase, its output held once set, bridged to PD.
* Each flop's delay is set so that bridge in (1 ns) + clk_delay + rise_delay (1 ns) + half the bridge's 1 ns edge
* gives 25 ns from the clock edge to PD at 50 % (the CLK path has one more 1 ns inverter).
* Prints (V, us): t_pd_us (PD rising, 50 %), phi1_at_pd, phi2_at_pd, clk_at_pd (the phase hit), vout_at_pd;
* t_park_us (PD rising until VOUT <= VDD + 20 mV, first crossing), tap_peak_v (max TAP after PD rising),
* lv_peak_v (max after PD rising over the nets of lv devices: TAP, REFF and the dac's taps T0..T7, the mux's
* transmission gates and the comparator's inputs), strtop_peak_v (max STRTOP after PD rising: only the top rhigh
* segment and the hv feed switch touch it, and it carries VOUT while regulating), phi_peak_late (max of PHI1 and
* PHI2 from 100 ns after PD rising to the end: no pump edge after PD), phi1_after, phi2_after, vout_after,
* strtop_after, tap_after (levels 2 us after PD rising). The run ends at 22 us: the first pump cycle after tarm
* came at 16.7 us at typ, so PD has 5 us after it.
* The sequencer acts through d_cosim; its standard cells are not needed here (no current figure).
.param code=7 iload=1u phase=0
.param tarm=15u
.param sel0={phase==0} sel1={phase==1} sel2={phase==2}
.include $ROOT/ip/tonpump.spice

Vdd vdd 0 {vdd}
* 10 MHz, 50 %, 1 ns edges: rising (50 %) at 50.5 + 100 k ns, falling at 100.5 + 100 k ns
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
* VREF from a 10 kOhm source (the datasheet's bound on the reference's source)
Vref vrefs 0 0.6
Rref vrefs vref 10k
Vcode2 code2 0 {vdd*floor(code/4)}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
* BANK tied low: bank A alone
Rbank bank 0 1k
Xdut vdd 0 clk vref pd code2 code1 code0 bank vout ready tonpump
* the switch gates: 20 pF and the load current
Cgate vout 0 20p
Iload vout 0 {iload}

* ---- PD: high from t = 0 (every latch starts cleared), falling at 1 us; rising again at the picked phase ----
Vpd0 pd0 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Varm arm 0 pwl(0 0 {tarm} 0 {tarm+1n} {vdd})
.model trg_a2d adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model trg_d2a dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=1n t_fall=1n
.model trg_ff d_dff clk_delay=22.5n rise_delay=1n fall_delay=1n
.model trg_ffc d_dff clk_delay=21.5n rise_delay=1n fall_delay=1n
.model trg_ffa d_dff clk_delay=1n rise_delay=1n fall_delay=1n
.model trg_inv d_inverter rise_delay=1n fall_delay=1n
.model trg_and d_and rise_delay=1n fall_delay=1n
.model trg_or d_or rise_delay=1n fall_delay=1n
Atrg_in [arm xdut.phi1 xdut.phi2 clk xdut.above] [d_arm d_phi1 d_phi2 d_clk d_above] trg_a2d
* mid-PHI1 and mid-PHI2: the flop takes arm (high from tarm on) at the phase's rising edge and keeps it
Atrg_q0 d_arm d_phi1 null null d_q0 d_q0b trg_ff
Atrg_q1 d_arm d_phi2 null null d_q1 d_q1b trg_ff
* idle: at each CLK falling edge, d_abv1 keeps ABOVE; d_q2 sets when ABOVE is 1 now and was 1 a cycle before
Atrg_clkn d_clk d_clkn trg_inv
Atrg_abv d_above d_clkn null null d_abv1 d_abv1b trg_ffa
Atrg_cond [d_arm d_above d_abv1] d_cond trg_and
Atrg_hold [d_cond d_q2] d_d2 trg_or
Atrg_q2 d_d2 d_clkn null null d_q2 d_q2b trg_ffc
Atrg_out [d_q0 d_q1 d_q2] [q0 q1 q2] trg_d2a
Bpd pd 0 V = max(v(pd0), {sel0}*v(q0) + {sel1}*v(q1) + {sel2}*v(q2))

* abstol 100 pA, vntol 10 uV: with the default 1 pA the pnpMPA of pumpsub stopped runs with "Timestep too small".
* cshunt 1 fF from every node to ground and the 1 ns step bound, as the setpoint deck: without cshunt this deck stopped with "Timestep too
* small" at 7.5 us, typ, as CLK fell through the bridges' threshold (0.69 V at the last point)
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15
.tran 5n 22u 0 1n
.control
save v(vout) v(vdd) v(clk) v(pd) v(ready) v(xdut.phi1) v(xdut.phi2) v(xdut.above) v(xdut.tap) v(xdut.reff)
+ v(xdut.strtop) v(xdut.xdac.xmain.t0) v(xdut.xdac.xmain.t1) v(xdut.xdac.xmain.t2) v(xdut.xdac.xmain.t3) v(xdut.xdac.xmain.t4)
+ v(xdut.xdac.xmain.t5) v(xdut.xdac.xmain.t6) v(xdut.xdac.xmain.t7)
run
let vout = v(vout)
let clk = v(clk)
let pd = v(pd)
let ready = v(ready)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
let tap = v(xdut.tap)
let reff = v(xdut.reff)
let strtop = v(xdut.strtop)
write pdentry.raw vout clk pd ready phi1 phi2 tap reff strtop
* PD rising after the arming time (tarm = 15 us); every later measure starts from it (a missing edge voids the run)
meas tran vv find v(vdd) at=1u
let md = 0.5*vv
let vpark = vv + 0.02
meas tran tpd when v(pd)=$&md rise=1 td=15u
let t_pd_us = 1e6*tpd
echo "t_pd_us = $&t_pd_us"
meas tran phi1_at_pd find v(xdut.phi1) at=$&tpd
meas tran phi2_at_pd find v(xdut.phi2) at=$&tpd
meas tran clk_at_pd find v(clk) at=$&tpd
meas tran vout_at_pd find v(vout) at=$&tpd
echo "phi1_at_pd = $&phi1_at_pd"
echo "phi2_at_pd = $&phi2_at_pd"
echo "clk_at_pd = $&clk_at_pd"
echo "vout_at_pd = $&vout_at_pd"
* park: first crossing of VDD + 20 mV after PD rising
meas tran tpark when v(vout)=$&vpark fall=1 td=$&tpd
let t_park_us = 1e6*(tpark - tpd)
echo "t_park_us = $&t_park_us"
* peaks after PD rising, to the end of the run
meas tran tap_peak_v max v(xdut.tap) from=$&tpd to=22u
echo "tap_peak_v = $&tap_peak_v"
let lv_peak_v = tap_peak_v
foreach nd reff xdac.xmain.t0 xdac.xmain.t1 xdac.xmain.t2 xdac.xmain.t3 xdac.xmain.t4 xdac.xmain.t5 xdac.xmain.t6 xdac.xmain.t7
  meas tran pk max v(xdut.$nd) from=$&tpd to=22u
  if pk > lv_peak_v
    let lv_peak_v = pk
  end
end
echo "lv_peak_v = $&lv_peak_v"
meas tran strtop_peak_v max v(xdut.strtop) from=$&tpd to=22u
echo "strtop_peak_v = $&strtop_peak_v"
let tlate = tpd + 100e-9
meas tran pk1 max v(xdut.phi1) from=$&tlate to=22u
meas tran pk2 max v(xdut.phi2) from=$&tlate to=22u
let phi_peak_late = pk1
if pk2 > pk1
  let phi_peak_late = pk2
end
echo "phi_peak_late = $&phi_peak_late"
* levels 2 us after PD rising
let taft = tpd + 2e-6
meas tran phi1_after find v(xdut.phi1) at=$&taft
meas tran phi2_after find v(xdut.phi2) at=$&taft
meas tran vout_after find v(vout) at=$&taft
meas tran strtop_after find v(xdut.strtop) at=$&taft
meas tran tap_after find v(xdut.tap) at=$&taft
echo "phi1_after = $&phi1_after"
echo "phi2_after = $&phi2_after"
echo "vout_after = $&vout_after"
echo "strtop_after = $&strtop_after"
echo "tap_after = $&tap_after"
.endc
.end
