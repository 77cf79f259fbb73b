tonpump stress: the largest voltages across every device, over a wake-up at code 2.2 V and PD rising after it
* Figures (V): the largest |VGS|, |VGD| and |VDS| over the run of every lv and every hv device of the macro
* (lv_vgs, lv_vgd, lv_vds, hv_vgs, hv_vgd, hv_vds), and the pump diodes' largest reverse bias, drain over
* source (vrev; each bank's as vrev_a, vrev_b). With BANK low, bank B idles and its devices are checked too: with
* BANK high it pumps in phase with bank A, on the same nodes' steps, so bank A's figures stand for it, and its
* first edge after a long idle is the idlebank bench's (R21). Ratings: SG13G2 Process Specification, sections 2.1
* to 2.5.
* The device lists below hold each device's drain, gate and source nets, from ip/ and the drawn blocks'
* extracted netlists (same nets); they must follow any change of a block's devices. The sequencer's standard
* cells are left out: they sit between VDD and VSS only, and here the sequencer acts through d_cosim.
* The hv model cards' SOA limits (VDB_MAX = VSB_MAX = 1.6 V) disagree with the specification's 12 V junction
* breakdown, so ngspice's SOA warnings are no rating check; this deck is.
.param code=7 iload=1u
* PD rises 2.25 us after READY (7.75 us at fast, 9.75 typ, 13.75 slow at code 2.2 V), past the first regulation
* cycle after it; the run ends 1.5 us later, the output parked
.param tpd={vdd < 1.14 ? 16u : vdd < 1.26 ? 12u : 10u}
.include $ROOT/ip/tonpump.spice

Vdd vdd 0 {vdd}
* VSS as a net of its own, so that device lists can name it
Vss vss 0 0
* 10 MHz, 50 %, 1 ns edges; PD high from t = 0 (every latch starts cleared), falling at 1 us, rising at tpd
Vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vpd pdi 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 {tpd} 0 {tpd + 1n} {vdd})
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
* VREF from a 10 kOhm source (the datasheet's bound on the reference's source)
Vref vrefs 0 0.6
Rref vrefs vref 10k
* BANK tied low: bank A alone
Rbank bank vss 1k
Xdut vdd vss clk vref pd code2 code1 code0 bank vout ready tonpump
* the switch gates: 20 pF and the load current
Cgate vout 0 20p
Iload vout 0 {iload}

