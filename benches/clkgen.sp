clock generator (tonpump_clkgen): gating, enable, non-overlap, RUN falling (design review R2)
* CLK 10 MHz, 50 %: rising edges (50 %) at 100.5 + 100 k ns, falling at 150.5 + 100 k ns (cycle k).
* ABOVE is set 5 ns after rising edge k, as the comparator does: 1 for k = 0..9, 0 for k = 10..19, then
* 0 1 0 0 1 1 0 1 1 1 0 0 for k = 20..31, then 0.
* BANK high: P1B and P2B follow P1 and P2 (benches/clkgen_bank.sp checks them), and RUN low must stop them too.
* RUN: low at t = 0 (the latches start cleared), high at 120 ns; falls mid-P1 at 3575 ns (k = 34), rises mid-CLK-high
* at 3920 ns, falls mid-P2 at 4225 ns (k = 40's P2) and stays low to 6 us.
* Loads: CKC 20 fF (comparator clock), P1, P2, P1B and P2B 5 fF (driver inputs).
* Prints: n_edges_above (P1, P2 crossings of 10 % VDD while ABOVE = 1, k = 0..9), p_peak_above_v,
* overlap_v (max of min(P1, P2) over the run), pattern_errors (P1 mid-low-half and P2 mid-next-high-half against
* not ABOVE, k = 0..33), n_cycles_above0 (of the 10 cycles with ABOVE = 0, k = 10..19, those with P1 alone
* mid-CLK-low half and P2 alone mid-next-CLK-high half), tp1_rise_ns tp1_fall_ns tp2_rise_ns tp2_fall_ns
* (k = 10, from the CLK edges, 50 %), dead_ns (both hand-overs, 10 % to 10 %), t_off_p1_ns and t_off_p2_ns
* (RUN falling to the phase below 10 %), n_toggle_runlow (CKC, P1, P2 crossings of 10 % and 90 % VDD while RUN
* is low), idd_en_ua (VDD current, enabled every cycle, k = 11..18), ileak_na (VDD current with RUN low, CLK
* running, 5 to 6 us).
.param vdd=1.2

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
VRUN run 0 pwl(0 0 120n 0 121n {vdd} 3575n {vdd} 3576n 0 3920n 0 3921n {vdd} 4225n {vdd} 4226n 0)
VABV above 0 pwl(0 {vdd} 1105n {vdd} 1106n 0 2205n 0 2206n {vdd} 2305n {vdd} 2306n 0 2505n 0 2506n {vdd}
+ 2705n {vdd} 2706n 0 2805n 0 2806n {vdd} 3105n {vdd} 3106n 0)
VBANK bank 0 {vdd}
XDUT clk run above bank ckc p1 p2 p1b p2b vdd 0 tonpump_clkgen
CCKC ckc 0 20f
CP1 p1 0 5f
CP2 p2 0 5f
CP1B p1b 0 5f
CP2B p2b 0 5f

.option method=gear reltol=1e-4
.save v(clk) v(run) v(ckc) v(p1) v(p2) v(p1b) v(p2b) i(vdd)
.tran 0.05n 6u 0 0.2n
.control
run
meas tran vv find v(run) at=1u
let lo = 0.1*vv
let hi = 0.9*vv
let md = 0.5*vv
let n = length(time)
let n1 = n - 1
let n2 = n - 2
* crossings of a threshold in a window: sum over steps of |b(i) - b(i-1)| where b = (x > threshold)
let ta = 0
let tb = 1.14e-6
let w = (time ge ta) and (time le tb)
let ww = w[1,$&n1]
let b1 = v(p1) gt lo
let b2 = v(p2) gt lo
let d1 = abs(b1[1,$&n1] - b1[0,$&n2])
let d2 = abs(b2[1,$&n1] - b2[0,$&n2])
let n_edges_above = mean(d1*ww + d2*ww) * n1
echo "n_edges_above = $&n_edges_above"
meas tran pk1 max v(p1) from=0 to=1.14u
meas tran pk2 max v(p2) from=0 to=1.14u
let p_peak_above_v = pk1
if pk2 > pk1
  let p_peak_above_v = pk2
end
echo "p_peak_above_v = $&p_peak_above_v"
* overlap
let mn = (v(p1) + v(p2) - abs(v(p1) - v(p2))) / 2
let overlap_v = vecmax(mn)
echo "overlap_v = $&overlap_v"
* pattern: P1 in the low half after rising edge k and P2 in the next high half iff ABOVE_k = 0
let pattern_errors = 0
let k = 0
foreach e 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 0 0 1 1 0 1 1 1 0 0 0 0
  let t1 = 175.5e-9 + 100e-9*k
  let t2 = 225.5e-9 + 100e-9*k
  meas tran s1 find v(p1) at=$&t1
  meas tran s2 find v(p2) at=$&t2
  let want = 1 - $e
  if (s1 gt md) ne want
    let pattern_errors = pattern_errors + 1
  end
  if (s2 gt md) ne want
    let pattern_errors = pattern_errors + 1
  end
  let k = k + 1
end
echo "pattern_errors = $&pattern_errors"
* ABOVE = 0 for k = 10..19 (R2, the second half): a whole pump cycle each, P1 alone mid-CLK-low half (P1 > 90 %,
* P2 < 10 %) and P2 alone mid-next-CLK-high half (P2 > 90 %, P1 < 10 %); prints the cycles that hold (of 10)
let n_cycles_above0 = 0
let k = 10
while k < 20
  let t1 = 175.5e-9 + 100e-9*k
  let t2 = 225.5e-9 + 100e-9*k
  meas tran a1 find v(p1) at=$&t1
  meas tran a2 find v(p2) at=$&t1
  meas tran b1 find v(p1) at=$&t2
  meas tran b2 find v(p2) at=$&t2
  if (a1 gt hi) & (a2 lt lo) & (b2 gt hi) & (b1 lt lo)
    let n_cycles_above0 = n_cycles_above0 + 1
  end
  let k = k + 1
end
echo "n_cycles_above0 = $&n_cycles_above0"
* delays in the first enabled cycle, k = 10 (CLK falls 1150.5 ns, rises 1200.5 ns, falls 1250.5 ns)
meas tran tp1r when v(p1)=$&md rise=1 td=1150n
meas tran tp1f when v(p1)=$&md fall=1 td=1150n
meas tran tp2r when v(p2)=$&md rise=1 td=1200n
meas tran tp2f when v(p2)=$&md fall=1 td=1200n
let tp1_rise_ns = (tp1r - 1150.5e-9) * 1e9
let tp1_fall_ns = (tp1f - 1200.5e-9) * 1e9
let tp2_rise_ns = (tp2r - 1200.5e-9) * 1e9
let tp2_fall_ns = (tp2f - 1250.5e-9) * 1e9
echo "tp1_rise_ns = $&tp1_rise_ns"
echo "tp1_fall_ns = $&tp1_fall_ns"
echo "tp2_rise_ns = $&tp2_rise_ns"
echo "tp2_fall_ns = $&tp2_fall_ns"
* comparator clock: CLK rising (1100.5 ns) to CKC rising, and CLK falling to CKC falling, 50 %
meas tran tckr when v(ckc)=$&md rise=1 td=1100n
meas tran tckf when v(ckc)=$&md fall=1 td=1150n
let tckc_rise_ns = (tckr - 1100.5e-9) * 1e9
let tckc_fall_ns = (tckf - 1150.5e-9) * 1e9
echo "tckc_rise_ns = $&tckc_rise_ns"
echo "tckc_fall_ns = $&tckc_fall_ns"
* dead times, both below 10 %: P1 -> P2 at 1200.5 ns, P2 -> P1 at 1250.5 ns
meas tran d1a when v(p1)=$&lo fall=1 td=1150n
meas tran d1b when v(p2)=$&lo rise=1 td=1200n
meas tran d2a when v(p2)=$&lo fall=1 td=1200n
meas tran d2b when v(p1)=$&lo rise=1 td=1200n
let dead_ns = (d1b - d1a) * 1e9
echo "dead_ns = $&dead_ns"
let dead_ns = (d2b - d2a) * 1e9
echo "dead_ns = $&dead_ns"
* RUN falling mid-P1 (3575.5 ns) and mid-P2 (4225.5 ns): guarded, so that a phase that was not high, or that
* never fell within half a cycle, prints 1e6
meas tran h1 find v(p1) at=3574n
meas tran e1 max v(p1) from=3625.5n to=3920n
let t_off_p1_ns = 1e6
if (h1 gt hi) & (e1 lt lo)
  meas tran to1 when v(p1)=$&lo fall=1 td=3575n
  let t_off_p1_ns = (to1 - 3575.5e-9) * 1e9
end
echo "t_off_p1_ns = $&t_off_p1_ns"
meas tran h2 find v(p2) at=4224n
meas tran e2 max v(p2) from=4275.5n to=6u
let t_off_p2_ns = 1e6
if (h2 gt hi) & (e2 lt lo)
  meas tran to2 when v(p2)=$&lo fall=1 td=4225n
  let t_off_p2_ns = (to2 - 4225.5e-9) * 1e9
end
echo "t_off_p2_ns = $&t_off_p2_ns"
* toggles while RUN is low (after the phases' own fall): 3590 to 3920 ns and 4240 ns to 6 us, at 10 % and 90 %
let w = ((time ge 3590e-9) and (time le 3920e-9)) or (time ge 4240e-9)
let ww = w[1,$&n1]
let n_toggle_runlow = 0
foreach nd ckc p1 p2 p1b p2b
  foreach th lo hi
    let bb = v($nd) gt $th
    let dd = abs(bb[1,$&n1] - bb[0,$&n2])
    let n_toggle_runlow = n_toggle_runlow + mean(dd*ww) * n1
  end
end
echo "n_toggle_runlow = $&n_toggle_runlow"
* supply current
meas tran ien avg i(vdd) from=1200.5n to=2000.5n
let idd_en_ua = -ien * 1e6
let idd_core_ua = idd_en_ua - 30e-15 * vv * 1e7 * 1e6
echo "idd_en_ua = $&idd_en_ua"
echo "idd_core_ua = $&idd_core_ua"
meas tran ilk avg i(vdd) from=5u to=6u
let ileak_na = -ilk * 1e9
echo "ileak_na = $&ileak_na"
.endc
.end
