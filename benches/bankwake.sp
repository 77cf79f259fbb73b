tonpump bankwake: the whole macro's wake-up peak from PD falling with BANK = 1, to a little after bank B's first burst
* Rows (sweeps/bank.toml): vmax_wake_1v5_bank and vmax_wake_2v2_bank at every corner (vmax_wake, V: the largest
* VOUT from PD falling).
* Printed too: t_peak_us and t_join_us (bank B's first PHI1B rise), both after PD falls, t_last_pump_us (the
* last PHI1 rise, after t = 0) and tap_lag_mv.
*
* With BANK = 1 bank A climbs alone until the first decision above the set point (or the sequencer's time-out,
* 64 cycles of RUN), and both banks pump from the next burst on: the largest VOUT is either bank A's overshoot or
* the first bursts on both banks, whose transfer is twice bank A's. Run length: until bank B has pumped and then
* at least 0.5 us (five CLK cycles) have passed with no pump cycle, judged below: a run that ends sooner, or whose
* VOUT never reached the target, prints no vmax_wake and fails its row.
* Start: PD high from t = 0, as the setpoint deck that the locked vmax_wake rows read, so that both modes are
* judged from the same state. The state of a long power-down (string discharged; R24) is not yet the decks' start:
* settled = 1 starts from it here, for the record (doc/sweeps.md), not for a row.
* Bank B's first PHI1B rise / the last pump cycle before the end / the next burst / the end, in us after t = 0
* (PD falls at 1 us), by corner (told apart by its supply) and code, from runs of this deck to 12 us. The end lies
* more than 0.5 us after the last pump cycle and less than 0.5 us after the next burst:
*   slow, 1.08 V:  1.5 V  6.21 / 6.21 / 7.31 / 7     2.2 V  7.61 (time-out) / 9.21 (climb) / 10.91 / 10
*   typ, 1.2 V:    1.5 V  6.61 / 6.61 / 8.91 / 7.5   2.2 V  7.91 / 7.91 / 9.41 / 9
*   fast, 1.32 V:  1.5 V  7.41 / 7.41 / 11.81 / 8.5  2.2 V  8.41 / 8.41 / 10.41 / 9.5
.param code=0 iload=1u bank=1 settled=0
.param tstop={vdd < 1.14 ? (code < 4 ? 7u : 10u) : vdd < 1.26 ? (code < 4 ? 7.5u : 9u) : (code < 4 ? 8.5u : 9.5u)}
.include $ROOT/ip/tonpump.spice

Vdd vdd 0 {vdd}
* 10 MHz, 50 %, 1 ns edges; PD high from t = 0 (every latch starts cleared), falling at 1 us
Vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vpd pdi 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* the tile's drivers: CLK and PD through kit buffers on the tile's own supply, the static CODE and BANK through
* 1 kOhm
Vtile vtile 0 {vdd}
Xbclk clk clki vtile 0 sg13g2_buf_2
Xbpd pd pdi vtile 0 sg13g2_buf_2
Rc2 code2i code2 1k
Rc1 code1i code1 1k
Rc0 code0i code0 1k
Vcode2 code2i 0 {vdd*floor(code/4)}
Vcode1 code1i 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0i 0 {vdd*(code - 2*floor(code/2))}
Rbank banki bank 1k
Vbank banki 0 {vdd*bank}

* VREF from a 10 kOhm source (the datasheet's bound on the reference's source)
Vref vrefs 0 0.6
Rref vrefs vref 10k

Xdut vdd 0 clk vref pd code2 code1 code0 bank vout ready tonpump

* switch gates: 20 pF and the load current
Cgate vout 0 20p
Iload vout 0 {iload}

* settled = 1: the state of a long power-down (R24): the string, opened at its top, discharged to VSS; the
* replica and REFF at VREF. The operating point cannot give it, since d_cosim's outputs are undefined there
* and put every SEL line at mid-rail, and 1 us of PD does not settle the section caps (0.6 to 0.83 us each)
.if (settled == 1)
.ic v(xdut.strtop)=0 v(xdut.xdac.xmain.tm)=0 v(xdut.xdac.xmain.t0)=0 v(xdut.xdac.xmain.t1)=0
+ v(xdut.xdac.xmain.t2)=0 v(xdut.xdac.xmain.t3)=0 v(xdut.xdac.xmain.t4)=0 v(xdut.xdac.xmain.t5)=0
+ v(xdut.xdac.xmain.t6)=0 v(xdut.xdac.xmain.t7)=0 v(xdut.tap)=0
+ v(xdut.xdac.xreplica.tm)={0.6*settled} v(xdut.xdac.xreplica.t0)={0.6*settled} v(xdut.xdac.xreplica.t1)={0.6*settled}
+ v(xdut.xdac.xreplica.t2)={0.6*settled} v(xdut.xdac.xreplica.t3)={0.6*settled} v(xdut.xdac.xreplica.t4)={0.6*settled}
+ v(xdut.xdac.xreplica.t5)={0.6*settled} v(xdut.xdac.xreplica.t6)={0.6*settled} v(xdut.xdac.xreplica.t7)={0.6*settled}
+ v(xdut.reff)={0.6*settled}
.endif

* as the setpoint deck (its comment)
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
.tran 5n {tstop} 0 1n
.csparam vtgt_c={1.5 + 0.1*code}
.csparam vhc={vdd/2}
.csparam tstop_c={tstop}
.control
save v(vout) v(xdut.phi1) v(xdut.phi1b) v(ready) v(xdut.tap) v(xdut.reff) v(xdut.ckc)
run
meas tran vmax max v(vout) from=1u
let vnear = vmax - 1e-5
meas tran t_peak when v(vout)=vnear rise=1
meas tran t_last_pump when v(xdut.phi1)=$&vhc rise=last
let t_peak_us = 1e6*(t_peak - 1e-6)
let t_last_pump_us = 1e6*t_last_pump
echo "t_peak_us = $&t_peak_us"
echo "t_last_pump_us = $&t_last_pump_us"
* bank B's first PHI1B rise (its count, so that a run where it never pumps is told apart)
let upb = (v(xdut.phi1b) gt vhc)
let nb = length(upb)
let joins = mean((upb[1,nb-1] - upb[0,nb-2]) gt 0)*(nb - 1)
if joins > 0.5
  meas tran t_join_m when v(xdut.phi1b)=$&vhc rise=1
  let t_join_us = 1e6*(t_join_m - 1e-6)
  echo "t_join_us = $&t_join_us"
end

* tap lag in the climb (R12), as the setpoint deck: at the first CKC edge after VOUT crosses its target, what an
* ideal divider gives the comparator less what it is given, in mV at TAP
meas tran t_cross when v(vout)=$&vtgt_c rise=1
meas tran t_ck when v(xdut.ckc)=$&vhc rise=1 td=$&t_cross
let t_lag = t_ck - 1n
let lag_volts = (0.6/vtgt_c)*v(vout) - 0.6 - v(xdut.tap) + v(xdut.reff)
meas tran lag find lag_volts at=$&t_lag
let tap_lag_mv = 1e3*lag
echo "tap_lag_mv = $&tap_lag_mv"

* the peak is judged only if bank B has pumped and the loop has then stopped for five cycles before the run ends
if (vmax > vtgt_c) & (joins > 0.5) & (t_last_pump < tstop_c - 0.5e-6)
  let vmax_wake = vmax
  echo "vmax_wake = $&vmax_wake"
else
  echo "bankwake: VOUT below its target, bank B never pumped, or no pause of five cycles after the last burst: no vmax_wake"
end
.endc
.end
