.subckt arr wl bl blb vdd vss
xcol0 wl bl blb
+ vdd vss drawn_col
.ends arr
