bitcell read and hold butterfly

vdd vdd 0 {vdd}
.csparam supply={vdd}

xdut bl blb wl vdd 0 gomra_bitcell
rbl vdd bl 10
rblb vdd blb 10
vwl wlsrc 0 {vdd}
rwl wlsrc wl 1k

* FORCING PATHS
* One storage node at a time is driven through 1 ohm while the other path is
* left open at 1e12 ohm. Both curves then come from the same instance, so a
* mismatch sample keeps its draw for the whole butterfly.
vforceq fq 0 0
rforceq fq xdut.q 1
vforceqb fqb 0 0
rforceqb fqb xdut.qb 1e12

.control
set wr_singlescale
set wr_vecnames
let step = supply / 240

* READ: WL and both bitlines at VDD
dc vforceq 0 $&supply $&step
wrdata read_q.dat v(xdut.q) v(xdut.qb)
alter rforceq 1e12
alter rforceqb 1
dc vforceqb 0 $&supply $&step
wrdata read_qb.dat v(xdut.q) v(xdut.qb)

* HOLD: WL at 0
alter vwl dc=0
dc vforceqb 0 $&supply $&step
wrdata hold_qb.dat v(xdut.q) v(xdut.qb)
alter rforceqb 1e12
alter rforceq 1
dc vforceq 0 $&supply $&step
wrdata hold_q.dat v(xdut.q) v(xdut.qb)
.endc
.end
