tonpump phases: clkgen, clkdrv and the pump as load, pumping every cycle into a held output
* Row: phi_overlap_pct, the largest min(PHI1, PHI2) over ten cycles from 0.5 us, in % of VDD (R9: never both above 10 %).
* Also printed: phi_dead_ns (the shorter hand-over, PHI1 below 10 % to PHI2 above 10 % and back).
* CLK, RUN and ABOVE come from kit buffers as the tile and the comparator drive them.
.param code=0

Vdd vdd 0 {vdd}
Vclki clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Xbclk clk clki vdd 0 sg13g2_buf_2
* RUN high, ABOVE low: a pump cycle every CLK cycle
Xbrun run vdd vdd 0 sg13g2_buf_2
Xbabv above 0 vdd 0 sg13g2_buf_2
Xgen clk run above 0 ckc p1 p2 p1b p2b vdd 0 tonpump_clkgen
Ccomp ckc 0 20f
Xdrv p1 p2 phi1 phi2 vdd 0 tonpump_clkdrv
Xpump phi1 phi2 vout n1 n2 n3 n4 n5 vdd 0 tonpump_pump
Xsub vdd n1 n2 n3 n4 n5 vout 0 tonpump_pumpsub
Vout vout 0 2.0
.ic v(n1)=1.55 v(n2)=1.65 v(n3)=1.8 v(n4)=1.9 v(n5)=2.0

.csparam vsup={vdd}
.option method=gear reltol=1e-4 cshunt=1e-15
.tran 0.1n 1.5u uic
.control
save v(phi1) v(phi2)
run
let lo = 0.1*vsup
let mn = (v(phi1) + v(phi2) - abs(v(phi1) - v(phi2))) / 2
meas tran mx max mn from=0.5u to=1.5u
let phi_overlap_pct = 100*mx/vsup
echo "phi_overlap_pct = $&phi_overlap_pct"
* hand-overs after the CLK edges of the cycle starting at 1.05 us
meas tran a1 when v(phi1)=$&lo fall=1 td=1.04u
meas tran a2 when v(phi2)=$&lo rise=1 td=1.04u
meas tran b1 when v(phi2)=$&lo fall=1 td=1.04u
meas tran b2 when v(phi1)=$&lo rise=1 td=1.14u
let da = (a2 - a1)*1e9
let db = (b2 - b1)*1e9
let phi_dead_ns = da
if db < da
  let phi_dead_ns = db
end
echo "phi_dead_ns = $&phi_dead_ns"
.endc
.end
