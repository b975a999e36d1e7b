GOMRA read energy: two writes, then reads of words 0, 1 and 0; the read of word 1 is counted
* Gear at reltol 1e-3 keeps the read energy within 0.2% of reltol 1e-4. Trap at
* reltol 2e-3 read 1.8% high, and the bench runs at one corner only.
.option method=gear reltol=1e-3
.param trim0=1 trim1=0 trim2=1
.include $ROOT/benches/include/gomra_macro_tb.sp
.include $ROOT/benches/include/energy_stim.sp

* The read of word 1 starts at the rising edge at 110 ns; its cycle runs to the next rise and
* holds the bitline restore. Every DOUT toggles in it. The idle figure is the cycle from 30 ns,
* in which the sequencer arms. IREF is on from t=0 and comes from a supply of its own.
.save v(clk) v(dout0) i(vdd) i(viref) i(varray) i(vpch) i(vsense) i(vout) i(vdec) i(vctl) i(vdl)
.tran 1n 170n

* TOTAL
* Source currents are negative when they deliver, so the supply currents are negated
.meas tran q_read integ par('-i(vdd)') from=110n to=130n
.meas tran q_iref integ par('-i(viref)') from=110n to=130n
.meas tran q_idle integ par('-i(vdd)') from=30n to=50n
.meas tran e_read_pj param='q_read*vdd*1e12'
.meas tran e_iref_pj param='q_iref*vdd*1e12'
.meas tran e_idle_pj param='q_idle*vdd*1e12'

* BLOCK GROUPS
* Every ammeter runs from VDD to its group, so its current is positive when it feeds the group
.meas tran q_array integ i(varray) from=110n to=130n
.meas tran q_restore integ i(vpch) from=110n to=130n
.meas tran q_sense integ i(vsense) from=110n to=130n
.meas tran q_outputs integ i(vout) from=110n to=130n
.meas tran q_decoder integ i(vdec) from=110n to=130n
.meas tran q_control integ i(vctl) from=110n to=130n
.meas tran q_dline integ i(vdl) from=110n to=130n
.meas tran e_array_pj param='q_array*vdd*1e12'
.meas tran e_restore_pj param='q_restore*vdd*1e12'
.meas tran e_sense_pj param='q_sense*vdd*1e12'
.meas tran e_outputs_pj param='q_outputs*vdd*1e12'
.meas tran e_decoder_pj param='q_decoder*vdd*1e12'
.meas tran e_control_pj param='q_control*vdd*1e12'
.meas tran e_dline_pj param='q_dline*vdd*1e12'
.meas tran dout0_read1 find v(dout0) at=129n
.end
