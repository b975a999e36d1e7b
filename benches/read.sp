GOMRA read: words 15, 0 and 1 from the checkerboard held by .ic, trim code 5
* Trapezoidal integration at reltol 2e-3 keeps split, access and wordline timing
* within 2% of gear at reltol 1e-4, at a third of its Newton iterations.
.option method=trap reltol=2e-3
.param trim0=1 trim1=0 trim2=1
.include $ROOT/benches/include/gomra_macro_tb.sp
.include $ROOT/benches/include/read_ic.sp
.include $ROOT/benches/include/read_reset.sp
.include $ROOT/benches/include/read_stim.sp
.include $ROOT/benches/include/read_save.sp

* IREF is on from t=0, ahead of RST_N, so that the delay-line mirror is settled in
* the operating point and the first read can follow the arming edge at 30 ns.
.save v(clk) v(xcore.sae) v(xcore.pchb) v(xcore.dwl) v(xcore.wl0) v(xcore.wl1) v(xcore.wl15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 1n 110n

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata read.dat all
* Batch ngspice would run the transient a second time after this block
quit
.endc
.end
