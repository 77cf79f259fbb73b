tonpump pump: clkdrv + pump + pumpsub with VOUT held, clocked without a break and one cycle in ten, one and two banks
* Figures tagged by VOUT in tenths of a volt (15: 1.5 V, 22: 2.2 V); _b is the one-in-ten burst copy; _bank22 is
* both banks from clkgen (RUN high, ABOVE low, BANK high) into one held 2.2 V.
* iout (uA, into VOUT), vfwd_max (mV, largest source-to-well forward bias of the diodes), vrev_max (V),
* subst_pct (pnpMPA collector charge over the charge delivered, %).
* Two passes, each copy clocked in one of them and idle in the other: the bursts over 9 us, the unbroken copies
* over 3 us, read from 2 us (at slow, against the one-pass deck's 5 to 9 us: iout_22 0.15 % lower, iout_15 0.04 %
* higher, vfwd_max within 0.7 mV). One pass of 9 us with every copy clocked cost 3.3 times as much.
.param code=0
.param burst=1 steady=1

Vdd vdd 0 {vdd}

* ---- one bank, unbroken: P1 in the CLK-low half, P2 in the next, ~2 ns dead time ----
Vp1 p1 0 pulse(0 {vdd*steady} 2n 1n 1n 46n 100n)
Vp2 p2 0 pulse(0 {vdd*steady} 52n 1n 1n 46n 100n)
Xdrv_15 p1 p2 phi1_15 phi2_15 vdd 0 tonpump_clkdrv
Xpump_15 phi1_15 phi2_15 vout_15 n1_15 n2_15 n3_15 n4_15 n5_15 vdd 0 tonpump_pump
Xsub_15 vdd n1_15 n2_15 n3_15 n4_15 n5_15 vout_15 sub_15 tonpump_pumpsub
Vsub_15 sub_15 0 0
Vout_15 vout_15 0 1.5
Xdrv_22 p1 p2 phi1_22 phi2_22 vdd 0 tonpump_clkdrv
Xpump_22 phi1_22 phi2_22 vout_22 n1_22 n2_22 n3_22 n4_22 n5_22 vdd 0 tonpump_pump
Xsub_22 vdd n1_22 n2_22 n3_22 n4_22 n5_22 vout_22 sub_22 tonpump_pumpsub
Vsub_22 sub_22 0 0
Vout_22 vout_22 0 2.2

