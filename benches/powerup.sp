tonpump powerup: VDD ramped from 0 V in tramp with PD high and CLK running (design review R10)
* One ramp a run (the rows' at sets tramp: 1 us and 10 us); figures:
*   dv_peak_mv  peak VDD - VOUT (mV): MPARK's drain (p+ on VDD) over its n-well (VOUT) forward-biased
*   qc_park_pc  collector charge of MPARK's drain PNP into the substrate (pC), XQPARK in tonpump_parksub
*   ic_park_peak_na  its peak collector current (nA)
*   qc_sub_pc   collector charge of every substrate PNP (pC): both banks' diodes and MPARK's drain
*   dv_end_mv   VOUT - VDD 10 us after the ramp's end (mV; R10 asks for 20 mV at most either way)
*
* The sequencer on a ramping supply: the d_cosim bridges of ip/tonpump.spice have thresholds and levels fixed to
* the final VDD, so through them the RTL would read PD low until PD passed 0.66 V, and PARK would be driven to
* the final 1.32 V above a supply still ramping. So this deck builds the macro from its leaves as
* ip/tonpump.spice does, with the sequencer's standard cells from the stock flow (build/rtl/tonpump_seq_cells.spice,
* `make rtl`; the runs in doc/sweeps.md had the Yosys synthesis's cells) on the ramping VDD in place of d_cosim:
* their PARK, RUN and SEL drive the blocks, and PD is VDD itself (PD high while VDD ramps, as the port table
* asks). In the synthesis PD reached RUN (NOR2B with SYNC2) and PARK (its inverse) through two
* gates, with no clock or flop, so they follow the ramping supply as RUN = 0, PARK = 1.
* CLK, CODE and VREF come from the tile's ramping supply too. Each leaf takes VDD directly (no VI_* probes).
.param code=5 tramp=1u
.include $ROOT/build/rtl/tonpump_seq_cells.spice

* supply: 0 V at t = 0, up to {vdd} at tramp
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
* 10 MHz, 50 %, 1 ns edges, at the ramping supply's level
Vck ck 0 pulse(0 1 50n 1n 1n 49n 100n)
Bclk clk 0 v = v(vdd)*v(ck)
Vpd pd vdd 0
Bcode2 code2 0 v = v(vdd)*floor(code/4)
Bcode1 code1 0 v = v(vdd)*(floor(code/2) - 2*floor(code/4))
Bcode0 code0 0 v = v(vdd)*(code - 2*floor(code/2))
Bref vref 0 v = min(0.6, v(vdd))

* ---- the macro, leaf by leaf as in ip/tonpump.spice; the sequencer as cells ----
* BANK low (bank A alone); clkgen's BANK is the cells' BANKEN, as in ip/tonpump.spice
Xseq clk pd above code2 code1 code0 0 park run sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ready banken vdd 0
+ tonpump_seq_cells
Xclkgen clk run above banken ckc p1 p2 p1b p2b vdd 0 tonpump_clkgen
Xclkdrv p1 p2 phi1 phi2 vdd 0 tonpump_clkdrv
Xclkdrvb p1b p2b phi1b phi2b vdd 0 tonpump_clkdrv
Xpump phi1 phi2 vout n1 n2 n3 n4 n5 vdd 0 tonpump_pump
* pumpsub's collectors on their own ground through a probe, for the substrate charge
Xpumpsub vdd n1 n2 n3 n4 n5 vout sub tonpump_pumpsub
Xpumpb phi1b phi2b vout n1b n2b n3b n4b n5b vdd 0 tonpump_pump
Xpumpsubb vdd n1b n2b n3b n4b n5b vout sub tonpump_pumpsub
Xparksub vdd vout sub tonpump_parksub
Vsub sub 0 0
Xreservoir vout 0 tonpump_reservoir
Xpark park vout strtop vdd 0 tonpump_park
Xdac strtop vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tap reff vdd 0 tonpump_dac
Xcomp tap reff ckc above vdd 0 tonpump_comp
* wire loads of the top, as in ip/tonpump.spice
CWVOUT vout 0 50f
CWPHI1 phi1 0 30f
CWPHI2 phi2 0 30f
CWPHI1B phi1b 0 30f
CWPHI2B phi2b 0 30f
CWVOUTB vout 0 25f
* the switch gates: 20 pF, no load current in power-down
Cgate vout 0 20p

* the ramp, then 10 us
.param tstop={tramp + 10.2u}
.tran 5n {tstop}

* the whole-macro decks' options (abstol, vntol, cshunt: see benches/powerdown.sp)
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15
.control
save v(vdd) v(vout) i(vsub) @q.xparksub.xqpark.qpnpmpa[ic]
run
let dv = v(vdd) - v(vout)
meas tran dvmax max dv
let icp = @q.xparksub.xqpark.qpnpmpa[ic]
let t_stop = time[length(time) - 1]
let t_end = t_stop - 0.2e-6
meas tran qpark integ icp from=0 to=$&t_stop
meas tran icmax min icp
meas tran qsub integ i(vsub) from=0 to=$&t_stop
meas tran vdd_end find v(vdd) at=$&t_end
meas tran vout_end find v(vout) at=$&t_end
* a pnp's collector current flows out of its collector: negative in ngspice
let dv_peak_mv = 1e3*dvmax
let qc_park_pc = -1e12*qpark
let ic_park_peak_na = -1e9*icmax
let qc_sub_pc = 1e12*qsub
let dv_end_mv = 1e3*(vout_end - vdd_end)
echo "dv_peak_mv = $&dv_peak_mv"
echo "qc_park_pc = $&qc_park_pc"
echo "ic_park_peak_na = $&ic_park_peak_na"
echo "qc_sub_pc = $&qc_sub_pc"
echo "dv_end_mv = $&dv_end_mv"
.endc
.end
