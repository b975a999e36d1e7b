macro bench
.include $ROOT/tests/cases/spec_table/array.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xarr wl bl blb vdd 0 arr
.end
