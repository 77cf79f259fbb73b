tonpump setpoint: the whole macro regulating from PD falling; figures over whole regulation cycles after READY
* Rows: vout_1v5, vout_2v2, vout_2v2_2ua, ripple, idd (code 5, typ); stretch efficiency, ripple_50mv; the
* project's regulation_typ. The deck writes setpoint.raw; `python3 -m tonpump.measure setpoint` (signoff's post)
* prints vavg (V), ripple_pp (mV), idd (uA; at code 2.0 V the sequencer's cells included), efficiency (%) and the number of
* whole regulation cycles it used (at least 10, or the run fails).
* Also printed here for the design review: vmax_wake (max VOUT from PD falling to the end, V; R2: below target
* + 5 %), vout_at_ready (V; R2: READY only after VOUT has reached 98 % of target) and each block's supply current
* from READY to the end (R6; uA).
* Run length: READY plus 13 regulation cycles: the measure's 10, up to one before the first starts, and 2 spare.
* READY / longest cycle (us) from runs of this deck, by corner (told apart by its supply) and code:
*   slow, 1.08 V:  1.5 V  7.55 / 1.1   2.2 V 13.75 / 0.7   2.2 V at 2 uA 14.65 / 0.5
*   typ, 1.2 V:    1.5 V  6.05 / 1.9   2.2 V  9.75 / 1.4   2.0 V (the cells' run) 8.55 / 1.5
*   fast, 1.32 V:  1.5 V  5.05 / 2.9   2.2 V  7.75 / 2.2
* A run too short for 10 cycles fails in the measure; it never passes on fewer.
.param code=5 iload=1u
.param tstop={vdd < 1.14 ? 24u : vdd < 1.26 ? (code < 4 ? 31u : 28u) : (code < 4 ? 43u : 37u)}
.include $ROOT/ip/tonpump.spice

Vdd vdd 0 {vdd}
* 10 MHz, 50 %, 1 ns edges; PD high from t = 0 (every latch starts cleared), falling at 1 us
Vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vpd pdi 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
* the tile's drivers: CLK, PD and CODE through kit buffers on the tile's own supply
Vtile vtile 0 {vdd}
Xbclk clk clki vtile 0 sg13g2_buf_2
Xbpd pd pdi vtile 0 sg13g2_buf_2
Xbc2 code2 code2i vtile 0 sg13g2_buf_2
Xbc1 code1 code1i vtile 0 sg13g2_buf_2
Xbc0 code0 code0i vtile 0 sg13g2_buf_2
* VREF from a 10 kOhm source (the datasheet's bound on the reference's source)
Vref vrefs 0 0.6
Rref vrefs vref 10k
Vcode2 code2i 0 {vdd*floor(code/4)}
Vcode1 code1i 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0i 0 {vdd*(code - 2*floor(code/2))}
Xdut vdd 0 clk vref pd code2 code1 code0 vout ready tonpump
* the sequencer's standard cells as the stock flow places them (logic and clock tree; `make rtl`), as transistors
* on the measured VDD (R1), at code 2.0 V, the point of the supply-current row: the same CLK, PD, CODE and the
* macro's inner ABOVE net, outputs unloaded; d_cosim, which drives the macro, draws nothing. They change nothing
* the loop sees, and their ~670 transistors make a run several times longer (at typ, 28 us: 40 CPU-minutes with
* the Yosys synthesis's ~620, 7 without them at code 2.2 V), so the other codes leave them out: there the figures
* lack only the cells' current, leakage once READY has gated their clock (the powerdown deck gives 0.51 uA at
* fast, 85 C), which the efficiency stretch at code 2.2 V does not count
.if (code == 5)
.include $ROOT/build/rtl/tonpump_seq_cells.spice
Xseqcells clk pd xdut.above code2 code1 code0 c_park c_run c_sel7 c_sel6 c_sel5 c_sel4 c_sel3 c_sel2 c_sel1
+ c_sel0 c_ready vdd_seq 0 tonpump_seq_cells
.else
Rseq_open vdd_seq 0 1e15
.endif
Vi_seq vdd vdd_seq 0
* the switch gates: 20 pF and the load current (through a zero-volt probe)
Cgate vout 0 20p
Vload vout vl 0
Iload vl 0 {iload}

* abstol 100 pA, vntol 10 uV (the currents judged are 1000 times larger) and cshunt 1 fF from every node to
* ground, the least wiring capacitance a drawn node has: without them runs stopped with "Timestep too small" at
* CLK falling edges, at nodes with no capacitance of their own (inside the kit's pnpMPA of pumpsub, in the
* d_cosim bridges); see the design notes. Steps bounded to 2 ns: the setpoint run at slow, code 2.2 V, 2 uA
* stopped with 'Timestep too small' at a pumpsub pnpMPA at 4.17 us without it; reltol 5e-5: with 1e-4 and the
* bound, typ and slow at code 1.5 V stopped the same way at 8.07 and 6.67 us (design notes)
.option method=gear reltol=5e-5 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
.tran 5n {tstop} 0 2n
.csparam vtgt_c={1.5 + 0.1*code}
.csparam vhc={vdd/2}
.control
save v(vout) v(clk) v(xdut.phi1) v(ready) v(pd) i(vdd) i(vload) i(vi_seq) i(v.xdut.vi_clkgen)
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
meas tran t_ready when v(ready)=0.6 rise=1
meas tran vout_at_ready find v(vout) when v(ready)=0.6 rise=1
meas tran vmax_wake max v(vout) from=1u
* R12: the tap's lag in the climb, at the first CKC rising edge after VOUT crosses its target: what an ideal
* divider gives the comparator there, fraction x VOUT - VREF, less what it is given, TAP - REFF (mV at TAP);
* and VOUT when ABOVE first rises
meas tran t_cross when v(vout)=$&vtgt_c rise=1
meas tran t_ck when v(xdut.ckc)=$&vhc rise=1 td=$&t_cross
let t_lag = t_ck - 1n
let lagv = (0.6/vtgt_c)*v(vout) - 0.6 - v(xdut.tap) + v(xdut.reff)
meas tran lag find lagv at=$&t_lag
meas tran t_above when v(xdut.above)=$&vhc rise=1 td=1u
meas tran vout_at_above find v(vout) at=$&t_above
let tap_lag_mv = 1e3*lag
echo "tap_lag_mv = $&tap_lag_mv"
meas tran i_seq avg i(vi_seq) from=t_ready
meas tran i_clkgen avg i(v.xdut.vi_clkgen) from=t_ready
meas tran i_clkdrv avg i(v.xdut.vi_clkdrv) from=t_ready
meas tran i_pump avg i(v.xdut.vi_pump) from=t_ready
meas tran i_park avg i(v.xdut.vi_park) from=t_ready
meas tran i_dac avg i(v.xdut.vi_dac) from=t_ready
meas tran i_comp avg i(v.xdut.vi_comp) from=t_ready
let t_ready_us = 1e6*t_ready
let i_seq_ua = 1e6*i_seq
let i_clkgen_ua = 1e6*i_clkgen
let i_clkdrv_ua = 1e6*i_clkdrv
let i_pump_ua = 1e6*i_pump
let i_park_ua = 1e6*i_park
let i_dac_ua = 1e6*i_dac
let i_comp_ua = 1e6*i_comp
echo "t_ready_us = $&t_ready_us"
echo "i_seq_ua = $&i_seq_ua"
echo "i_clkgen_ua = $&i_clkgen_ua"
echo "i_clkdrv_ua = $&i_clkdrv_ua"
echo "i_pump_ua = $&i_pump_ua"
echo "i_park_ua = $&i_park_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "i_comp_ua = $&i_comp_ua"
.endc
.end