* the wakeup deck's options (the design notes give their reasons)
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
.tran 5n {tpd + 1.5u} 0 2n
.csparam tparked={tpd + 1.4u}
.csparam half={vdd/2}
.control
save v(ready) v(pd) v(clk) v(vdd) v(vout) v(vss) v(xdut.above) v(xdut.ckc) v(xdut.n1) v(xdut.n2) v(xdut.n3)
+ v(xdut.n4) v(xdut.n5) v(xdut.p1) v(xdut.p2) v(xdut.park) v(xdut.phi1) v(xdut.phi2) v(xdut.reff) v(xdut.run)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.strtop) v(xdut.tap) v(xdut.xclkdrv.a1) v(xdut.xclkdrv.a2) v(xdut.xclkdrv.an) v(xdut.xclkdrv.ap)
+ v(xdut.xclkdrv.b1) v(xdut.xclkdrv.b2) v(xdut.xclkdrv.bn) v(xdut.xclkdrv.bp) v(xdut.xclkgen.a) v(xdut.xclkgen.b)
+ v(xdut.xclkgen.dly) v(xdut.xclkgen.g_x) v(xdut.xclkgen.gb0) v(xdut.xclkgen.gk) v(xdut.xclkgen.l1_n)
+ v(xdut.xclkgen.l1_p) v(xdut.xclkgen.l1_x) v(xdut.xclkgen.l1n) v(xdut.xclkgen.l2_n) v(xdut.xclkgen.l2_p)
+ v(xdut.xclkgen.l2_x) v(xdut.xclkgen.l2n) v(xdut.xclkgen.n1) v(xdut.xclkgen.n1_a) v(xdut.xclkgen.n1_b)
+ v(xdut.xclkgen.n1_c) v(xdut.xclkgen.n1b) v(xdut.xclkgen.n2) v(xdut.xclkgen.n2_a) v(xdut.xclkgen.n2_b)
+ v(xdut.xclkgen.n2_c) v(xdut.xclkgen.n2b) v(xdut.xclkgen.x) v(xdut.xclkgen.xf) v(xdut.xcomp.lna) v(xdut.xcomp.lnb)
+ v(xdut.xcomp.lq) v(xdut.xcomp.lqb) v(xdut.xcomp.lqd) v(xdut.xcomp.on) v(xdut.xcomp.onb) v(xdut.xcomp.op)
+ v(xdut.xcomp.opb) v(xdut.xcomp.rb) v(xdut.xcomp.sb) v(xdut.xcomp.sn) v(xdut.xcomp.sp) v(xdut.xcomp.tl)
+ v(xdut.xdac.sb0) v(xdut.xdac.sb1) v(xdut.xdac.sb2) v(xdut.xdac.sb3) v(xdut.xdac.sb4) v(xdut.xdac.sb5)
+ v(xdut.xdac.sb6) v(xdut.xdac.sb7) v(xdut.xpark.fg) v(xdut.xpark.parkb) v(xdut.xpark.pg) v(xdut.xdac.xmain.t0)
+ v(xdut.xdac.xmain.t1) v(xdut.xdac.xmain.t2) v(xdut.xdac.xmain.t3) v(xdut.xdac.xmain.t4) v(xdut.xdac.xmain.t5)
+ v(xdut.xdac.xmain.t6) v(xdut.xdac.xmain.t7) v(xdut.xdac.xreplica.t0) v(xdut.xdac.xreplica.t1)
+ v(xdut.xdac.xreplica.t2) v(xdut.xdac.xreplica.t3) v(xdut.xdac.xreplica.t4) v(xdut.xdac.xreplica.t5)
+ v(xdut.xdac.xreplica.t6) v(xdut.xdac.xreplica.t7)
+ v(xdut.banken) v(xdut.p1b) v(xdut.p2b) v(xdut.phi1b) v(xdut.phi2b) v(xdut.n1b) v(xdut.n2b) v(xdut.n3b) v(xdut.n4b)
+ v(xdut.n5b) v(xdut.xclkgen.bankn) v(xdut.xclkgen.lb_p1) v(xdut.xclkgen.lb_p2) v(xdut.xclkgen.ab)
+ v(xdut.xclkgen.lb_n) v(xdut.xclkgen.l1bn) v(xdut.xclkgen.lb_x) v(xdut.xclkgen.mb_p) v(xdut.xclkgen.bb)
+ v(xdut.xclkgen.mb_n) v(xdut.xclkgen.l2bn) v(xdut.xclkgen.mb_x) v(xdut.xclkgen.nb1_a) v(xdut.xclkgen.nb1_b)
+ v(xdut.xclkgen.nb1_c) v(xdut.xclkgen.nb1) v(xdut.xclkgen.nb1b) v(xdut.xclkgen.nb2_a) v(xdut.xclkgen.nb2_b)
+ v(xdut.xclkgen.nb2_c) v(xdut.xclkgen.nb2) v(xdut.xclkgen.nb2b) v(xdut.xclkdrvb.a1) v(xdut.xclkdrvb.a2)
+ v(xdut.xclkdrvb.an) v(xdut.xclkdrvb.ap) v(xdut.xclkdrvb.b1) v(xdut.xclkdrvb.b2) v(xdut.xclkdrvb.bn)
+ v(xdut.xclkdrvb.bp)
run

