cell bench
xdut bl blb wl vdd 0 bitcell w=1
.end
