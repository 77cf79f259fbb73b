tonpump powerdown: supply current with PD high, CLK running, the load current source removed
* Row: idd_pd (uA; the specification states it at fast, 85 C, 1.32 V). The sequencer's standard cells, as the
* stock flow places them (`make rtl`), stand on the measured VDD as transistors (R1): their clock is gated off at
* its root while PD is high, so only CLK's own input pin toggles. The current is taken from a transient, never
* from an operating point (a failed one would silently become a transient and leave latches undefined): PD is high
* from t = 0 and the mean is over 2 to 4 us, whole CLK cycles (20), after the start has settled.
.param code=5 bank=0
.include $ROOT/ip/tonpump.spice
.include $ROOT/build/rtl/tonpump_seq_cells.spice

Vdd vdd 0 {vdd}
Vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vpd pdi 0 {vdd}
* the tile's drivers: CLK, PD and CODE through kit buffers on the tile's own supply
Vtile vtile 0 {vdd}
Xbclk clk clki vtile 0 sg13g2_buf_2
Xbpd pd pdi vtile 0 sg13g2_buf_2
Xbc2 code2 code2i vtile 0 sg13g2_buf_2
Xbc1 code1 code1i vtile 0 sg13g2_buf_2
Xbc0 code0 code0i vtile 0 sg13g2_buf_2
Xbbank bank banki vtile 0 sg13g2_buf_2
* VREF from a 10 kOhm source (the datasheet's bound on the reference's source)
Vref vrefs 0 0.6
Rref vrefs vref 10k
Vcode2 code2i 0 {vdd*floor(code/4)}
Vcode1 code1i 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0i 0 {vdd*(code - 2*floor(code/2))}
* BANK (0: bank A alone, the locked row's mode)
Vbank banki 0 {vdd*bank}
Xdut vdd 0 clk vref pd code2 code1 code0 bank vout ready tonpump
Xseqcells clk pd xdut.above code2 code1 code0 bank c_park c_run c_sel7 c_sel6 c_sel5 c_sel4 c_sel3 c_sel2 c_sel1
+ c_sel0 c_ready c_banken vdd_seq 0 tonpump_seq_cells
Vi_seq vdd vdd_seq 0
* the switch gates only: no load current source in power-down
Cgate vout 0 20p

* abstol 100 pA, vntol 10 uV (the currents judged are 1000 times larger) and cshunt 1 fF from every node to
* ground, the least wiring capacitance a drawn node has: without them runs stopped with "Timestep too small" at
* CLK falling edges, at nodes with no capacitance of their own (inside the kit's pnpMPA of pumpsub, in the
* d_cosim bridges); see the design notes
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
.tran 5n 4u
.control
save v(vout) i(vdd) i(vi_seq) i(v.xdut.vi_clkgen) i(v.xdut.vi_clkdrv) i(v.xdut.vi_pump) i(v.xdut.vi_park)
+ i(v.xdut.vi_dac) i(v.xdut.vi_comp)
run
* each block's share, as the setpoint deck's R6 currents (a flattened source is named v.xdut.vi_*)
meas tran iclkgen avg i(v.xdut.vi_clkgen) from=2u to=4u
meas tran iclkdrv avg i(v.xdut.vi_clkdrv) from=2u to=4u
meas tran ipump avg i(v.xdut.vi_pump) from=2u to=4u
meas tran ipark avg i(v.xdut.vi_park) from=2u to=4u
meas tran idac avg i(v.xdut.vi_dac) from=2u to=4u
meas tran icomp avg i(v.xdut.vi_comp) from=2u to=4u
let i_clkgen_pd_ua = 1e6*iclkgen
let i_clkdrv_pd_ua = 1e6*iclkdrv
let i_pump_pd_ua = 1e6*ipump
let i_park_pd_ua = 1e6*ipark
let i_dac_pd_ua = 1e6*idac
let i_comp_pd_ua = 1e6*icomp
echo "i_clkgen_pd_ua = $&i_clkgen_pd_ua"
echo "i_clkdrv_pd_ua = $&i_clkdrv_pd_ua"
echo "i_pump_pd_ua = $&i_pump_pd_ua"
echo "i_park_pd_ua = $&i_park_pd_ua"
echo "i_dac_pd_ua = $&i_dac_pd_ua"
echo "i_comp_pd_ua = $&i_comp_pd_ua"
meas tran ivdd avg i(vdd) from=2u to=4u
meas tran iseq avg i(vi_seq) from=2u to=4u
meas tran vout_pd avg v(vout) from=2u to=4u
let idd_pd = -1e6*ivdd
let i_seq_pd_ua = 1e6*iseq
echo "idd_pd = $&idd_pd"
echo "i_seq_pd_ua = $&i_seq_pd_ua"
.endc
.end
