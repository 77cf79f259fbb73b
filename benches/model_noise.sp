model noise: the comparator's input noise and the divider's, from .noise, for the model's estimate
* 1. The divider at code 7, VOUT a quiet source: noise of TAP - REFF (the string and its replica, the mux gates),
*    spectrum to model_noise_dac.txt. Its low-frequency density is checked against 4kT R of the two taps' sources.
* 2. The input pair at its integration operating point: the comparator's tail switch (1u/0.13u, on) and the pair
*    (4u/1u each, as ip/tonpump_comp.spice), drains held at VDD - 0.2 V (the precharged nodes as they start to
*    fall), gates at 0.6 V. The differential drain current is the output; the input-referred spectrum goes to
*    model_noise_pair.txt. Two operating points, 0 and 1 mV differential, give a device's gm / Id (id_0mv, id_1mv).
* 3. A transient of the comparator with equal inputs: t_int_ns, from CK rising to SP 0.4 V below VDD (the
*    integration window, which the model bench takes as the pair's noise bandwidth 1 / (2 t_int)).
* Sparse solver: KLU breaks .noise.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.csparam vh={vdd/2}
.csparam vsp={vdd - 0.4}

* ---- 1: divider ----
vdd vdd 0 {vdd}
vref vref 0 0.6
vout vout 0 dc 2.2 ac 1
vpark park 0 0
vsl sel_lo 0 0
vsh sel_hi 0 {vdd}
xpark park vout strtop vdd 0 tonpump_park
xdac strtop vref sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_hi tap reff vdd 0 tonpump_dac
xcl tap reff ckl abovel vdd 0 tonpump_comp
vckl ckl 0 0

* ---- 2: input pair ----
vinp inp 0 dc 0.6 ac 1
vinn inn 0 0.6
vdp sp_h 0 {vdd - 0.2}
vdn sn_h 0 {vdd - 0.2}
vsp sp_h sp 0
vsn sn_h sn 0
xmt tl vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xm1 sp inp tl 0 sg13_lv_nmos w=4u l=1u
xm2 sn inn tl 0 sg13_lv_nmos w=4u l=1u
hp dif mid vsp 1
hn mid 0 vsn -1

* ---- 3: integration window ----
vck ck 0 pulse(0 {vdd} 10n 0.1n 0.1n 49n 100n)
vcm cm 0 0.6
xct cm cm ck above vdd 0 tonpump_comp
cab above 0 5f
.ic v(xct.lq)=0 v(xct.lqb)={vdd}

.option method=gear reltol=1e-4
.control
noise v(tap, reff) vout dec 20 1 10g
setplot noise1
wrdata model_noise_dac.txt onoise_spectrum
setplot noise2
let vn_dac_uv = 1e6*onoise_total
echo "noise_dac_total_uv = $&vn_dac_uv"
noise v(dif) vinp dec 20 1k 10g
setplot noise3
wrdata model_noise_pair.txt inoise_spectrum
op
let ipair_ua = 1e6*(i(vsp) + i(vsn))
let id_a = i(vsp)
echo "pair_current_ua = $&ipair_ua"
echo "id_0mv = $&id_a"
* gm / Id of one input device: its drain current with 1 mV of differential input (the tail node stays)
alter vinp dc = 0.6005
alter vinn dc = 0.5995
op
let id_b = i(vsp)
echo "id_1mv = $&id_b"
alter vinp dc = 0.6
alter vinn dc = 0.6
tran 0.01n 12n
let t_int = -1
meas tran t_int trig v(ck) val=$&vh rise=1 targ v(xct.sp) val=$&vsp fall=1
let t_int_ns = 1e9*t_int
echo "t_int_ns = $&t_int_ns"
.endc
.end