* drain, gate and source of every device, a line each, block by block as in the netlists
set lv = ( )
* clkgen: gated clock, CKC delay, pump-enable latches and phase NORs, XG1 to XP10
set lv = ( $lv
+ xdut.xclkgen.gb0 clk vdd
+ xdut.xclkgen.gb0 xdut.run vdd
+ xdut.xclkgen.gb0 xdut.run xdut.xclkgen.g_x
+ xdut.xclkgen.g_x clk vss
+ xdut.xclkgen.gk xdut.xclkgen.gb0 vdd
+ xdut.xclkgen.gk xdut.xclkgen.gb0 vss
+ xdut.xclkgen.dly xdut.xclkgen.gb0 vss
+ xdut.xclkgen.x xdut.xclkgen.gk vdd
+ xdut.xclkgen.x xdut.xclkgen.dly xdut.xclkgen.xf
+ xdut.xclkgen.xf xdut.xclkgen.gk vss
+ xdut.ckc xdut.xclkgen.x vdd
+ xdut.ckc xdut.xclkgen.x vss
+ xdut.xclkgen.l1_p xdut.above vdd
+ xdut.xclkgen.a xdut.xclkgen.gb0 xdut.xclkgen.l1_p
+ xdut.xclkgen.a xdut.xclkgen.gk xdut.xclkgen.l1_n
+ xdut.xclkgen.l1_n xdut.above vss
+ xdut.xclkgen.l1n xdut.xclkgen.a vdd
+ xdut.xclkgen.l1n xdut.run vdd
+ xdut.xclkgen.l1n xdut.xclkgen.a xdut.xclkgen.l1_x
+ xdut.xclkgen.l1_x xdut.run vss
+ xdut.xclkgen.a xdut.xclkgen.l1n vdd
+ xdut.xclkgen.a xdut.xclkgen.l1n vss
+ xdut.xclkgen.l2_p xdut.xclkgen.l1n vdd
+ xdut.xclkgen.b xdut.xclkgen.gk xdut.xclkgen.l2_p
+ xdut.xclkgen.b xdut.xclkgen.gb0 xdut.xclkgen.l2_n
+ xdut.xclkgen.l2_n xdut.xclkgen.l1n vss
+ xdut.xclkgen.l2n xdut.xclkgen.b vdd
+ xdut.xclkgen.l2n xdut.run vdd
+ xdut.xclkgen.l2n xdut.xclkgen.b xdut.xclkgen.l2_x
+ xdut.xclkgen.l2_x xdut.run vss
+ xdut.xclkgen.b xdut.xclkgen.l2n vdd
+ xdut.xclkgen.b xdut.xclkgen.l2n vss
+ xdut.xclkgen.n1_a xdut.p2 vdd
+ xdut.xclkgen.n1_b xdut.xclkgen.gk xdut.xclkgen.n1_a
+ xdut.xclkgen.n1_c xdut.xclkgen.l1n xdut.xclkgen.n1_b
+ xdut.xclkgen.n1 xdut.xclkgen.gk vss
+ xdut.xclkgen.n1 xdut.xclkgen.l1n vss
+ xdut.xclkgen.n1 xdut.p2 vss
+ xdut.xclkgen.n1b xdut.xclkgen.n1 vdd
+ xdut.xclkgen.n1b xdut.xclkgen.n1 vss
+ xdut.p1 xdut.xclkgen.n1b vdd
+ xdut.p1 xdut.xclkgen.n1b vss
+ xdut.xclkgen.n2_a xdut.p1 vdd
+ xdut.xclkgen.n2_b xdut.xclkgen.gb0 xdut.xclkgen.n2_a
+ xdut.xclkgen.n2_c xdut.xclkgen.l2n xdut.xclkgen.n2_b
+ xdut.xclkgen.n2 xdut.xclkgen.gb0 vss
+ xdut.xclkgen.n2 xdut.xclkgen.l2n vss
+ xdut.xclkgen.n2 xdut.p1 vss
+ xdut.xclkgen.n2b xdut.xclkgen.n2 vdd
+ xdut.xclkgen.n2b xdut.xclkgen.n2 vss
+ xdut.p2 xdut.xclkgen.n2b vdd
+ xdut.p2 xdut.xclkgen.n2b vss
+ )
* clkgen, bank B's phases: BANK's inverter, the L1B/L2B pair and the phase NORs, XK1 to XPB10
set lv = ( $lv
+ xdut.xclkgen.bankn xdut.banken vdd
+ xdut.xclkgen.bankn xdut.banken vss
+ xdut.xclkgen.lb_p1 xdut.above vdd
+ xdut.xclkgen.lb_p2 xdut.xclkgen.bankn xdut.xclkgen.lb_p1
+ xdut.xclkgen.ab xdut.xclkgen.gb0 xdut.xclkgen.lb_p2
+ xdut.xclkgen.ab xdut.xclkgen.gk xdut.xclkgen.lb_n
+ xdut.xclkgen.lb_n xdut.above vss
+ xdut.xclkgen.lb_n xdut.xclkgen.bankn vss
+ xdut.xclkgen.l1bn xdut.xclkgen.ab vdd
+ xdut.xclkgen.l1bn xdut.run vdd
+ xdut.xclkgen.l1bn xdut.xclkgen.ab xdut.xclkgen.lb_x
+ xdut.xclkgen.lb_x xdut.run vss
+ xdut.xclkgen.ab xdut.xclkgen.l1bn vdd
+ xdut.xclkgen.ab xdut.xclkgen.l1bn vss
+ xdut.xclkgen.mb_p xdut.xclkgen.l1bn vdd
+ xdut.xclkgen.bb xdut.xclkgen.gk xdut.xclkgen.mb_p
+ xdut.xclkgen.bb xdut.xclkgen.gb0 xdut.xclkgen.mb_n
+ xdut.xclkgen.mb_n xdut.xclkgen.l1bn vss
+ xdut.xclkgen.l2bn xdut.xclkgen.bb vdd
+ xdut.xclkgen.l2bn xdut.run vdd
+ xdut.xclkgen.l2bn xdut.xclkgen.bb xdut.xclkgen.mb_x
+ xdut.xclkgen.mb_x xdut.run vss
+ xdut.xclkgen.bb xdut.xclkgen.l2bn vdd
+ xdut.xclkgen.bb xdut.xclkgen.l2bn vss
+ xdut.xclkgen.nb1_a xdut.p2b vdd
+ xdut.xclkgen.nb1_b xdut.xclkgen.gk xdut.xclkgen.nb1_a
+ xdut.xclkgen.nb1_c xdut.xclkgen.l1bn xdut.xclkgen.nb1_b
+ xdut.xclkgen.nb1 xdut.xclkgen.gk vss
+ xdut.xclkgen.nb1 xdut.xclkgen.l1bn vss
+ xdut.xclkgen.nb1 xdut.p2b vss
+ xdut.xclkgen.nb1b xdut.xclkgen.nb1 vdd
+ xdut.xclkgen.nb1b xdut.xclkgen.nb1 vss
+ xdut.p1b xdut.xclkgen.nb1b vdd
+ xdut.p1b xdut.xclkgen.nb1b vss
+ xdut.xclkgen.nb2_a xdut.p1b vdd
+ xdut.xclkgen.nb2_b xdut.xclkgen.gb0 xdut.xclkgen.nb2_a
+ xdut.xclkgen.nb2_c xdut.xclkgen.l2bn xdut.xclkgen.nb2_b
+ xdut.xclkgen.nb2 xdut.xclkgen.gb0 vss
+ xdut.xclkgen.nb2 xdut.xclkgen.l2bn vss
+ xdut.xclkgen.nb2 xdut.p1b vss
+ xdut.xclkgen.nb2b xdut.xclkgen.nb2 vdd
+ xdut.xclkgen.nb2b xdut.xclkgen.nb2 vss
+ xdut.p2b xdut.xclkgen.nb2b vdd
+ xdut.p2b xdut.xclkgen.nb2b vss
+ )
* clkdrv (extracted): both chains, XA1N to XB4P
set lv = ( $lv
+ xdut.xclkdrv.a1 xdut.p1 vss
+ xdut.xclkdrv.a1 xdut.p1 vdd
+ xdut.xclkdrv.a2 xdut.xclkdrv.a1 vss
+ xdut.xclkdrv.a2 xdut.xclkdrv.a1 vdd
+ xdut.xclkdrv.an xdut.xclkdrv.a2 vss
+ xdut.xclkdrv.an xdut.xclkdrv.a2 vdd
+ xdut.xclkdrv.ap xdut.xclkdrv.a2 vss
+ xdut.xclkdrv.ap xdut.xclkdrv.a2 vdd
+ xdut.phi1 xdut.xclkdrv.an vss
+ xdut.phi1 xdut.xclkdrv.ap vdd
+ xdut.xclkdrv.b1 xdut.p2 vss
+ xdut.xclkdrv.b1 xdut.p2 vdd
+ xdut.xclkdrv.b2 xdut.xclkdrv.b1 vss
+ xdut.xclkdrv.b2 xdut.xclkdrv.b1 vdd
+ xdut.xclkdrv.bn xdut.xclkdrv.b2 vss
+ xdut.xclkdrv.bn xdut.xclkdrv.b2 vdd
+ xdut.xclkdrv.bp xdut.xclkdrv.b2 vss
+ xdut.xclkdrv.bp xdut.xclkdrv.b2 vdd
+ xdut.phi2 xdut.xclkdrv.bn vss
+ xdut.phi2 xdut.xclkdrv.bp vdd
+ )
* bank B's clkdrv (extracted), as bank A's
set lv = ( $lv
+ xdut.xclkdrvb.a1 xdut.p1b vss
+ xdut.xclkdrvb.a1 xdut.p1b vdd
+ xdut.xclkdrvb.a2 xdut.xclkdrvb.a1 vss
+ xdut.xclkdrvb.a2 xdut.xclkdrvb.a1 vdd
+ xdut.xclkdrvb.an xdut.xclkdrvb.a2 vss
+ xdut.xclkdrvb.an xdut.xclkdrvb.a2 vdd
+ xdut.xclkdrvb.ap xdut.xclkdrvb.a2 vss
+ xdut.xclkdrvb.ap xdut.xclkdrvb.a2 vdd
+ xdut.phi1b xdut.xclkdrvb.an vss
+ xdut.phi1b xdut.xclkdrvb.ap vdd
+ xdut.xclkdrvb.b1 xdut.p2b vss
+ xdut.xclkdrvb.b1 xdut.p2b vdd
+ xdut.xclkdrvb.b2 xdut.xclkdrvb.b1 vss
+ xdut.xclkdrvb.b2 xdut.xclkdrvb.b1 vdd
+ xdut.xclkdrvb.bn xdut.xclkdrvb.b2 vss
+ xdut.xclkdrvb.bn xdut.xclkdrvb.b2 vdd
+ xdut.xclkdrvb.bp xdut.xclkdrvb.b2 vss
+ xdut.xclkdrvb.bp xdut.xclkdrvb.b2 vdd
+ xdut.phi2b xdut.xclkdrvb.bn vss
+ xdut.phi2b xdut.xclkdrvb.bp vdd
+ )
* pump (extracted): the six diodes XD0 to XD5, gate and well on the drain
set lv = ( $lv
+ xdut.n1 xdut.n1 vdd
+ xdut.n2 xdut.n2 xdut.n1
+ xdut.n3 xdut.n3 xdut.n2
+ xdut.n4 xdut.n4 xdut.n3
+ xdut.n5 xdut.n5 xdut.n4
+ vout vout xdut.n5
+ )
* bank B's pump (extracted), idle here: its diodes
set lv = ( $lv
+ xdut.n1b xdut.n1b vdd
+ xdut.n2b xdut.n2b xdut.n1b
+ xdut.n3b xdut.n3b xdut.n2b
+ xdut.n4b xdut.n4b xdut.n3b
+ xdut.n5b xdut.n5b xdut.n4b
+ vout vout xdut.n5b
+ )
* park (extracted): the PARKB inverter XMI1, XMI2
set lv = ( $lv
+ xdut.xpark.parkb xdut.park vdd
+ xdut.xpark.parkb xdut.park vss
+ )
* dac: select inverters XI0P to XI7N, then the main string's mux and the replica's, XG0N to XG7P each
set lv = ( $lv
+ xdut.xdac.sb0 xdut.sel0 vdd
+ xdut.xdac.sb0 xdut.sel0 vss
+ xdut.xdac.sb1 xdut.sel1 vdd
+ xdut.xdac.sb1 xdut.sel1 vss
+ xdut.xdac.sb2 xdut.sel2 vdd
+ xdut.xdac.sb2 xdut.sel2 vss
+ xdut.xdac.sb3 xdut.sel3 vdd
+ xdut.xdac.sb3 xdut.sel3 vss
+ xdut.xdac.sb4 xdut.sel4 vdd
+ xdut.xdac.sb4 xdut.sel4 vss
+ xdut.xdac.sb5 xdut.sel5 vdd
+ xdut.xdac.sb5 xdut.sel5 vss
+ xdut.xdac.sb6 xdut.sel6 vdd
+ xdut.xdac.sb6 xdut.sel6 vss
+ xdut.xdac.sb7 xdut.sel7 vdd
+ xdut.xdac.sb7 xdut.sel7 vss
+ xdut.xdac.xmain.t0 xdut.sel0 xdut.tap
+ xdut.xdac.xmain.t0 xdut.xdac.sb0 xdut.tap
+ xdut.xdac.xmain.t1 xdut.sel1 xdut.tap
+ xdut.xdac.xmain.t1 xdut.xdac.sb1 xdut.tap
+ xdut.xdac.xmain.t2 xdut.sel2 xdut.tap
+ xdut.xdac.xmain.t2 xdut.xdac.sb2 xdut.tap
+ xdut.xdac.xmain.t3 xdut.sel3 xdut.tap
+ xdut.xdac.xmain.t3 xdut.xdac.sb3 xdut.tap
+ xdut.xdac.xmain.t4 xdut.sel4 xdut.tap
+ xdut.xdac.xmain.t4 xdut.xdac.sb4 xdut.tap
+ xdut.xdac.xmain.t5 xdut.sel5 xdut.tap
+ xdut.xdac.xmain.t5 xdut.xdac.sb5 xdut.tap
+ xdut.xdac.xmain.t6 xdut.sel6 xdut.tap
+ xdut.xdac.xmain.t6 xdut.xdac.sb6 xdut.tap
+ xdut.xdac.xmain.t7 xdut.sel7 xdut.tap
+ xdut.xdac.xmain.t7 xdut.xdac.sb7 xdut.tap
+ xdut.xdac.xreplica.t0 xdut.sel0 xdut.reff
+ xdut.xdac.xreplica.t0 xdut.xdac.sb0 xdut.reff
+ xdut.xdac.xreplica.t1 xdut.sel1 xdut.reff
+ xdut.xdac.xreplica.t1 xdut.xdac.sb1 xdut.reff
+ xdut.xdac.xreplica.t2 xdut.sel2 xdut.reff
+ xdut.xdac.xreplica.t2 xdut.xdac.sb2 xdut.reff
+ xdut.xdac.xreplica.t3 xdut.sel3 xdut.reff
+ xdut.xdac.xreplica.t3 xdut.xdac.sb3 xdut.reff
+ xdut.xdac.xreplica.t4 xdut.sel4 xdut.reff
+ xdut.xdac.xreplica.t4 xdut.xdac.sb4 xdut.reff
+ xdut.xdac.xreplica.t5 xdut.sel5 xdut.reff
+ xdut.xdac.xreplica.t5 xdut.xdac.sb5 xdut.reff
+ xdut.xdac.xreplica.t6 xdut.sel6 xdut.reff
+ xdut.xdac.xreplica.t6 xdut.xdac.sb6 xdut.reff
+ xdut.xdac.xreplica.t7 xdut.sel7 xdut.reff
+ xdut.xdac.xreplica.t7 xdut.xdac.sb7 xdut.reff
+ )
* comp: tail, pair, latch, precharge, buffers, SR latch and output, XMT to XID2
set lv = ( $lv
+ xdut.xcomp.tl xdut.ckc vss
+ xdut.xcomp.sp xdut.tap xdut.xcomp.tl
+ xdut.xcomp.sn xdut.reff xdut.xcomp.tl
+ xdut.xcomp.on xdut.xcomp.op xdut.xcomp.sp
+ xdut.xcomp.op xdut.xcomp.on xdut.xcomp.sn
+ xdut.xcomp.on xdut.xcomp.op vdd
+ xdut.xcomp.op xdut.xcomp.on vdd
+ xdut.xcomp.on xdut.ckc vdd
+ xdut.xcomp.op xdut.ckc vdd
+ xdut.xcomp.sp xdut.ckc vdd
+ xdut.xcomp.sn xdut.ckc vdd
+ xdut.xcomp.onb xdut.xcomp.on vdd
+ xdut.xcomp.onb xdut.xcomp.on vss
+ xdut.xcomp.sb xdut.xcomp.onb vdd
+ xdut.xcomp.sb xdut.xcomp.onb vss
+ xdut.xcomp.opb xdut.xcomp.op vdd
+ xdut.xcomp.opb xdut.xcomp.op vss
+ xdut.xcomp.rb xdut.xcomp.opb vdd
+ xdut.xcomp.rb xdut.xcomp.opb vss
+ xdut.xcomp.lq xdut.xcomp.sb vdd
+ xdut.xcomp.lq xdut.xcomp.lqb vdd
+ xdut.xcomp.lq xdut.xcomp.sb xdut.xcomp.lna
+ xdut.xcomp.lna xdut.xcomp.lqb vss
+ xdut.xcomp.lqb xdut.xcomp.rb vdd
+ xdut.xcomp.lqb xdut.xcomp.lq vdd
+ xdut.xcomp.lqb xdut.xcomp.rb xdut.xcomp.lnb
+ xdut.xcomp.lnb xdut.xcomp.lq vss
+ xdut.above xdut.xcomp.lqb vdd
+ xdut.above xdut.xcomp.lqb vss
+ xdut.xcomp.lqd xdut.xcomp.lq vdd
+ xdut.xcomp.lqd xdut.xcomp.lq vss
+ )
set hv = ( )
* park (extracted): MPARK, MFEED, the shifter's loads MP1, MP2 and pull-downs MN1, MN2
set hv = ( $hv
+ vdd xdut.xpark.pg vout
+ xdut.strtop xdut.xpark.fg vout
+ xdut.xpark.pg xdut.xpark.fg vout
+ xdut.xpark.fg xdut.xpark.pg vout
+ xdut.xpark.pg xdut.park vss
+ xdut.xpark.fg xdut.xpark.parkb vss
+ )

