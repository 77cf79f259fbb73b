model pump: clkdrv + pump + pumpsub, VOUT held, clocked without a break, at two supplies and two outputs
* The model bench (tonpump/modelbench.py) fits Vt, C and Cs / C to the load lines. Supplies {vdd} -+ 60 mV, VOUT
* held at 1.5 and 2.3 V, the ends of the codes' range: the open-circuit output of each supply is its load line's
* intercept, and its shift with the supply gives C / (C + Cs). Four points, three unknowns: the fit's misfit
* shows the load line's bend (a 1.9 V point in between lay within 0.15 % of the straight line, typ and slow).
* Prints iout_SV (uA, into VOUT; S = lo or hi, V in tenths of a volt) over 1.5 to 2 us, iout_early_SV over 1 to 1.5.
* Phases as benches/pump.sp: P1 in the CLK-low half, P2 in the next, ~2 ns dead time.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param dvdd=0.06
.param vlo={vdd - dvdd} vhi={vdd + dvdd}

* one pump with its own drivers and supply
.subckt model_pump_fixture out s params: vs=1.2
Vs s 0 {vs}
Vp1 p1 0 pulse(0 {vs} 2n 1n 1n 46n 100n)
Vp2 p2 0 pulse(0 {vs} 52n 1n 1n 46n 100n)
Xdrv p1 p2 phi1 phi2 s 0 tonpump_clkdrv
Xpump phi1 phi2 out n1 n2 n3 n4 n5 s 0 tonpump_pump
Xsub s n1 n2 n3 n4 n5 out 0 tonpump_pumpsub
.ends model_pump_fixture

Xlo15 olo15 slo15 model_pump_fixture vs={vlo}
Xlo23 olo23 slo23 model_pump_fixture vs={vlo}
Xhi15 ohi15 shi15 model_pump_fixture vs={vhi}
Xhi23 ohi23 shi23 model_pump_fixture vs={vhi}
Vlo15 olo15 0 1.5
Vlo23 olo23 0 2.3
Vhi15 ohi15 0 1.5
Vhi23 ohi23 0 2.3

* stage nodes on a straight line from the supply to VOUT, near their load line, so that 1 us settles them
.ic v(xlo15.n1)={vlo+0.30} v(xlo15.n2)={vlo+0.35} v(xlo15.n3)={vlo+0.40} v(xlo15.n4)={vlo+0.45} v(xlo15.n5)={vlo+0.50}
.ic v(xlo23.n1)={vlo+0.40} v(xlo23.n2)={vlo+0.55} v(xlo23.n3)={vlo+0.75} v(xlo23.n4)={vlo+0.95} v(xlo23.n5)={vlo+1.15}
.ic v(xhi15.n1)={vhi+0.30} v(xhi15.n2)={vhi+0.35} v(xhi15.n3)={vhi+0.40} v(xhi15.n4)={vhi+0.45} v(xhi15.n5)={vhi+0.50}
.ic v(xhi23.n1)={vhi+0.40} v(xhi23.n2)={vhi+0.55} v(xhi23.n3)={vhi+0.75} v(xhi23.n4)={vhi+0.95} v(xhi23.n5)={vhi+1.15}
.option method=gear reltol=1e-4 cshunt=1e-15
.tran 1n 2u
.control
save i(vlo15) i(vlo23) i(vhi15) i(vhi23)
run
* two whole-cycle windows: the model bench takes the last, and fails when the first differs by more than 2 %
foreach name lo15 lo23 hi15 hi23
  * a failed meas keeps the old value: both start at -1, which the model bench refuses
  let ia = -1
  let ib = -1
  meas tran ia avg i(v$name) from=1u to=1.5u
  meas tran ib avg i(v$name) from=1.5u to=2u
  let ia_ua = 1e6*ia
  let ib_ua = 1e6*ib
  echo "iout_early_$name = $&ia_ua"
  echo "iout_$name = $&ib_ua"
end
.endc
.end
