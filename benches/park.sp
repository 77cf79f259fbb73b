park switch, divider feed and level shifter (tonpump_park)
* Five copies of the block, each with its own sources, in one transient:
*  XA  VOUT on 100 pF from 2.3 V with 1 uA load and the 4.4 MOhm string; PARK rises at 200 ns:
*      t_park_us (until VOUT <= VDD + 20 mV), then vpark_mv = VDD - VOUT, settled, at 1 uA (PARK = 1)
*  XD  power-down: PARK = 1, VOUT held at VDD by its own source, string on STRTOP: ipd_na from VDD and VOUT
*  XF1 XF2  PARK = 0, VOUT held at 2.35 V and 1.5 V, 1 uA drawn from STRTOP: rfeed_kohm (2.35 V first)
*  XU1 XU2  shifter flips with VDD = vflip (1.08 V, the supply minimum, at every corner) and VOUT held at 1.08 V
*      and 2.35 V: PARK rises at 200 ns and falls at 1200 ns. A flip is the later of PG and FG crossing VOUT/2;
*      one that has not completed 500 ns after its PARK edge prints 1e6 ns, never an old value.
.param vdd=1.2 vflip=1.08 vhi=2.35 vlo=1.5

* ---- XA: park-on time and parked drop ----
VDDA vdda 0 {vdd}
VPKA parka 0 pulse(0 {vdd} 200n 1n 1n 1 2)
XA parka voa sta vdda 0 tonpump_park
CA voa 0 100p
ILA voa 0 1u
RSA sta 0 4.4meg
.ic v(voa)=2.3

* ---- XD: power-down leakage ----
VDDD vddd 0 {vdd}
VOD vod 0 {vdd}
XD vddd vod std vddd 0 tonpump_park
RSD std 0 4.4meg

* ---- XF1, XF2: feed on-resistance ----
VDDF vddf 0 {vdd}
VOF1 vof1 0 {vhi}
XF1 0 vof1 stf1 vddf 0 tonpump_park
IF1 stf1 0 1u
VOF2 vof2 0 {vlo}
XF2 0 vof2 stf2 vddf 0 tonpump_park
IF2 stf2 0 1u

* ---- XU1, XU2: shifter flips at VDD = 1.08 V ----
VDDU vddu 0 {vflip}
VPKU parku 0 pulse(0 {vflip} 200n 1n 1n 1u 2)
VOU1 vou1 0 {vflip}
XU1 parku vou1 stu1 vddu 0 tonpump_park
RSU1 stu1 0 4.4meg
VOU2 vou2 0 {vhi}
XU2 parku vou2 stu2 vddu 0 tonpump_park
RSU2 stu2 0 4.4meg