* each class's largest |VGS|, |VGD| and |VDS| over the whole run, and the device where each occurs
let pass = 0
while pass < 2
  if pass = 0
    set class = lv
    set devices = ( $lv )
  else
    set class = hv
    set devices = ( $hv )
  end
  let count = $#devices
  let gs = 0
  let gd = 0
  let ds = 0
  set worst_gs = none
  set worst_gd = none
  set worst_ds = none
  let k = 1
  while k <= count
    set d = $devices[$&k]
    let k = k + 1
    set g = $devices[$&k]
    let k = k + 1
    set s = $devices[$&k]
    let k = k + 1
    let e = vecmax(abs(v($g) - v($s)))
    if e > gs
      let gs = e
      set worst_gs = "$d $g $s"
    end
    let e = vecmax(abs(v($g) - v($d)))
    if e > gd
      let gd = e
      set worst_gd = "$d $g $s"
    end
    let e = vecmax(abs(v($d) - v($s)))
    if e > ds
      let ds = e
      set worst_ds = "$d $g $s"
    end
  end
  let count = count / 3
  echo "$class: $&count devices; largest VGS at $worst_gs, VGD at $worst_gd, VDS at $worst_ds (drain gate source)"
  if pass = 0
    let lv_vgs = gs
    let lv_vgd = gd
    let lv_vds = ds
  else
    let hv_vgs = gs
    let hv_vgd = gd
    let hv_vds = ds
  end
  let pass = pass + 1
