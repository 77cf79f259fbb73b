dac: string resistance and tap ratios at DC, each code's tap selected with STRTOP at that code's target
* STRTOP is held by a source (the feed's drop is the park block's); TAP is read through the mux with the other
* seven gates off, so their leakage is in the ratio. The ratio error of code k is TAP / STRTOP against
* 0.6 / (1.5 + 0.1 k), in percent.
.param code=0

vdd vdd 0 {vdd}
vref vref 0 0.6
vstr strtop 0 1.5
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
xdac strtop vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tap reff vdd 0 tonpump_dac
* TAP and REFF load: the comparator's input pair (gates only at DC)
xcomp tap reff ck above vdd 0 tonpump_comp
vck ck 0 0

.csparam vsel={vdd}

.control
let vh = vsel
let errs = vector(8)
let rs = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let vt = 1.5 + 0.1*$k
  alter vstr dc = $&vt
  alter vsel0 dc = 0
  alter vsel$k dc = $&vh
  op
  let rs[$k] = -v(strtop)/i(vstr)
  let errs[$k] = 100*(v(tap)/v(strtop)/(0.6/vt) - 1)
  alter vsel$k dc = 0
end
let rstring = 1e-6*rs[5]
let worst = vecmax(abs(errs))
let e0 = errs[0]
let e7 = errs[7]
echo "rstring_mohm = $&rstring"
echo "ratio_err_pct = $&worst"
echo "ratio_err_tap0_pct = $&e0"
echo "ratio_err_tap7_pct = $&e7"
.endc
.end