* ---- one bank, one pump cycle in ten: the stage nodes relax in between (R9's worst case) ----
Vp1b p1b 0 pulse(0 {vdd*burst} 2n 1n 1n 46n 1u)
Vp2b p2b 0 pulse(0 {vdd*burst} 52n 1n 1n 46n 1u)
Xdrv_b15 p1b p2b phi1_b15 phi2_b15 vdd 0 tonpump_clkdrv
Xpump_b15 phi1_b15 phi2_b15 vout_b15 n1_b15 n2_b15 n3_b15 n4_b15 n5_b15 vdd 0 tonpump_pump
Xsub_b15 vdd n1_b15 n2_b15 n3_b15 n4_b15 n5_b15 vout_b15 sub_b15 tonpump_pumpsub
Vsub_b15 sub_b15 0 0
Vout_b15 vout_b15 0 1.5
Xdrv_b22 p1b p2b phi1_b22 phi2_b22 vdd 0 tonpump_clkdrv
Xpump_b22 phi1_b22 phi2_b22 vout_b22 n1_b22 n2_b22 n3_b22 n4_b22 n5_b22 vdd 0 tonpump_pump
Xsub_b22 vdd n1_b22 n2_b22 n3_b22 n4_b22 n5_b22 vout_b22 sub_b22 tonpump_pumpsub
Vsub_b22 sub_b22 0 0
Vout_b22 vout_b22 0 2.2

* ---- two banks, unbroken, as in the macro: clkgen's P1, P2 to bank A's drivers, P1B, P2B to bank B's ----
* CLK through a kit buffer on the tile's supply, falling 3 ns before the other copies' P1 so the edges coincide;
* RUN low for the first cycle (the latches cleared), then high; ABOVE low and clkgen's BANK input (the
* sequencer's BANKEN in the macro, bank B joined) high, each through 1 kOhm. A clkgen whose bank path fails
* leaves bank B idle here, and iout_bank22 falls to one bank's
Vtile vtile 0 {vdd}
Vclk clki 0 pulse(0 {vdd*steady} 47n 1n 1n 49n 100n)
Xbclk clk clki vtile 0 sg13g2_buf_2
Vrun runi 0 pwl(0 0 100n 0 101n {vdd*steady})
Rrun runi run 1k
Rabove above 0 1k
Vbank banki 0 {vdd}
Rbank banki bank 1k
Xclkgen clk run above bank ckc p1a p2a p1c p2c vdd 0 tonpump_clkgen
* the comparator's clock input
Cckc ckc 0 20f
Xdrv_22a p1a p2a phi1_22a phi2_22a vdd 0 tonpump_clkdrv
Xdrv_22c p1c p2c phi1_22c phi2_22c vdd 0 tonpump_clkdrv
Xpump_22a phi1_22a phi2_22a vout_bank22 n1_22a n2_22a n3_22a n4_22a n5_22a vdd 0 tonpump_pump
Xsub_22a vdd n1_22a n2_22a n3_22a n4_22a n5_22a vout_bank22 sub_bank22 tonpump_pumpsub
Xpump_22c phi1_22c phi2_22c vout_bank22 n1_22c n2_22c n3_22c n4_22c n5_22c vdd 0 tonpump_pump
Xsub_22c vdd n1_22c n2_22c n3_22c n4_22c n5_22c vout_bank22 sub_bank22 tonpump_pumpsub
Vsub_bank22 sub_bank22 0 0
Vout_bank22 vout_bank22 0 2.2

* stage nodes near their load line
.ic v(n1_15)=1.55 v(n2_15)=1.65 v(n3_15)=1.8 v(n4_15)=1.9 v(n5_15)=2.0
.ic v(n1_22)=1.55 v(n2_22)=1.65 v(n3_22)=1.8 v(n4_22)=1.9 v(n5_22)=2.0
.ic v(n1_b15)=1.55 v(n2_b15)=1.65 v(n3_b15)=1.8 v(n4_b15)=1.9 v(n5_b15)=2.0
.ic v(n1_b22)=1.55 v(n2_b22)=1.65 v(n3_b22)=1.8 v(n4_b22)=1.9 v(n5_b22)=2.0
.ic v(n1_22a)=1.55 v(n2_22a)=1.65 v(n3_22a)=1.8 v(n4_22a)=1.9 v(n5_22a)=2.0
.ic v(n1_22c)=1.55 v(n2_22c)=1.65 v(n3_22c)=1.8 v(n4_22c)=1.9 v(n5_22c)=2.0
.option method=gear reltol=1e-4
.tran 1n 9u uic
.control
save v(vdd) v(n1_15) v(n2_15) v(n3_15) v(n4_15) v(n5_15) v(vout_15) i(vout_15) i(vsub_15)
+ v(n1_22) v(n2_22) v(n3_22) v(n4_22) v(n5_22) v(vout_22) i(vout_22) i(vsub_22)
+ v(n1_b15) v(n2_b15) v(n3_b15) v(n4_b15) v(n5_b15) v(vout_b15) i(vout_b15) i(vsub_b15)
+ v(n1_b22) v(n2_b22) v(n3_b22) v(n4_b22) v(n5_b22) v(vout_b22) i(vout_b22) i(vsub_b22)
+ v(n1_22a) v(n2_22a) v(n3_22a) v(n4_22a) v(n5_22a) v(n1_22c) v(n2_22c) v(n3_22c) v(n4_22c) v(n5_22c)
+ v(vout_bank22) i(vout_bank22) i(vsub_bank22)

* ---- the bursts: four whole burst periods after 5 us of settling ----
alterparam steady=0
alterparam burst=1
reset
tran 1n 9u uic
foreach tag b15 b22
  let iav = -1
  let isav = -1
  meas tran iav avg i(vout_$tag) from=5u to=9u
  meas tran isav avg i(vsub_$tag) from=5u to=9u
  let fmax = max(max(max(v(vdd) - v(n1_$tag), v(n1_$tag) - v(n2_$tag)), max(v(n2_$tag) - v(n3_$tag), v(n3_$tag) - v(n4_$tag))), max(v(n4_$tag) - v(n5_$tag), v(n5_$tag) - v(vout_$tag)))
  let fmin = min(min(min(v(vdd) - v(n1_$tag), v(n1_$tag) - v(n2_$tag)), min(v(n2_$tag) - v(n3_$tag), v(n3_$tag) - v(n4_$tag))), min(v(n4_$tag) - v(n5_$tag), v(n5_$tag) - v(vout_$tag)))
  meas tran mx max fmax from=5u to=9u
  meas tran mn min fmin from=5u to=9u
  let iout = iav*1e6
  let vf = 1000*mx
  let vr = -mn
  let sp = 100*abs(isav)/iav
  echo "iout_$tag = $&iout"
  echo "vfwd_max_$tag = $&vf"
  echo "vrev_max_$tag = $&vr"
  echo "subst_pct_$tag = $&sp"
end

* ---- unbroken, one bank and two: ten whole cycles after 2 us ----
alterparam steady=1
alterparam burst=0
reset
tran 1n 3u uic
foreach tag 15 22
  let fmax_$tag = max(max(max(v(vdd) - v(n1_$tag), v(n1_$tag) - v(n2_$tag)), max(v(n2_$tag) - v(n3_$tag), v(n3_$tag) - v(n4_$tag))), max(v(n4_$tag) - v(n5_$tag), v(n5_$tag) - v(vout_$tag)))
  let fmin_$tag = min(min(min(v(vdd) - v(n1_$tag), v(n1_$tag) - v(n2_$tag)), min(v(n2_$tag) - v(n3_$tag), v(n3_$tag) - v(n4_$tag))), min(v(n4_$tag) - v(n5_$tag), v(n5_$tag) - v(vout_$tag)))
end
foreach tag 22a 22c
  let fmax_$tag = max(max(max(v(vdd) - v(n1_$tag), v(n1_$tag) - v(n2_$tag)), max(v(n2_$tag) - v(n3_$tag), v(n3_$tag) - v(n4_$tag))), max(v(n4_$tag) - v(n5_$tag), v(n5_$tag) - v(vout_bank22)))
  let fmin_$tag = min(min(min(v(vdd) - v(n1_$tag), v(n1_$tag) - v(n2_$tag)), min(v(n2_$tag) - v(n3_$tag), v(n3_$tag) - v(n4_$tag))), min(v(n4_$tag) - v(n5_$tag), v(n5_$tag) - v(vout_bank22)))
end
* both banks' twelve diodes; both pumpsubs share the probe Vsub_bank22
let fmax_bank22 = max(fmax_22a, fmax_22c)
let fmin_bank22 = min(fmin_22a, fmin_22c)
foreach tag 15 22 bank22
  let iav = -1
  let isav = -1
  meas tran iav avg i(vout_$tag) from=2u to=3u
  meas tran isav avg i(vsub_$tag) from=2u to=3u
  meas tran mx max fmax_$tag from=2u to=3u
  meas tran mn min fmin_$tag from=2u to=3u
  let iout = iav*1e6
  let vf = 1000*mx
  let vr = -mn
  let sp = 100*abs(isav)/iav
  echo "iout_$tag = $&iout"
  echo "vfwd_max_$tag = $&vf"
  echo "vrev_max_$tag = $&vr"
  echo "subst_pct_$tag = $&sp"
end
.endc
.end
