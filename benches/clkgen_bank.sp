clock generator (tonpump_clkgen): the second bank's phases P1B and P2B against P1, P2 and BANK
* CLK 10 MHz, 50 %: rising edges (50 %) at 100.5 + 100 k ns, falling at 150.5 + 100 k ns (cycle k). RUN high from
* 120 ns. ABOVE as in benches/clkgen.sp: 1 for k = 0..9, 0 for k = 10..19, then 0 1 0 0 1 1 0 1 1 1 0 0 for
* k = 20..31, then 0.
* BANK low to 1575 ns (mid-P1, k = 14), high to 1825 ns (mid-P2, k = 16), low to 2025 ns, then high: as taken at
* CLK falling it is 1 for k = 15, 16 and 19..33 and 0 otherwise, and each change lands inside a phase.
* Loads: CKC 20 fF, P1, P2, P1B and P2B 5 fF (driver inputs).
* Prints bank_errors: P1B sampled 10, 25 and 45 ns after CLK falling of cycle k and P2B as long after the next
* CLK rising, k = 0..33, against P1's and P2's enable and BANK as taken at that CLK falling. A phase cut short,
* started late, or present when it should not be counts once a sample.
.param vdd=1.2

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
VRUN run 0 pwl(0 0 120n 0 121n {vdd})
VABV above 0 pwl(0 {vdd} 1105n {vdd} 1106n 0 2205n 0 2206n {vdd} 2305n {vdd} 2306n 0 2505n 0 2506n {vdd}
+ 2705n {vdd} 2706n 0 2805n 0 2806n {vdd} 3105n {vdd} 3106n 0)
VBANK bank 0 pwl(0 0 1575n 0 1576n {vdd} 1825n {vdd} 1826n 0 2025n 0 2026n {vdd})
XDUT clk run above bank ckc p1 p2 p1b p2b vdd 0 tonpump_clkgen
CCKC ckc 0 20f
CP1 p1 0 5f
CP2 p2 0 5f
CP1B p1b 0 5f
CP2B p2b 0 5f

.csparam vsup={vdd}
.option method=gear reltol=1e-4
.save v(p1b) v(p2b)
.tran 0.1n 3.6u 0 1n
.control
run
let md = 0.5*vsup
* BANK as taken at each cycle's CLK falling
compose bank_k values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let bank_errors = 0
let k = 0
foreach e 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 0 0 1 1 0 1 1 1 0 0 0 0
  let want = (1 - $e) * bank_k[k]
  foreach dt 10e-9 25e-9 45e-9
    let t1 = 150.5e-9 + 100e-9*k + $dt
    let t2 = 200.5e-9 + 100e-9*k + $dt
    meas tran s1 find v(p1b) at=$&t1
    meas tran s2 find v(p2b) at=$&t2
    if (s1 gt md) ne want
      let bank_errors = bank_errors + 1
    end
    if (s2 gt md) ne want
      let bank_errors = bank_errors + 1
    end
  end
  let k = k + 1
end
echo "bank_errors = $&bank_errors"
.endc
.end
