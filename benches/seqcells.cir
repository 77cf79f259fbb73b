tonpump setpoint, second circuit: the sequencer's standard cells alone, on the macro run's CLK, PD, CODE, BANK and ABOVE
* Sourced by benches/setpoint.sp after the macro run, in its run folder: cells_header.sp is that run's own
* header (the corner's models, temperature, vdd, code and bank), above.txt the macro's ABOVE; stdcells.spice (the
* kit's cells) and tonpump_seq_cells.spice (the flow's netlist) come from `make rtl`.
.include cells_header.sp
.include stdcells.spice
.include tonpump_seq_cells.spice

Vdd vdd 0 {vdd}

* CLK, PD and CODE as the macro run's sources, through 1 kOhm (a tile buffer's output) in place of the kit
* buffers: at reltol 1e-3 the buffers' inner nodes stopped runs with 'Timestep too small' (gear, and trap)
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vcode2 code2s 0 {vdd*floor(code/4)}
Vcode1 code1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0s 0 {vdd*(code - 2*floor(code/2))}
Vbank banks 0 {vdd*bank}
Rclk clks clk 1k
Rpd pds pd 1k
Rcode2 code2s code2 1k
Rcode1 code1s code1 1k
Rcode0 code0s code0 1k
Rbank banks bank 1k

* ABOVE as the comparator's latch drove it in the macro run
Aabove %vd([above 0]) above_wave
.model above_wave filesource (file="above.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

* outputs unloaded: in the macro d_cosim takes them
Xseqcells clk pd above code2 code1 code0 bank c_park c_run c_sel7 c_sel6 c_sel5 c_sel4 c_sel3 c_sel2 c_sel1
+ c_sel0 c_ready c_banken vdd_seq 0 tonpump_seq_cells
Vi_seq vdd vdd_seq 0

* looser than the macro's: the figure is a mean over a microsecond of leakage
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 cshunt=1e-15
.end
