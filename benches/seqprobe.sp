seq probe
.param code=5 iload=1u
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vab above 0 pwl(0 0 1.5u 0 1.501u {vdd})
vc2 c2 0 {vdd}
vc1 c1 0 0
vc0 c0 0 {vdd}
.model seq_a2d adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model seq_d2a dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tonpump_seq_cosim.vvp"]
aa2d [clk pd above c2 c1 c0] [dclk dpd dabove dc2 dc1 dc0] seq_a2d
aseq [dclk dpd dabove dc2 dc1 dc0] [dpark drun ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dready] seq_cosim
ad2a [dpark drun ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dready] [park run s7 s6 s5 s4 s3 s2 s1 s0 ready] seq_d2a
X1 vo 0 tonpump_reservoir
rvo vo 0 1G
.include $ROOT/build/rtl/tonpump_seq_cells.spice
vddc vddc 0 {vdd}
Xcells clk pd above c2 c1 c0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 vddc 0 tonpump_seq_cells
.option method=gear reltol=1e-4
.tran 1n 6u
.control
run
meas tran t_run when v(run)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran icell_pd avg i(vddc) from=0.2u to=0.9u
meas tran icell_run avg i(vddc) from=1.5u to=4.5u
meas tran icell_rdy avg i(vddc) from=5.2u to=5.95u
meas tran s5v find v(s5) at=3u
meas tran s7v find v(s7) at=3u
rusage time totiter traniter
.endc
.end
