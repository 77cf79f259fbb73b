vref: the reference pin's source requirement, the feedback path's trip point against VREF's source impedance
* The mismatch deck's loop (dac + comp + the park block's feed, VOUT ramped through the set point, mismatch off)
* with VREF fed through rsrc and decoupled by cref: the REFF replica string and the comparator's kick draw charge
* from VREF at every decision, so a high source impedance moves the trip point. Prints trip_err_mv (at TAP),
* qref_fc (charge drawn from VREF's source per decision, mean over the window, fC) and vref_dip_mv (the largest
* excursion of the VREF pin from 0.6 V). `make vref`, results in doc/datasheet.md.
.param code=7 iload=1u rsrc=10k cref=1f
.param vtgt={1.5 + 0.1*code}
.csparam vh={vdd/2}
.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15

vdd vdd 0 {vdd}
* VREF from a source of resistance rsrc, the pin decoupled by cref
vrefsrc vrefs 0 0.6
rref vrefs vref {rsrc}
cref vref 0 {cref}
vck ck 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vout vout 0 pwl(0 {vtgt - 0.06} 17.5u {vtgt + 0.08})
* the output's load: drawn from the ideal ramp source, it changes nothing here; kept so the deck takes {iload}
iload vout 0 {iload}
* PARK = 0: the park switch off, the feed on, the shifter supplied from VOUT
vpark park 0 0
* one-hot select from {vdd}: SELk = vdd for k = code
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
xcomp tap reff ck above vdd 0 tonpump_comp
* ABOVE's load: clkgen's latch input and the sequencer's input, with their wire (as benches/comp.sp)
cab above 0 5f
* the SR latch starts with ABOVE = 0; the first decisions, 60 mV below the target, keep it there
.ic v(xcomp.lq)=0 v(xcomp.lqb)={vdd}

.save v(vout) v(above) v(vref) i(vrefsrc)
* 10 ns print step (the solver's own steps resolve the edges), steps bounded to 2 ns: ~35 s a run, against ~100 s
* for the 50 us ramp at 4 mV/us. Same seeds, the two ramps tripped within one decision (0.2 and 0.6 mV at the
* output, seeds 1 and 2 at typ, code 7; 0.2 mV with mismatch off), against 16 mV of sigma. The 2 ns bound: in
* CI's 30 samples at typ (commit f53a1af) seeds 13 and 16 stopped with 'Timestep too small' at STRTOP or the
* shifter's PG at a CKC rising edge; with the bound both ended, their trips within 0.8 mV of runs with a 10 fF cshunt
.tran 10n 17.5u 0 2n

.control
run
meas tran tup when v(above)=$&vh rise=1
let t0 = 50.5e-9 + floor((tup - 50.5e-9)/100e-9)*100e-9
meas tran vt find v(vout) at=$&t0
let vtg = v(vout)[0] + 0.06
let terr = (vt - vtg)*0.6/vtg*1e3
echo "trip_err_mv = $&terr"
* 100 decisions before the trip, from 0.5 us
meas tran iref avg i(vrefsrc) from=0.5005u to=10.5005u
let q = -iref*100e-9*1e15
echo "qref_fc = $&q"
let dv = abs(v(vref) - 0.6)
meas tran dmax max dv from=0.5u to=$&tup
let dmv = dmax*1e3
echo "vref_dip_mv = $&dmv"
.endc
.end
