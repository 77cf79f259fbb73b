tonpump pump: clkdrv + pump + pumpsub, clocked without a break, VOUT held (design review R3, R5)
* Prints, for VOUT held at 1.1, 1.5, 2.0, 2.2, 2.4 V (alter of Vout, bounded by its list), each figure tagged with
* VOUT in tenths of a volt (iout_15 is at 1.5 V; a tag with a dot is cut there by signoff): iout_* (uA, mean into
* VOUT over the last 2 us), idd_* (uA), vfwd_max_* (mV, largest source-to-well forward bias of the six diodes),
* vrev_max_* (V, largest reverse voltage), subst_pct_* (%, pnpMPA collector charge over charge delivered).
* Settling: the stage nodes start from .ic near a 2 V load line and each run lasts 8 us (80 cycles).
.param code=0
* ideal non-overlapping clkgen phases: 10 MHz, P1 in the CLK-low half, P2 in the next half, ~2 ns dead time, 1 ns edges
Vdd vdd 0 {vdd}
Vp1 p1 0 pulse(0 {vdd} 2n 1n 1n 46n 100n)
Vp2 p2 0 pulse(0 {vdd} 52n 1n 1n 46n 100n)
Xdrv p1 p2 phi1 phi2 vdd 0 tonpump_clkdrv
Xpump phi1 phi2 vout n1 n2 n3 n4 n5 vdd 0 tonpump_pump
* pnp collectors to ground through a probe: the substrate charge
Xsub vdd n1 n2 n3 n4 n5 vout sub tonpump_pumpsub
Vsub sub 0 0
Vout vout 0 2.0
.ic v(n1)=1.55 v(n2)=1.65 v(n3)=1.8 v(n4)=1.9 v(n5)=2.0
.option method=gear reltol=1e-4
.tran 0.5n 8u uic
.control
save v(vdd) v(n1) v(n2) v(n3) v(n4) v(n5) v(vout) i(vdd) i(vout) i(vsub)
compose vlist values 1.1 1.5 2.0 2.2 2.4
let k = 0
while k < 5
  let vv = vlist[k]
  let tag = floor(10*vv + 0.5)
  alter vout dc = $&vv
  run
  meas tran iav avg i(vout) from=6u to=8u
  meas tran idav avg i(vdd) from=6u to=8u
  meas tran isav avg i(vsub) from=6u to=8u
  let f0 = vdd - n1
  let f1 = n1 - n2
  let f2 = n2 - n3
  let f3 = n3 - n4
  let f4 = n4 - n5
  let f5 = n5 - vout
  meas tran m0 max f0 from=6u to=8u
  meas tran m1 max f1 from=6u to=8u
  meas tran m2 max f2 from=6u to=8u
  meas tran m3 max f3 from=6u to=8u
  meas tran m4 max f4 from=6u to=8u
  meas tran m5 max f5 from=6u to=8u
  meas tran r0 min f0 from=6u to=8u
  meas tran r1 min f1 from=6u to=8u
  meas tran r2 min f2 from=6u to=8u
  meas tran r3 min f3 from=6u to=8u
  meas tran r4 min f4 from=6u to=8u
  meas tran r5 min f5 from=6u to=8u
  let iout = iav*1e6
  let idd = -idav*1e6
  let vf = 1000*max(max(max(m0,m1),max(m2,m3)),max(m4,m5))
  let vr = -min(min(min(r0,r1),min(r2,r3)),min(r4,r5))
  let sp = 100*abs(isav)/iav
  echo "iout_$&tag = $&iout"
  echo "idd_$&tag = $&idd"
  echo "vfwd_max_$&tag = $&vf"
  echo "vrev_max_$&tag = $&vr"
  echo "subst_pct_$&tag = $&sp"
  let k = k + 1
end
.endc
.end