.option method=gear reltol=1e-4
.save v(voa) v(vdda) i(vddd) i(vod) v(vof1) v(stf1) v(vof2) v(stf2) v(vddu) v(vou2)
+ v(xu1.pg) v(xu1.fg) v(xu2.pg) v(xu2.fg)
.tran 1n 10u
.control
run
* supply levels as vectors (a .param is not a vector)
meas tran vdd_park find v(vdda) at=1u
meas tran vdd_flip find v(vddu) at=1u
meas tran vout_high find v(vou2) at=1u
meas tran vout_low find v(vof2) at=1u
* park-on time from the PARK edge (50 % at 200.5 ns) until VOUT <= VDD + 20 mV
let vout_parked = vdd_park + 0.02
meas tran t_parked when v(voa)=$&vout_parked fall=1
let t_park_us = (t_parked - 200.5e-9) * 1e6
echo "t_park_us = $&t_park_us"
* parked drop VDD - VOUT at 1 uA, settled
meas tran vout_settled avg v(voa) from=9u to=10u
let vpark_mv = (vdd_park - vout_settled) * 1e3
echo "vpark_mv = $&vpark_mv"
* power-down current into the block from VDD and VOUT together, averaged
meas tran i_vdd_pd avg i(vddd) from=5u to=10u
meas tran i_vout_pd avg i(vod) from=5u to=10u
let ipd_na = -(i_vdd_pd + i_vout_pd) * 1e9
echo "ipd_na = $&ipd_na"
* feed on-resistance at 1 uA: VOUT = 2.35 V, then 1.5 V
meas tran strtop_high avg v(stf1) from=9u to=10u
let rfeed_kohm = (vout_high - strtop_high) / 1e-6 / 1e3
echo "rfeed_kohm = $&rfeed_kohm"
meas tran strtop_low avg v(stf2) from=9u to=10u
let rfeed_kohm = (vout_low - strtop_low) / 1e-6 / 1e3
echo "rfeed_kohm = $&rfeed_kohm"
* shifter flips: state checks first, so that a flip that never happened can't reuse a crossing
meas tran pg_low_up find v(xu1.pg) at=700n
meas tran fg_low_up find v(xu1.fg) at=700n
meas tran pg_low_down find v(xu1.pg) at=1700n
meas tran fg_low_down find v(xu1.fg) at=1700n
meas tran pg_high_up find v(xu2.pg) at=700n
meas tran fg_high_up find v(xu2.fg) at=700n
meas tran pg_high_down find v(xu2.pg) at=1700n
meas tran fg_high_down find v(xu2.fg) at=1700n
let half_low = vdd_flip / 2
let half_high = vout_high / 2
* VOUT = 1.08 V, up (PARK rising)
let tflip_up_ns = 1e6
if (pg_low_up < 0.1*vdd_flip) & (fg_low_up > 0.9*vdd_flip)
  meas tran t_pg_low_up when v(xu1.pg)=$&half_low fall=1
  meas tran t_fg_low_up when v(xu1.fg)=$&half_low rise=1
  let t_later = t_pg_low_up
  if t_fg_low_up > t_pg_low_up
    let t_later = t_fg_low_up
  end
  let tflip_up_ns = (t_later - 200.5e-9) * 1e9
end
echo "tflip_up_ns = $&tflip_up_ns"
* VOUT = 1.08 V, down (PARK falling)
let tflip_dn_ns = 1e6
if (pg_low_down > 0.9*vdd_flip) & (fg_low_down < 0.1*vdd_flip)
  meas tran t_pg_low_down when v(xu1.pg)=$&half_low rise=1
  meas tran t_fg_low_down when v(xu1.fg)=$&half_low fall=1
  let t_later = t_pg_low_down
  if t_fg_low_down > t_pg_low_down
    let t_later = t_fg_low_down
  end
  let tflip_dn_ns = (t_later - 1200.5e-9) * 1e9
end
echo "tflip_dn_ns = $&tflip_dn_ns"
* VOUT = 2.35 V, up
let tflip_up_ns = 1e6
if (pg_high_up < 0.1*vout_high) & (fg_high_up > 0.9*vout_high)
  meas tran t_pg_high_up when v(xu2.pg)=$&half_high fall=1
  meas tran t_fg_high_up when v(xu2.fg)=$&half_high rise=1
  let t_later = t_pg_high_up
  if t_fg_high_up > t_pg_high_up
    let t_later = t_fg_high_up
  end
  let tflip_up_ns = (t_later - 200.5e-9) * 1e9
end
echo "tflip_up_ns = $&tflip_up_ns"
* VOUT = 2.35 V, down
let tflip_dn_ns = 1e6
if (pg_high_down > 0.9*vout_high) & (fg_high_down < 0.1*vout_high)
  meas tran t_pg_high_down when v(xu2.pg)=$&half_high rise=1
  meas tran t_fg_high_down when v(xu2.fg)=$&half_high fall=1
  let t_later = t_pg_high_down
  if t_fg_high_down > t_pg_high_down
    let t_later = t_fg_high_down
  end
  let tflip_dn_ns = (t_later - 1200.5e-9) * 1e9
end
echo "tflip_dn_ns = $&tflip_dn_ns"
.endc
.end
