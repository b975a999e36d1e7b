GOMRA read energy: two writes, then reads of words 0, 1 and 0; the read of word 1 is counted
* The whole macro is timed to picoseconds, not microvolts, so the default
* reltol serves and keeps the run within its CPU budget.
.option reltol=1e-3
.param trim0=1 trim1=0 trim2=1
.include $ROOT/benches/include/gomra_macro_tb.sp
.include $ROOT/benches/include/energy_stim.sp

* The read of word 1 starts at the rising edge at 330 ns; its cycle runs to the next rise and
* holds the bitline restore. Every DOUT toggles in it. VDD carries array and periphery.
.save v(clk) i(vdd) i(viref) v(dout0)
.tran 1n 390n

.meas tran q_read integ par('-i(vdd)') from=330n to=350n
.meas tran q_iref integ par('-i(viref)') from=330n to=350n
.meas tran q_idle integ par('-i(vdd)') from=230n to=250n
.meas tran e_read_pj param='q_read*vdd*1e12'
.meas tran e_iref_pj param='q_iref*vdd*1e12'
.meas tran e_idle_pj param='q_idle*vdd*1e12'
.meas tran dout0_read1 find v(dout0) at=349n
.end
