tonpump bankstep: the whole macro waking up at code 2.2 V, 1 uA, BANK = 1, then BANK stepped 1 to 0 and back
* Figures: vmax_wake (V), the largest VOUT from PD falling until BANK first falls (printed; the row is bankwake's);
* vmax_ready and vmin_ready (V), the largest and the lowest VOUT from READY's first rise to the end; ready_dips,
* READY's falls below half VDD after its first rise, and ready_min (V), its lowest there; t_ready_us; bursts_wake,
* bursts_one and bursts_two: PHI1B rises from PD falling to BANK falling, PHI1 rises between the steps (with no
* PHI1B rise there: bank A alone) and PHI1B rises after BANK rises again.
* The figures are printed only if READY rose and bank B pumped before BANK fell, bank A pumped alone between the
* steps, and both pumped after BANK rose.
.param code=7 iload=1u
* At fast, code 2.2 V: bank A climbs alone to the first decision above (its overshoot is the wake-up's peak),
* READY at 7.75 us, bank B's first burst at 8.41 us; BANK falls at 9.073 us, after it, and bank A bursts alone
* every 1 to 2 us; BANK rises at 12.027 us and the next burst is on both banks, the step's largest; the run ends
* 3 us later, over more than one two-bank cycle (~2 us here). Neither step lands on a CLK edge (CLK rises at
* 50 + 100 k ns); clkgen takes BANK at CLK falling, so a step takes effect at the next whole cycle.
.param tdown=9.073u tup=12.027u tstop=15u
.include $ROOT/ip/tonpump.spice

Vdd vdd 0 {vdd}
* 10 MHz, 50 %, 1 ns edges; PD high from t = 0 (every latch starts cleared), falling at 1 us
Vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vpd pdi 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vbank banki 0 pwl(0 {vdd} {tdown} {vdd} {tdown + 1n} 0 {tup} 0 {tup + 1n} {vdd})
* the tile's drivers: CLK, PD and BANK through kit buffers on the tile's own supply, the static CODE through 1 kOhm
Vtile vtile 0 {vdd}
Xbclk clk clki vtile 0 sg13g2_buf_2
Xbpd pd pdi vtile 0 sg13g2_buf_2
Xbbank bank banki vtile 0 sg13g2_buf_2
Rc2 code2i code2 1k
Rc1 code1i code1 1k
Rc0 code0i code0 1k
Vcode2 code2i 0 {vdd*floor(code/4)}
Vcode1 code1i 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0i 0 {vdd*(code - 2*floor(code/2))}
* VREF from a 10 kOhm source (the datasheet's bound on the reference's source)
Vref vrefs 0 0.6
Rref vrefs vref 10k
Xdut vdd 0 clk vref pd code2 code1 code0 bank vout ready tonpump
* the switch gates: 20 pF and the load current
Cgate vout 0 20p
Iload vout 0 {iload}

* the wakeup deck's options (the design notes give their reasons)
.option method=gear reltol=1e-4 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15 gmin=1e-11
.tran 5n {tstop} 0 1n
.csparam half={vdd/2}
.csparam tup_c={tup}
.csparam tdown_c={tdown}
.control
save v(vout) v(ready) v(bank) v(clk) v(xdut.phi1) v(xdut.phi1b)
run
meas tran t_ready when v(ready)=$&half rise=1
let t_ready_us = 1e6*t_ready
echo "t_ready_us = $&t_ready_us"
* bank B's bursts in the wake-up and after BANK rose, bank A's alone between the steps (from a cycle after BANK
* fell, as clkgen takes BANK at CLK falling)
let up1b = (v(xdut.phi1b) gt half)
let up1a = (v(xdut.phi1) gt half)
let nt = length(up1b)
let rise1b = (up1b[1,nt-1] - up1b[0,nt-2]) gt 0
let rise1a = (up1a[1,nt-1] - up1a[0,nt-2]) gt 0
let tt = time[1,nt-1]
let bursts_wake = mean(rise1b*(tt lt tdown_c))*(nt - 1)
let bursts_one = mean(rise1a*(tt gt tdown_c + 150n)*(tt lt tup_c))*(nt - 1)
let bursts_one_b = mean(rise1b*(tt gt tdown_c + 150n)*(tt lt tup_c))*(nt - 1)
let bursts_two = mean(rise1b*(tt gt tup_c))*(nt - 1)
echo "bursts_wake = $&bursts_wake"
echo "bursts_one = $&bursts_one"
echo "bursts_two = $&bursts_two"
meas tran vmax_w max v(vout) from=1u to=$&tdown_c
meas tran vmax_r max v(vout) from=$&t_ready
meas tran vmin_r min v(vout) from=$&t_ready
if (t_ready < tdown_c) & (bursts_wake > 0.5) & (bursts_one > 0.5) & (bursts_one_b < 0.5) & (bursts_two > 0.5)
  let vmax_wake = vmax_w
  echo "vmax_wake = $&vmax_wake"
  let vmax_ready = vmax_r
  echo "vmax_ready = $&vmax_ready"
  let vmin_ready = vmin_r
  echo "vmin_ready = $&vmin_ready"
else
  echo "bankstep: READY after BANK fell, or bank B idle in the wake-up or after BANK rose, or bank A not alone between the steps: no figures"
end

* READY from 1 ns after its first rise: its lowest, and its falls below half VDD
let t_held = t_ready + 1n
meas tran ready_min min v(ready) from=$&t_held
echo "ready_min = $&ready_min"
let high = ((v(ready) gt half) + (time lt t_held)) gt 0
let n = length(high)
let falls = high[0,n-2] - high[1,n-1]
let ready_dips = mean(falls gt 0)*(n - 1)
echo "ready_dips = $&ready_dips"
.endc
.end
