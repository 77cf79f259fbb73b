tonpump clkstop: CLK stopped after READY, held low or held high, while the whole macro regulates at code 2.2 V
* The macro wakes from PD falling at 1 us (READY at ~9.75 us at typ) and regulates; CLK's last edge comes at
* 13.0 us (clk_level = 0: held low after a falling edge) or 13.05 us (clk_level = 1: held high after a rising
* edge), and the run goes on 20 us from there. The sequencer acts through d_cosim: no cells, no current figure.
* Prints (us, V, mV): t_ready_us, t_stop_us (the last CLK edge, 50 %), vout_at_stop, vout_end (20 us after the
* stop), droop_mv (vout_at_stop - vout_end), droop_rate_mv_us (over the first 5 us after the stop), t_leave_us
* (from the stop until VOUT falls below -4 % of 2.2 V; 20 when it stays above), ready_end, phi1_end, phi2_end,
* ckc_end (levels at the end).
.param code=7 iload=1u clk_level=0
.param t_stop={clk_level > 0.5 ? 13.0505u : 13.0005u}
.param t_switch={clk_level > 0.5 ? 13.075u : 13.025u}
.param tstop={t_stop + 20.1u}
.include $ROOT/ip/tonpump.spice

Vdd vdd 0 {vdd}
* 10 MHz, 50 %, 1 ns edges until t_switch, a point inside the held level's own half: no step at the switch
Vclkp clkp 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Bclk clki 0 V = time < {t_switch} ? v(clkp) : {clk_level*vdd}
* PD high from t = 0 (every latch starts cleared), falling at 1 us
Vpd pdi 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* the tile's drivers: CLK, PD and CODE through kit buffers on the tile's own supply
Vtile vtile 0 {vdd}
Xbclk clk clki vtile 0 sg13g2_buf_2
Xbpd pd pdi vtile 0 sg13g2_buf_2
Xbc2 code2 code2i vtile 0 sg13g2_buf_2
Xbc1 code1 code1i vtile 0 sg13g2_buf_2
Xbc0 code0 code0i vtile 0 sg13g2_buf_2
Vcode2 code2i 0 {vdd*floor(code/4)}
Vcode1 code1i 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0i 0 {vdd*(code - 2*floor(code/2))}

* VREF from a 10 kOhm source
Vref vrefs 0 0.6
Rref vrefs vref 10k

* BANK tied low: bank A alone
Rbank bank 0 1k
Xdut vdd 0 clk vref pd code2 code1 code0 bank vout ready tonpump

* switch gates: 20 pF and the load current
Cgate vout 0 20p
Iload vout 0 {iload}

* as the setpoint deck: without cshunt, reltol 5e-5 and the 2 ns bound, runs stopped with 'Timestep too small'
.option method=gear reltol=5e-5 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
.tran 5n {tstop} 0 2n
.csparam t_stop_c={t_stop}
.csparam t_end_c={t_stop + 20u}
.csparam t_rate_c={t_stop + 5u}
.csparam vlow_c={0.96*(1.5 + 0.1*code)}
.control
save v(vout) v(ready) v(clk) v(xdut.phi1) v(xdut.phi2) v(xdut.ckc)
run
* meas prints each of its own figures; the others are echoed below
meas tran t_ready when v(ready)=0.6 rise=1
meas tran vout_at_stop find v(vout) at=$&t_stop_c
meas tran vout_rate find v(vout) at=$&t_rate_c
meas tran vout_end find v(vout) at=$&t_end_c
meas tran ready_end find v(ready) at=$&t_end_c
meas tran phi1_end find v(xdut.phi1) at=$&t_end_c
meas tran phi2_end find v(xdut.phi2) at=$&t_end_c
meas tran ckc_end find v(xdut.ckc) at=$&t_end_c
* VOUT below -4 % of target after the stop: the crossing, or the window's end when it stays above
meas tran vout_min min v(vout) from=$&t_stop_c to=$&t_end_c
let t_leave = t_end_c
if vout_min < vlow_c
  meas tran t_cross when v(vout)=$&vlow_c fall=1 td=$&t_stop_c
  let t_leave = t_cross
end
let t_ready_us = 1e6*t_ready
let t_stop_us = 1e6*t_stop_c
let droop_mv = 1e3*(vout_at_stop - vout_end)
let droop_rate_mv_us = 1e3*(vout_at_stop - vout_rate)/5
let t_leave_us = 1e6*(t_leave - t_stop_c)
echo "t_ready_us = $&t_ready_us"
echo "t_stop_us = $&t_stop_us"
echo "droop_mv = $&droop_mv"
echo "droop_rate_mv_us = $&droop_rate_mv_us"
echo "t_leave_us = $&t_leave_us"
let vout = v(vout)
let clk = v(clk)
let ready = v(ready)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
write clkstop.raw vout clk ready phi1 phi2
.endc
.end
