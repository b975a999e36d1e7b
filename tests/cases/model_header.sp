* tt_1v20_27
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
