bitcell read rise and write level against the lecture equations

vdd vdd 0 {vdd}

* WORDLINE
vwl wlsrc 0 pulse(0 {vdd} 0.5n 100p 100p 10n 20n)
rwl wlsrc wl 1k

* READ RISE
* Both bitlines are held at VDD through 10 ohm, the stiff bitline that the
* read-upset equation assumes. The cell holds Q=1, so QB rises to the divider
* of its access device and pull-down.
xread blr blbr wl vdd 0 gomra_bitcell
rblr vdd blr 10
rblbr vdd blbr 10
cblr blr 0 30f
cblbr blbr 0 30f
.ic v(xread.q)={vdd} v(xread.qb)=0

* WRITE LEVEL
* BL is held at 0 and QB is clamped to 0 through 1 ohm, so the cell can't flip
* and Q settles where the access device balances the Q pull-up. This is the
* balance that the write equation solves.
xwrite blw blbw wl vdd 0 gomra_bitcell
rblw blw 0 10
rblbw vdd blbw 10
cblw blw 0 30f
cblbw blbw 0 30f
rclamp xwrite.qb 0 1

* WRITE FLIP
* An ordinary write of 0 into a cell holding 1, BL driven low through 1 kOhm
* with a 100 ps edge as the wordline rises.
xflip blf blbf wl vdd 0 gomra_bitcell
vblf blfsrc 0 pulse({vdd} 0 0.45n 100p 100p 10n 20n)
rblf blfsrc blf 1k
rblbf vdd blbf 10
cblf blf 0 30f
cblbf blbf 0 30f
.ic v(xflip.q)={vdd} v(xflip.qb)=0

.tran 2p 4n

.meas tran qb_before find v(xread.qb) at=0.4n
.meas tran qb_after find v(xread.qb) at=3.9n
.meas tran q_write find v(xwrite.q) at=3.9n
.meas tran dv_read_sim_mv param='(qb_after-qb_before)*1e3'
.meas tran vq_write_sim_mv param='q_write*1e3'
.meas tran i_read_ua find par('(v(vdd)-v(blbr))*1e5') at=3.9n

* A cell that never flips leaves t_trip undefined and voids the run
.meas tran t_wordline when v(wl)={vdd/2} rise=1
.meas tran t_trip when v(xflip.q)=v(xflip.qb) cross=1
.meas tran write_trip_ps param='(t_trip-t_wordline)*1e12'
.end
