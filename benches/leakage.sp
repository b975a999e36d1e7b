GOMRA retention leakage: checkerboard held by .ic, reset with IREF off, read back after release
* Trapezoidal integration at reltol 2e-3 gives the retention current, the
* storage nodes and the read-back of gear at reltol 1e-3, at 64% of its Newton
* iterations.
.option method=trap reltol=2e-3
.param trim0=1 trim1=0 trim2=1
.include $ROOT/benches/include/gomra_macro_tb.sp
.include $ROOT/benches/include/read_ic.sp
.include $ROOT/benches/include/leakage_stim.sp
.include $ROOT/benches/include/storage_save.sp

* The cells start in the checkerboard, which the pattern shows written and read at every
* corner, so the bench writes only the word that the reset interrupts.
* RST_N falls at 53 ns, 3 ns into a write, and rises at 612 ns; the current is averaged from 353 to 602 ns.
.save v(clk) i(vdd) i(viref) i(varray) i(vpch) i(vsense) i(vout) i(vdec) i(vctl) i(vdl)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 1n 1190n

* SHARES
* Source currents are negative when they deliver, so the supply currents are negated
.meas tran i_supply avg i(vdd) from=353n to=602n
.meas tran i_array avg i(varray) from=353n to=602n
.meas tran i_iref avg i(viref) from=353n to=602n
.meas tran i_vdd_ua param='-(i_supply+i_iref)*1e6'
.meas tran i_array_ua param='i_array*1e6'
.meas tran i_periphery_ua param='(-(i_supply+i_iref)-i_array)*1e6'
.meas tran i_iref_na param='-i_iref*1e9'

* BLOCK GROUPS
* Every ammeter runs from VDD to its group, so its current is positive when it feeds the group
.meas tran i_bitline avg i(vpch) from=353n to=602n
.meas tran i_sense avg i(vsense) from=353n to=602n
.meas tran i_outputs avg i(vout) from=353n to=602n
.meas tran i_decoder avg i(vdec) from=353n to=602n
.meas tran i_control avg i(vctl) from=353n to=602n
.meas tran i_dline avg i(vdl) from=353n to=602n
.meas tran i_bitline_ua param='i_bitline*1e6'
.meas tran i_sense_ua param='i_sense*1e6'
.meas tran i_outputs_ua param='i_outputs*1e6'
.meas tran i_decoder_ua param='i_decoder*1e6'
.meas tran i_control_ua param='i_control*1e6'
.meas tran i_dline_ua param='i_dline*1e6'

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
