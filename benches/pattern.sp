GOMRA pattern: checkerboard, then read and invert every word up and down, trim code 5
* The whole macro is timed to picoseconds, not microvolts, so the default
* reltol serves and keeps the run within its CPU budget.
.option reltol=1e-3
.param trim0=1 trim1=0 trim2=1
.include $ROOT/benches/include/gomra_macro_tb.sp
.include $ROOT/benches/include/pattern_stim.sp

.save v(clk) v(xcore.sae) v(xcore.pchb) v(xcore.dwl) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2)
+ v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9)
+ v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) v(dout0)
+ v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)
+ v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xcore.xarr.xcol0.bl) v(xcore.xarr.xcol0.blb)
+ v(xcore.xarr.xcol1.bl) v(xcore.xarr.xcol1.blb) v(xcore.xarr.xcol14.bl) v(xcore.xarr.xcol14.blb)
+ v(xcore.xarr.xcol15.bl) v(xcore.xarr.xcol15.blb)
.tran 1n 1890n

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(clk) v(xcore.sae) v(xcore.pchb) v(xcore.dwl) v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7) v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xcore.xarr.xcol0.bl) v(xcore.xarr.xcol0.blb) v(xcore.xarr.xcol1.bl) v(xcore.xarr.xcol1.blb) v(xcore.xarr.xcol14.bl) v(xcore.xarr.xcol14.blb) v(xcore.xarr.xcol15.bl) v(xcore.xarr.xcol15.blb)
.endc
.end
