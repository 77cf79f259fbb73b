vref: the reference pin's source requirement, the feedback path's trip point against VREF's source impedance
* The mismatch deck's loop (mismatch off, the comparator on clkgen's CKC) with VREF fed through rsrc and decoupled
* by cref at the pin, beside the macro's own 10 pF. Prints trip_error_mv (at TAP), qref_fc (charge drawn from
* VREF's source a decision, mean over 50 decisions, fC) and vref_dip_mv (the pin's largest excursion from 0.6 V).
.param code=7 iload=1u rsrc=10k cref=1f
.param target={1.5 + 0.1*code}
.csparam target={target}
.csparam vh={vdd/2}
* options as benches/mismatch.sp (the reasons are there)
.option method=gear reltol=5e-5 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15

vdd vdd 0 {vdd}
* VREF from a source of resistance rsrc, the pin decoupled by cref
vrefsrc vrefs 0 0.6
rref vrefs vref {rsrc}
cref vref 0 {cref}
* CLK from the tile through a kit buffer, as in the whole-macro decks
vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vtile vtile 0 {vdd}
xbclk clk clki vtile 0 sg13g2_buf_2
* the macro's clkgen gives CKC, RUN high. Its own ABOVE input is held high, so that P1 and P2 stay low: the
* comparator sees the macro's CKC edge and delay without the pump's cost
vrun run 0 {vdd}
xclkgen clk run vdd 0 ckc p1 p2 p1b p2b vdd 0 tonpump_clkgen
* VOUT from the target - 60 mV to the target + 80 mV over 17.5 us: 0.8 mV a decision at the output
vout vout 0 pwl(0 {target - 0.06} 17.5u {target + 0.08})
* the output's load, drawn from the ramp's source: it changes nothing here, and keeps {iload} in the deck
iload vout 0 {iload}
* PARK = 0: the park switch off, the feed on, the shifter supplied from VOUT
vpark park 0 0
vsel0 sel0 0 {vdd*(code == 0)}
vsel1 sel1 0 {vdd*(code == 1)}
vsel2 sel2 0 {vdd*(code == 2)}
vsel3 sel3 0 {vdd*(code == 3)}
vsel4 sel4 0 {vdd*(code == 4)}
vsel5 sel5 0 {vdd*(code == 5)}
vsel6 sel6 0 {vdd*(code == 6)}
vsel7 sel7 0 {vdd*(code == 7)}

xpark park vout strtop vdd 0 tonpump_park
xdac strtop vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tap reff vdd 0 tonpump_dac
xcomp tap reff ckc above vdd 0 tonpump_comp
* ABOVE's load: clkgen's latch input and the sequencer's input, with their wire (as benches/comp.sp)
cab above 0 5f
* defined start: the comparator's latch at ABOVE = 0 (the first decisions, 60 mV below the target, keep it),
* clkgen's latches as ABOVE = 1 leaves them
.ic v(xcomp.lq)=0 v(xcomp.lqb)={vdd} v(xclkgen.a)=0 v(xclkgen.b)=0

.save v(vout) v(above) v(ckc) v(vref) i(vrefsrc)
* steps bounded to 1 ns, as benches/mismatch.sp
.tran 10n 17.5u 0 1n

.control
* run to the first ABOVE = 1
stop when v(above) > $&vh
run
meas tran t_above when v(above)=$&vh rise=1
let t_search = t_above - 100e-9
meas tran t_edge when v(ckc)=$&vh rise=1 td=$&t_search
meas tran vout_at_edge find v(vout) at=$&t_edge
let trip_error = (vout_at_edge - target)*0.6/target*1e3
echo "trip_error_mv = $&trip_error"
* 50 decisions from 0.5 us
meas tran iref avg i(vrefsrc) from=0.5005u to=5.5005u
let charge = -iref*100e-9*1e15
echo "qref_fc = $&charge"
let excursion = abs(v(vref) - 0.6)
meas tran largest max excursion from=0.5u to=$&t_above
let excursion_mv = largest*1e3
echo "vref_dip_mv = $&excursion_mv"
.endc
.end
