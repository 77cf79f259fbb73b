tonpump wakeup: the whole macro from PD falling at code 2.0 V, until the cycle-averaged output stays in 2 %
* Row: wakeup (t_wake, us). The deck writes wakeup.raw; `python3 -m tonpump.measure wakeup` (signoff's post)
* prints t_wake: from PD falling to the start of the first regulation cycle after which every cycle-averaged
* VOUT lies within 2 % of the final value (the mean of the last 10 us), and vfinal (V).
* The sequencer acts through d_cosim; its standard cells are not needed here (no current figure).
.param code=5 iload=1u bank=0
.param tstop={vdd < 1.14 ? 21u : vdd < 1.26 ? 19u : 18u}
.include $ROOT/ip/tonpump.spice

Vdd vdd 0 {vdd}
* 10 MHz, 50 %, 1 ns edges; PD high from t = 0 (every latch starts cleared), falling at 1 us
Vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vpd pdi 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
* the tile's drivers: CLK and PD through kit buffers on the tile's own supply, the static CODE through 1 kOhm
Vtile vtile 0 {vdd}
Xbclk clk clki vtile 0 sg13g2_buf_2
Xbpd pd pdi vtile 0 sg13g2_buf_2
Rc2 code2i code2 1k
Rc1 code1i code1 1k
Rc0 code0i code0 1k
* VREF from a 10 kOhm source (the datasheet's bound on the reference's source)
Vref vrefs 0 0.6
Rref vrefs vref 10k
Vcode2 code2i 0 {vdd*floor(code/4)}
Vcode1 code1i 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0i 0 {vdd*(code - 2*floor(code/2))}
* BANK static, as CODE (0: bank A alone, the locked rows' mode)
Rbank banki bank 1k
Vbank banki 0 {vdd*bank}
Xdut vdd 0 clk vref pd code2 code1 code0 bank vout ready tonpump
* the switch gates: 20 pF and the load current
Cgate vout 0 20p
Iload vout 0 {iload}

* cshunt gives the pnpMPA's inner nodes and the d_cosim bridges the 1 fF that a drawn node has, and the 1 ns
* bound keeps steps off the comparator's clock edge: without either, or with a 2 ns bound, runs stopped with
* 'Timestep too small' there or in a pnpMPA
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
* long enough for the measure's final value, the mean of the last 10 us, to start after the wake-up
.tran 5n {tstop} 0 1n
.control
save v(vout) v(clk) v(xdut.phi1) v(ready) v(pd)
run
let vout = v(vout)
let clk = v(clk)
let phi1 = v(xdut.phi1)
let ready = v(ready)
let pd = v(pd)
write wakeup.raw vout clk phi1 ready pd
meas tran t_ready when v(ready)=0.6 rise=1
let t_ready_us = t_ready*1e6
echo "t_ready_us = $&t_ready_us"
.endc
.end
