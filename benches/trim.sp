GOMRA trim pattern: the macro level writes and reads the checkerboard and its inverse at one trim code
* The pattern of benches/pattern.sp on gomra_macro. benches/trim_bench.py sets the code
* with a .param line after this deck's own.
* xtrtol=2 takes a sixth to a fifth of the pattern's iterations away. Against the default at
* tt, ss and fs it read the same bits, access up to 2.3% long, the sense-node split up to
* 2.2% short and the bitline split up to 3.6% high (doc/runtimes.rst).
.option method=trap reltol=2e-3 xtrtol=2
.param trim0=0 trim1=0 trim2=0
.include $ROOT/benches/include/gomra_macro_pins.sp
.include $ROOT/benches/include/pattern_stim.sp
.include $ROOT/benches/include/macro_column_save.sp

.save v(clk) v(xmacro.xcore.sae) v(xmacro.xcore.pchb) v(xmacro.xcore.dwl) v(xmacro.xcore.wl0)
+ v(xmacro.xcore.wl1) v(xmacro.xcore.wl2) v(xmacro.xcore.wl3) v(xmacro.xcore.wl4) v(xmacro.xcore.wl5)
+ v(xmacro.xcore.wl6) v(xmacro.xcore.wl7) v(xmacro.xcore.wl8) v(xmacro.xcore.wl9) v(xmacro.xcore.wl10)
+ v(xmacro.xcore.wl11) v(xmacro.xcore.wl12) v(xmacro.xcore.wl13) v(xmacro.xcore.wl14) v(xmacro.xcore.wl15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 1n 1330n

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata trim.dat all
* Batch ngspice would run the transient a second time after this block
quit
.endc
.end
