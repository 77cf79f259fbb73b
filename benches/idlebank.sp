tonpump idlebank: bank B's first edge after a long idle, VOUT held at the top of code 2.2 V's band (R21)
* Figures (V): the largest |VGS| and |VDS| of bank B's six diodes over the run (idle_vgs, idle_vds; gate on the
* drain, so each diode's two are one voltage), each diode's own (idle_d0 .. idle_d5); the idle levels of N1B to
* N5B (idle_n1 .. idle_n5, V) and their largest shift from gmin 1e-15 to 1e-18 (idle_gmin_shift_mv, mV); the
* idle bank's leakage from VOUT (idle_leak_na, nA).
* The state is the operating point with BANK = 0: while BANK is low the idle nodes settle on leakage over
* milliseconds (seconds at 0 C), so the operating point is the silicon's state, and the plain .tran starts from
* it. rshunt is left out (1e12 would pull every floating node to VSS). At slow, 0 C, the string leaks ~2 pA, and
* gmin 1e-12 across the pnpMPAs' junctions pulled the idle levels down by up to 0.77 V: hence gmin 1e-15 and
* abstol 1 fA. reltol stays at its default: at 1e-4 the operating point failed to converge at slow and fell
* back to a transient one (a cross-check at 1e-4 from the same levels gave the same peaks within 0.1 mV).
* Bank B meets the rest of the macro only at VDD, VOUT and clkgen's P1B and P2B, so with VOUT held the macro
* reduces to clkgen, bank B's clkdrv, pump and pumpsub; a whole-macro operating point has no regulated VOUT and
* leaves the d_cosim bridges at half VDD. VOUT held at the band's top is the worst case: the idle levels split
* VOUT - VDD, so the highest VOUT lifts them most; a stiff VOUT does not rise under bank B's transfers, and
* ABOVE low pumps every cycle where the loop would skip some. The peak comes in the first three cycles after
* BANK is taken; run on to 3 us, the diodes settle lower (1.344 V slow, 1.352 V fast). clkgen's BANK pin here is
* the sequencer's BANKEN in the macro, which rises with BANK while regulating, or at bank B's join in a wake-up.
.param tstop=0.45u

Vdd vdd 0 {vdd}
* VOUT at the top of code 2.2 V's band, 2.2 V + 4 %
Vhold vout 0 2.29
* 10 MHz, 50 %, 1 ns edges: rising at 50 + 100 k ns, falling at 100 + 100 k ns
Vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
* RUN low in the operating point clears clkgen's latches (P1B and P2B low, as with BANK = 0 while regulating),
* high from 20 ns on; BANK rises at 75 ns, inside a CLK-high half, taken at CLK falling (100 ns)
Vrun runi 0 pwl(0 0 20n 0 21n {vdd})
Vbank banki 0 pwl(0 0 75n 0 76n {vdd})
* the tile's drivers: kit buffers on the tile's own supply
Vtile vtile 0 {vdd}
Xbclk clk clki vtile 0 sg13g2_buf_2
Xbrun run runi vtile 0 sg13g2_buf_2
Xbbank bank banki vtile 0 sg13g2_buf_2
* ABOVE low: every cycle pumps
Rabove above 0 1k
Xclkgen clk run above bank ckc p1 p2 p1b p2b vdd 0 tonpump_clkgen
* the comparator's clock input and bank A's driver inputs, as loads on clkgen
Cckc ckc 0 20f
Cp1 p1 0 5f
Cp2 p2 0 5f
Xclkdrvb p1b p2b phi1b phi2b vdd 0 tonpump_clkdrv
Xpumpb phi1b phi2b vout n1b n2b n3b n4b n5b vdd 0 tonpump_pump
Xpumpsubb vdd n1b n2b n3b n4b n5b vout 0 tonpump_pumpsub
* the top's wire loads of bank B's clock lines
CWPHI1B phi1b 0 30f
CWPHI2B phi2b 0 30f

.option method=gear abstol=1e-15 vntol=1e-6 cshunt=1e-15 gmin=1e-15
.tran 0.5n {tstop} 0 0.5n
.control
save v(vdd) v(vout) v(n1b) v(n2b) v(n3b) v(n4b) v(n5b) v(phi1b) v(phi2b) i(vhold)
* the idle levels at gmin 1e-18, then the run from its operating point at 1e-15
option gmin=1e-18
op
let a = v(n1b)
set a1 = $&a
let a = v(n2b)
set a2 = $&a
let a = v(n3b)
set a3 = $&a
let a = v(n4b)
set a4 = $&a
let a = v(n5b)
set a5 = $&a
option gmin=1e-15
run
let idle_n1 = v(n1b)[0]
let idle_n2 = v(n2b)[0]
let idle_n3 = v(n3b)[0]
let idle_n4 = v(n4b)[0]
let idle_n5 = v(n5b)[0]
let shift = max(max(abs(idle_n1 - $a1), abs(idle_n2 - $a2)), max(abs(idle_n3 - $a3),
+ max(abs(idle_n4 - $a4), abs(idle_n5 - $a5))))
let idle_gmin_shift_mv = 1000*shift
let idle_leak_na = -1e9*i(vhold)[0]
echo "idle_n1 = $&idle_n1"
echo "idle_n2 = $&idle_n2"
echo "idle_n3 = $&idle_n3"
echo "idle_n4 = $&idle_n4"
echo "idle_n5 = $&idle_n5"
echo "idle_gmin_shift_mv = $&idle_gmin_shift_mv"
echo "idle_leak_na = $&idle_leak_na"
* each diode's drain (gate, well) over its source, both ways
let d0 = vecmax(abs(v(n1b) - v(vdd)))
let d1 = vecmax(abs(v(n2b) - v(n1b)))
let d2 = vecmax(abs(v(n3b) - v(n2b)))
let d3 = vecmax(abs(v(n4b) - v(n3b)))
let d4 = vecmax(abs(v(n5b) - v(n4b)))
let d5 = vecmax(abs(v(vout) - v(n5b)))
echo "idle_d0 = $&d0"
echo "idle_d1 = $&d1"
echo "idle_d2 = $&d2"
echo "idle_d3 = $&d3"
echo "idle_d4 = $&d4"
echo "idle_d5 = $&d5"
let idle_vgs = max(max(max(d0, d1), max(d2, d3)), max(d4, d5))
let idle_vds = idle_vgs
echo "idle_vgs = $&idle_vgs"
echo "idle_vds = $&idle_vds"
* the run itself: the first PHI1B edge came
meas tran t_phi1b when v(phi1b)=0.5 rise=1
let t_phi1b_ns = 1e9*t_phi1b
echo "t_phi1b_ns = $&t_phi1b_ns"
.endc
.end
