model trip: the loop's decision level through the divider at each code, mismatch off
* The path of benches/mismatch.sp, one fixture a code: park feed, dac, comparator, and the comparator clocked by a
* clkgen of its own, CLK through a kit buffer, RUN high and clkgen's ABOVE input held high (P1 and P2 quiet).
* The loop pumps on the first decision below its trip while VOUT droops under the load, so each code's VOUT falls
* at its droop rate dropK (V/s) from its centre vcK (VREF over the tap ratio) + 5 mV until tramp; the model bench
* sets them. vdec_K (V): VOUT at the CKC rising edge that decided the first ABOVE = 0. The run stops at the last
* code's decision. A code whose runK is 0 is left out and prints nothing.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STDCELLS
.csparam vh={vdd/2}
.param vc0=1.5 vc1=1.6 vc2=1.7 vc3=1.8 vc4=1.9 vc5=2.0 vc6=2.1 vc7=2.2
.param drop0=15e3 drop1=15e3 drop2=15e3 drop3=15e3 drop4=15e3 drop5=15e3 drop6=15e3 drop7=15e3
.param tramp=10e-6
.param run0=1 run1=1 run2=1 run3=1 run4=1 run5=1 run6=1 run7=1
.csparam tstop={tramp}
.csparam run0={run0} run1={run1} run2={run2} run3={run3} run4={run4} run5={run5} run6={run6} run7={run7}

.subckt model_trip_fixture vout clki above ckc vdd params: code=0 centre=1.5 rate=15e3
vref vref 0 0.6
vpark park 0 0
vrun run 0 {vdd}
vsel0 sel0 0 {vdd*(code == 0)}
vsel1 sel1 0 {vdd*(code == 1)}
vsel2 sel2 0 {vdd*(code == 2)}
vsel3 sel3 0 {vdd*(code == 3)}
vsel4 sel4 0 {vdd*(code == 4)}
vsel5 sel5 0 {vdd*(code == 5)}
vsel6 sel6 0 {vdd*(code == 6)}
vsel7 sel7 0 {vdd*(code == 7)}
vramp vout 0 pwl(0 {centre + 0.005} {tramp} {centre + 0.005 - rate*tramp})
xbclk clk clki vdd 0 sg13g2_buf_2
xclkgen clk run vdd 0 ckc p1 p2 p1b p2b vdd 0 tonpump_clkgen
xpark park vout strtop vdd 0 tonpump_park
xdac strtop vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tap reff vdd 0 tonpump_dac
xcomp tap reff ckc above vdd 0 tonpump_comp
* ABOVE's load: clkgen's latch input and the sequencer's input, with their wire (as benches/comp.sp)
cab above 0 5f
.ends model_trip_fixture

