tonpump pump: clkdrv + pump + pumpsub with VOUT held, clocked without a break and one cycle in ten
* Figures tagged by VOUT in tenths of a volt (15: 1.5 V, 22: 2.2 V); _b is the one-in-ten burst copy.
* iout (uA, into VOUT), vfwd_max (mV, largest source-to-well forward bias of the six diodes), vrev_max (V),
* subst_pct (pnpMPA collector charge over the charge delivered, %).
.param code=0

Vdd vdd 0 {vdd}

* ---- continuous: P1 in the CLK-low half, P2 in the next, ~2 ns dead time ----
Vp1 p1 0 pulse(0 {vdd} 2n 1n 1n 46n 100n)
Vp2 p2 0 pulse(0 {vdd} 52n 1n 1n 46n 100n)
Xdrv p1 p2 phi1 phi2 vdd 0 tonpump_clkdrv
Xpump phi1 phi2 vout n1 n2 n3 n4 n5 vdd 0 tonpump_pump
Xsub vdd n1 n2 n3 n4 n5 vout sub tonpump_pumpsub
Vsub sub 0 0
Vout vout 0 2.0

* ---- burst: one pump cycle in ten, the stage nodes relax in between (R9's worst case) ----
Vp1b p1b 0 pulse(0 {vdd} 2n 1n 1n 46n 1u)
Vp2b p2b 0 pulse(0 {vdd} 52n 1n 1n 46n 1u)
Xdrvb p1b p2b phi1b phi2b vdd 0 tonpump_clkdrv
Xpumpb phi1b phi2b voutb m1 m2 m3 m4 m5 vdd 0 tonpump_pump
Xsubb vdd m1 m2 m3 m4 m5 voutb subb tonpump_pumpsub
Vsubb subb 0 0
Voutb voutb 0 2.0

* stage nodes near their load line, so that 5 us settle them
.ic v(n1)=1.55 v(n2)=1.65 v(n3)=1.8 v(n4)=1.9 v(n5)=2.0 v(m1)=1.55 v(m2)=1.65 v(m3)=1.8 v(m4)=1.9 v(m5)=2.0
.option method=gear reltol=1e-4
.tran 1n 9u uic
.control
save v(vdd) v(n1) v(n2) v(n3) v(n4) v(n5) v(vout) v(m1) v(m2) v(m3) v(m4) v(m5) v(voutb)
+ i(vout) i(vsub) i(voutb) i(vsubb)
compose vlist values 1.5 2.2
let k = 0
while k < 2
  let vv = vlist[k]
  let tag = floor(10*vv + 0.5)
  alter vout dc = $&vv
  alter voutb dc = $&vv
  run
  * four whole burst periods, after 5 us of settling
  meas tran iav avg i(vout) from=5u to=9u
  meas tran isav avg i(vsub) from=5u to=9u
  let fmax = max(max(max(v(vdd) - v(n1), v(n1) - v(n2)), max(v(n2) - v(n3), v(n3) - v(n4))), max(v(n4) - v(n5), v(n5) - v(vout)))
  let fmin = min(min(min(v(vdd) - v(n1), v(n1) - v(n2)), min(v(n2) - v(n3), v(n3) - v(n4))), min(v(n4) - v(n5), v(n5) - v(vout)))
  meas tran mx max fmax from=5u to=9u
  meas tran mn min fmin from=5u to=9u
  let iout = iav*1e6
  let vf = 1000*mx
  let vr = -mn
  let sp = 100*abs(isav)/iav
  echo "iout_$&tag = $&iout"
  echo "vfwd_max_$&tag = $&vf"
  echo "vrev_max_$&tag = $&vr"
  echo "subst_pct_$&tag = $&sp"
  meas tran iavb avg i(voutb) from=5u to=9u
  meas tran isavb avg i(vsubb) from=5u to=9u
  let fmaxb = max(max(max(v(vdd) - v(m1), v(m1) - v(m2)), max(v(m2) - v(m3), v(m3) - v(m4))), max(v(m4) - v(m5), v(m5) - v(voutb)))
  let fminb = min(min(min(v(vdd) - v(m1), v(m1) - v(m2)), min(v(m2) - v(m3), v(m3) - v(m4))), min(v(m4) - v(m5), v(m5) - v(voutb)))
  meas tran mxb max fmaxb from=5u to=9u
  meas tran mnb min fminb from=5u to=9u
  let ioutb = iavb*1e6
  let vfb = 1000*mxb
  let vrb = -mnb
  let spb = 100*abs(isavb)/iavb
  echo "iout_b$&tag = $&ioutb"
  echo "vfwd_max_b$&tag = $&vfb"
  echo "vrev_max_b$&tag = $&vrb"
  echo "subst_pct_b$&tag = $&spb"
  let k = k + 1
end
.endc
.end
