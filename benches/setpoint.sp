tonpump setpoint: the whole macro regulating from PD falling, then the sequencer's cells on the same inputs
* Figures (tonpump.measure setpoint, over whole regulation cycles after READY): vavg, ripple_pp, idd, efficiency.
* Printed here: vmax_wake, vout_at_ready, tap_lag_mv, t_ready_us and each block's current after READY.
*
* Run length: READY plus 8 regulation cycles (the measure's 6, one before the first starts, one spare).
* READY / longest regulation cycle in us, by corner (told apart by its supply) and code:
*   slow, 1.08 V:  1.5 V  7.55 / 1.1   2.2 V 13.75 / 0.7   2.2 V at 2 uA 14.55 / 0.45
*   typ, 1.2 V:    1.5 V  6.05 / 1.9   2.2 V  9.75 / 1.4   2.0 V  8.55 / 1.5
*   fast, 1.32 V:  1.5 V  5.05 / 2.9   2.2 V  7.75 / 2.2
* With BANK = 1 bank A climbs alone until the first decision above, and from then on each burst moves both
* banks' charge, so a regulation cycle at 1 uA is about twice as long; the cycle average creeps up by 3 to 7 mV
* over the first two-bank cycles, and the measure's window is the run's last 3 whole cycles (MIN_CYCLES_BANK, as
* much charge as 6 of BANK = 0). READY / bank B's first burst / cycle starts after it / end, in us:
*   fast, 1.32 V:  1.5 V  5.15 / 7.41 / 11.81, 17.51, 23.21, ~28.9 / 30 (the ripple row's run)
*   typ, 1.2 V:    2.0 V  8.55 / 8.11 / 9.51, 11.81, 14.51, 17.31, ~20.1 / 22 (the supply-current row's, no cells)
* (no row reads BANK = 1 at slow; a run there ends at 22 us)
.param code=5 iload=1u bank=0
.param tstop={bank > 0.5 ? (vdd < 1.26 ? 22u : 30u) : vdd < 1.14 ? (code < 4 ? 17u : (iload > 1.5u ? 18.5u : 21u)) : vdd < 1.26 ? (code < 4 ? 22.5u : 22u) : (code < 4 ? 29u : 26u)}
.include $ROOT/ip/tonpump.spice
* subcircuit definitions only, for the second circuit below
.include $ROOT/build/rtl/tonpump_seq_cells.spice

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
Vcode2 code2i 0 {vdd*floor(code/4)}
Vcode1 code1i 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0i 0 {vdd*(code - 2*floor(code/2))}
* BANK static, as CODE (0: bank A alone, the locked rows' mode)
Rbank banki bank 1k
Vbank banki 0 {vdd*bank}

* VREF from a 10 kOhm source (the datasheet's bound on the reference's source)
Vref vrefs 0 0.6
Rref vrefs vref 10k

Xdut vdd 0 clk vref pd code2 code1 code0 bank vout ready tonpump

* switch gates: 20 pF and the load current through a probe
Cgate vout 0 20p
Vload vout vl 0
Iload vl 0 {iload}

* cshunt gives the pnpMPA's inner nodes and the d_cosim bridges the 1 fF that a drawn node has, and the 1 ns
* bound keeps steps off the comparator's clock edge: without either, or with a 2 ns bound, runs stopped with
* 'Timestep too small' there or in a pnpMPA
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
.tran 5n {tstop} 0 1n
.csparam vtgt_c={1.5 + 0.1*code}
.csparam vhc={vdd/2}
.csparam code_c={code}
.csparam bank_c={bank}
.control
save v(vout) v(clk) v(xdut.phi1) v(ready) v(pd) i(vdd) i(vload) i(v.xdut.vi_clkgen)
+ i(v.xdut.vi_clkdrv) i(v.xdut.vi_pump) i(v.xdut.vi_park) i(v.xdut.vi_dac) i(v.xdut.vi_comp)
+ v(xdut.tap) v(xdut.reff) v(xdut.ckc) v(xdut.above)
run
let vout = v(vout)
let clk = v(clk)
let phi1 = v(xdut.phi1)
let ready = v(ready)
let pd = v(pd)
let ivdd = -i(vdd)
let iload = i(vload)
write setpoint.raw vout clk phi1 ready pd ivdd iload
wrdata above.txt v(xdut.above)
meas tran t_ready when v(ready)=0.6 rise=1
meas tran vout_at_ready find v(vout) when v(ready)=0.6 rise=1
meas tran vmax_wake max v(vout) from=1u

* tap lag in the climb (R12): at the first CKC edge after VOUT crosses its target, what an ideal divider gives
* the comparator less what it is given, in mV at TAP
meas tran t_cross when v(vout)=$&vtgt_c rise=1
meas tran t_ck when v(xdut.ckc)=$&vhc rise=1 td=$&t_cross
let t_lag = t_ck - 1n
let lag_volts = (0.6/vtgt_c)*v(vout) - 0.6 - v(xdut.tap) + v(xdut.reff)
meas tran lag find lag_volts at=$&t_lag
let tap_lag_mv = 1e3*lag
echo "tap_lag_mv = $&tap_lag_mv"

* each block's current after READY (R6)
meas tran i_clkgen avg i(v.xdut.vi_clkgen) from=t_ready
meas tran i_clkdrv avg i(v.xdut.vi_clkdrv) from=t_ready
meas tran i_pump avg i(v.xdut.vi_pump) from=t_ready
meas tran i_park avg i(v.xdut.vi_park) from=t_ready
meas tran i_dac avg i(v.xdut.vi_dac) from=t_ready
meas tran i_comp avg i(v.xdut.vi_comp) from=t_ready
let t_ready_us = 1e6*t_ready
let i_clkgen_ua = 1e6*i_clkgen
let i_clkdrv_ua = 1e6*i_clkdrv
let i_pump_ua = 1e6*i_pump
let i_park_ua = 1e6*i_park
let i_dac_ua = 1e6*i_dac
let i_comp_ua = 1e6*i_comp
echo "t_ready_us = $&t_ready_us"
echo "i_clkgen_ua = $&i_clkgen_ua"
echo "i_clkdrv_ua = $&i_clkdrv_ua"
echo "i_pump_ua = $&i_pump_ua"
echo "i_park_ua = $&i_park_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "i_comp_ua = $&i_comp_ua"

* At code 2.0 V, the supply-current row's point, the sequencer's standard cells as transistors (R1). d_cosim
* drew nothing from VDD, and the cells change nothing that the loop sees, so they run alone in a second circuit
* on the same CLK, PD and CODE and on the macro's ABOVE, from t = 0 to 2 us after READY, where their clock is
* gated and their current has settled to leakage and CLK's pin: the measure adds their mean from 0.5 us after
* their own READY to the end to the macro's. Their ~670 transistors in the macro run made it 5 times longer.
* Not at BANK = 1: the cells' current does not depend on BANK, and the BANK = 0 run counts them.
if (code_c = 5) & (bank_c = 0)
  let tstop_cells = t_ready + 2e-6
  set tstop_keep = $&tstop_cells
  shell sed -n -e /cells.spice/q -e wcells_header.sp run.sp
  * the deck's BANK for the cells' BANK pin (the header holds it only where a row's at sets it)
  echo .param bank=$&bank_c >> cells_header.sp
  shell cp $ROOT/benches/seqcells.cir $ROOT/build/rtl/tonpump_seq_cells.spice $ROOT/build/rtl/stdcells.spice .
  source seqcells.cir
  save v(c_ready) i(vi_seq)
  tran 5n $tstop_keep
  let ready = v(c_ready)
  let iseq = i(vi_seq)
  write setpoint_cells.raw ready iseq
end
.endc
.end