vdd vdd 0 {vdd}
vclk clki 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
* each comparator's latch starts at ABOVE = 1, which the first decisions, above the centre, keep; clkgen's
* latches as ABOVE high leaves them
.if (run0 == 1)
x0 vout0 clki above0 ckc0 vdd model_trip_fixture code=0 centre={vc0} rate={drop0}
.ic v(x0.xcomp.lq)={vdd} v(x0.xcomp.lqb)=0 v(x0.xclkgen.a)=0 v(x0.xclkgen.b)=0
.endif
.if (run1 == 1)
x1 vout1 clki above1 ckc1 vdd model_trip_fixture code=1 centre={vc1} rate={drop1}
.ic v(x1.xcomp.lq)={vdd} v(x1.xcomp.lqb)=0 v(x1.xclkgen.a)=0 v(x1.xclkgen.b)=0
.endif
.if (run2 == 1)
x2 vout2 clki above2 ckc2 vdd model_trip_fixture code=2 centre={vc2} rate={drop2}
.ic v(x2.xcomp.lq)={vdd} v(x2.xcomp.lqb)=0 v(x2.xclkgen.a)=0 v(x2.xclkgen.b)=0
.endif
.if (run3 == 1)
x3 vout3 clki above3 ckc3 vdd model_trip_fixture code=3 centre={vc3} rate={drop3}
.ic v(x3.xcomp.lq)={vdd} v(x3.xcomp.lqb)=0 v(x3.xclkgen.a)=0 v(x3.xclkgen.b)=0
.endif
.if (run4 == 1)
x4 vout4 clki above4 ckc4 vdd model_trip_fixture code=4 centre={vc4} rate={drop4}
.ic v(x4.xcomp.lq)={vdd} v(x4.xcomp.lqb)=0 v(x4.xclkgen.a)=0 v(x4.xclkgen.b)=0
.endif
.if (run5 == 1)
x5 vout5 clki above5 ckc5 vdd model_trip_fixture code=5 centre={vc5} rate={drop5}
.ic v(x5.xcomp.lq)={vdd} v(x5.xcomp.lqb)=0 v(x5.xclkgen.a)=0 v(x5.xclkgen.b)=0
.endif
.if (run6 == 1)
x6 vout6 clki above6 ckc6 vdd model_trip_fixture code=6 centre={vc6} rate={drop6}
.ic v(x6.xcomp.lq)={vdd} v(x6.xcomp.lqb)=0 v(x6.xclkgen.a)=0 v(x6.xclkgen.b)=0
.endif
.if (run7 == 1)
x7 vout7 clki above7 ckc7 vdd model_trip_fixture code=7 centre={vc7} rate={drop7}
.ic v(x7.xcomp.lq)={vdd} v(x7.xcomp.lqb)=0 v(x7.xclkgen.a)=0 v(x7.xclkgen.b)=0
.endif
* options and step bound as benches/mismatch.sp (the reasons are there)
.option method=gear reltol=5e-5 rshunt=1e12 abstol=1e-10 vntol=1e-5 cshunt=1e-15

.control
* the codes simulated
set codes = ( )
foreach k 0 1 2 3 4 5 6 7
  if run$k = 1
    set codes = ( $codes $k )
    save vout$k above$k ckc$k
  end
end
* Run until each code has decided ABOVE = 0: ABOVE still low 60 ns after it fell, past the end of the CKC pulse,
* where clkgen's latch takes it. A fall that does not last is no decision: on clkgen's slower CKC edge at fast,
* ON and OP fall together at the first decision and both latch inputs pull ABOVE low for about 2 ns.
* A pass that ends short of its stop (the run aborted) ends the loop, and the model bench reads the log's error.
set started = 0
foreach k $codes
  let waiting = 1
  while waiting > 0
    if $started = 0
      stop when v(above$k) < $&vh
      tran 10n $&tstop 0 1n
      set started = 1
    else
      let t_now = time[length(time) - 1]
      if t_now > tstop - 1e-9
        let waiting = 0
      else
        delete all
        if v(above$k)[length(time) - 1] < vh
          let t_check = t_now + 60e-9
          stop when time > $&t_check
          resume
          if time[length(time) - 1] < t_check - 1e-9
            let waiting = 0
          end
          if v(above$k)[length(time) - 1] < vh
            let waiting = 0
          end
        else
          stop when v(above$k) < $&vh
          resume
          if v(above$k)[length(time) - 1] > vh & time[length(time) - 1] < tstop - 1e-9
            let waiting = 0
          end
        end
      end
    end
  end
end
foreach k $codes
  * the first fall of ABOVE that lasts 60 ns. A failed meas keeps the old value: each starts at -1, and vdec
  * stays -1, which the model bench refuses, when none is found
  let vdec = -1
  let t_down = -1
  let n = 1
  while n < 200
    let t_fall = -1
    let level = 1
    meas tran t_fall when v(above$k)=$&vh fall=$&n
    if t_fall < 0
      let n = 200
    else
      let t_check = t_fall + 60e-9
      meas tran level find v(above$k) at=$&t_check
      if level < vh
        let t_down = t_fall
        let n = 200
      end
    end
    let n = n + 1
  end
  if t_down > 0
    * the CKC rising edge that decided it: the one in the 100 ns before
    let t_search = t_down - 100e-9
    meas tran t_edge when v(ckc$k)=$&vh rise=1 td=$&t_search
    meas tran vdec find v(vout$k) at=$&t_edge
  end
  echo "vdec_$k = $&vdec"
end
.endc
.end
