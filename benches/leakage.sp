GOMRA retention leakage: reset after a read that opposes every column, then the checkerboard, read back after release
* Trapezoidal integration at reltol 2e-3 gives the retention current, the
* storage nodes and the read-back of gear at reltol 1e-3, at 64% of its Newton
* iterations.
.option method=trap reltol=2e-3
.param trim0=1 trim1=0 trim2=1
.include $ROOT/benches/include/gomra_macro_tb.sp
.include $ROOT/benches/include/leakage_ic.sp
.include $ROOT/benches/include/read_reset.sp
.include $ROOT/benches/include/leakage_stim.sp
.include $ROOT/benches/include/storage_save.sp
.include $ROOT/benches/include/leakage_meas.sp

* The cells start with word 15 opposing words 0 to 14 in every column (benches/pattern_gen.py
* gives the plan). Word 15 is read and RST_N falls in that read's high phase, after SAE, with
* CLK then stopped low. After the release the odd words are written to make the checkerboard,
* RST_N falls 3 ns into a write of word 15 with CLK stopped high, and after the second release
* every word is read back. Each state is held for 4 us and averaged over its last microsecond.
* In reset nothing switches for microseconds, so the time step may grow to 20 ns.
* The reset state's .ic and nodesets (read_reset.sp) are included because the bitlines
* float in reset: without them the operating point at ff took 1,747 iterations, with them 26.
.save v(clk) v(rst_n) i(vdd) i(viref) i(varray) i(vpch) i(vsense) i(vout) i(vdec) i(vctl) i(vdl)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 20n 8990n

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata readback.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
linearize
wrdata nodes.dat all
* Without quit, batch ngspice ran the transient a second time after this
* block, which doubled the run, and the param measures failed in that pass.
quit
.endc
.end
