seq leak probe
.param code=5 iload=1u clkon=1
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd*clkon} 50n 1n 1n 49n 100n)
vpd pd 0 {vdd}
vab above 0 0
vc2 c2 0 {vdd}
vc1 c1 0 0
vc0 c0 0 {vdd}
X1 vo 0 tonpump_reservoir
rvo vo 0 1G
.include $ROOT/build/rtl/tonpump_seq_cells.spice
vddc vddc 0 {vdd}
Xcells clk pd above c2 c1 c0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 vddc 0 tonpump_seq_cells
.option method=gear reltol=1e-4
.tran 1n 1u
.control
run
meas tran icell avg i(vddc) from=0.5u to=0.9u
.endc
.end
