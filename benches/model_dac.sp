model dac: the divider's tap ratio TAP / VOUT of each code at DC, through the park block's feed
* VOUT held at each code's target, PARK = 0 (feed on), the selected tap read through the mux with the other seven
* gates off, the comparator's gates as TAP's and REFF's load. Prints ratio_K (TAP / VOUT), reff_err_mv_K
* (REFF - VREF) and rload_mohm (VOUT over its current at code 5, the string's load on the reservoir); and the
* reservoir's capacitance c_res_pf, from its admittance at 1 MHz. A second divider, at code 5, sees VOUT climb at
* 0.2 V/us as in the wake-up: lag_mv_5 is how far TAP - REFF lags what the DC ratio gives it as VOUT crosses 2 V
* (mV at the output), the middle taps' section lag (R12) that lets the climb run past the trip.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vref vref 0 0.6
vout vout 0 1.5
vpark park 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
xpark park vout strtop vdd 0 tonpump_park
xdac strtop vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tap reff vdd 0 tonpump_dac
xcomp tap reff ck above vdd 0 tonpump_comp
vck ck 0 0
* the climbing divider, code 5
vclimb vclimb 0 pwl(0 1.6 0.2u 1.6 3.2u 2.2)
vsell sell 0 0
vselh selh 0 {vdd}
xparkc park vclimb strtopc vdd 0 tonpump_park
xdacc strtopc vref sell sell sell sell sell selh sell sell tapc reffc vdd 0 tonpump_dac
xcompc tapc reffc ck abovec vdd 0 tonpump_comp
* the reservoir alone
xres vres 0 tonpump_reservoir
vres vres 0 dc 2 ac 1
.csparam vsel={vdd}

.control
let vh = vsel
foreach k 0 1 2 3 4 5 6 7
  let vt = 1.5 + 0.1*$k
  alter vout dc = $&vt
  alter vsel$k dc = $&vh
  op
  let ratio = v(tap)/v(vout)
  let rerr = 1e3*(v(reff) - 0.6)
  echo "ratio_$k = $&ratio"
  echo "reff_err_mv_$k = $&rerr"
  if $k = 5
    let rload = -1e-6*v(vout)/i(vout)
    echo "rload_mohm = $&rload"
  end
  alter vsel$k dc = 0
end
ac lin 1 1meg 1meg
let c_res_pf = 1e12*abs(imag(i(vres)))/(2*pi*1e6)
echo "c_res_pf = $&c_res_pf"
op
let ratio5 = (v(tapc) - v(reffc) + 0.6)/v(vclimb)
set r5 = $&ratio5
tran 5n 3.2u
let lagv = ($r5*v(vclimb) - 0.6 - v(tapc) + v(reffc))/$r5
let lag = -1
meas tran lag find lagv when v(vclimb)=2.0
let lag_mv = 1e3*lag
echo "lag_mv_5 = $&lag_mv"
.endc
.end