end
echo "lv_vgs = $&lv_vgs"
echo "lv_vgd = $&lv_vgd"
echo "lv_vds = $&lv_vds"
echo "hv_vgs = $&hv_vgs"
echo "hv_vgd = $&hv_vgd"
echo "hv_vds = $&hv_vds"

* pump diodes D0 to D5 of both banks: reverse bias is the drain (downstream node, gate and well) over the source
let vrev = vecmax(max(max(max(v(xdut.n1) - v(vdd), v(xdut.n2) - v(xdut.n1)), max(v(xdut.n3) - v(xdut.n2),
+ v(xdut.n4) - v(xdut.n3))), max(v(xdut.n5) - v(xdut.n4), v(vout) - v(xdut.n5))))
let vrevb = vecmax(max(max(max(v(xdut.n1b) - v(vdd), v(xdut.n2b) - v(xdut.n1b)), max(v(xdut.n3b) - v(xdut.n2b),
+ v(xdut.n4b) - v(xdut.n3b))), max(v(xdut.n5b) - v(xdut.n4b), v(vout) - v(xdut.n5b))))
echo "vrev_a = $&vrev"
echo "vrev_b = $&vrevb"
let vrev = max(vrev, vrevb)
echo "vrev = $&vrev"

* the run itself: READY rose, PD rose after it, and the output was parked
meas tran t_ready when v(ready)=$&half rise=1
let t_ready_us = t_ready*1e6
echo "t_ready_us = $&t_ready_us"
meas tran vout_peak max v(vout)
echo "vout_peak = $&vout_peak"
* the output 1.4 us after PD rose (just inside the run's end)
meas tran vout_parked find v(vout) at=$&tparked
echo "vout_parked = $&vout_parked"
.endc
.end
