tonpump setpoint: the whole macro regulating from PD falling; figures over whole regulation cycles after READY
* Rows: vout_1v5, vout_2v2, vout_2v2_2ua, ripple, idd (code 5, typ); stretch efficiency, ripple_50mv.
* The deck writes setpoint.raw; `python3 -m tonpump.measure setpoint` (signoff's post) prints vavg (V),
* ripple_pp (mV), idd (uA, the sequencer's cells included), efficiency (%), and the regulation cycles it used.
* Also printed here (design review): vmax_after_wake (max VOUT after READY, V; R2: below target + 5 %),
* vout_at_ready (V; R2: READY only after VOUT has reached 98 % of target) and each block's supply current
* over the last 10 us (R6; uA).
.param code=5 iload=1u
.param vtarget={1.5 + 0.1*code}
.include $ROOT/ip/tonpump.spice
.include $ROOT/build/rtl/tonpump_seq_cells.spice

Vdd vdd 0 {vdd}
* 10 MHz, 50 %, 1 ns edges; PD high from t = 0 (every latch starts cleared), falling at 1 us
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vref vref 0 0.6
Vcode2 code2 0 {vdd*floor(code/4)}
Vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
Xdut vdd 0 clk vref pd code2 code1 code0 vout ready tonpump
* the switch gates: 20 pF and the load current (through a zero-volt probe)
Cgate vout 0 20p
Vload vout vl 0
Iload vl 0 {iload}

.option method=gear reltol=1e-4
.tran 1n 40u
.control
save v(vout) v(clk) v(xdut.phi1) v(ready) v(pd) i(vdd) i(vload) i(xdut.vi_seq) i(xdut.vi_clkgen)
+ i(xdut.vi_clkdrv) i(xdut.vi_pump) i(xdut.vi_park) i(xdut.vi_dac) i(xdut.vi_comp)
run
let vout = v(vout)
let clk = v(clk)
let phi1 = v(xdut.phi1)
let ready = v(ready)
let pd = v(pd)
let ivdd = -i(vdd)
let iload = i(vload)
write setpoint.raw vout clk phi1 ready pd ivdd iload
meas tran t_ready when v(ready)=0.6 rise=1
meas tran vout_at_ready find v(vout) when v(ready)=0.6 rise=1
meas tran vmax_after_wake max v(vout) from=t_ready to=40u
let i_seq = -1e6*mean(i(xdut.vi_seq)[length(time)-1000:length(time)-1])
meas tran i_seq_ua avg i(xdut.vi_seq) from=30u to=40u
meas tran i_clkgen_ua avg i(xdut.vi_clkgen) from=30u to=40u
meas tran i_clkdrv_ua avg i(xdut.vi_clkdrv) from=30u to=40u
meas tran i_pump_ua avg i(xdut.vi_pump) from=30u to=40u
meas tran i_park_ua avg i(xdut.vi_park) from=30u to=40u
meas tran i_dac_ua avg i(xdut.vi_dac) from=30u to=40u
meas tran i_comp_ua avg i(xdut.vi_comp) from=30u to=40u
.endc
.end
