model macro: the whole macro from PD falling, for the model's agreement rows (code 2.0 V, 1 uA; BANK = 1 at 2.2 V, 15 uA)
* As benches/wakeup.sp: kit buffers on CLK, PD and CODE, VREF through 10 kOhm, 20 pF and {iload} on VOUT, the
* sequencer through d_cosim without its standard cells (no current figure here). Writes model_macro.raw; the model
* bench takes the set point from it as tonpump/measure.py takes vavg, over whole regulation cycles after READY.
* The model bench sets tstop from the model's READY time and regulation cycle, 5 % added to each, so that the run
* holds READY, the cycle under way and the whole cycles that the window needs; with BANK = 1 that READY time
* counts bank A's climb alone up to the sequencer's BANKEN (its first counted decision above, or 64 cycles).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.include $ROOT/ip/tonpump.spice
.param code=5 iload=1u bank=0
.param tstop=26u

Vdd vdd 0 {vdd}
* 10 MHz, 50 %, 1 ns edges; PD high from t = 0 (every latch starts cleared)
Vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vpd pdi 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vtile vtile 0 {vdd}
Xbclk clk clki vtile 0 sg13g2_buf_2
Xbpd pd pdi vtile 0 sg13g2_buf_2
Xbc2 code2 code2i vtile 0 sg13g2_buf_2
Xbc1 code1 code1i vtile 0 sg13g2_buf_2
Xbc0 code0 code0i vtile 0 sg13g2_buf_2
Vref vrefs 0 0.6
Rref vrefs vref 10k
Vcode2 code2i 0 {vdd*floor(code/4)}
Vcode1 code1i 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0i 0 {vdd*(code - 2*floor(code/2))}
* the BANK pad static through 1 kOhm, as CODE would be (0: bank A alone; 1: bank B once the sequencer joins it)
Rbank banki bank 1k
Vbank banki 0 {vdd*bank}
Xdut vdd 0 clk vref pd code2 code1 code0 bank vout ready tonpump
Cgate vout 0 20p
Iload vout 0 {iload}

* options as benches/wakeup.sp, the same macro from the same PD edge. PD at 0.501 us stopped this deck with
* 'Timestep too small' at 18.87 us
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
.tran 5n {tstop} 0 1n
.control
save v(vout) v(clk) v(xdut.phi1) v(ready) v(pd)
run
let vout = v(vout)
let clk = v(clk)
let phi1 = v(xdut.phi1)
let ready = v(ready)
let pd = v(pd)
write model_macro.raw vout clk phi1 ready pd
.endc
.end
