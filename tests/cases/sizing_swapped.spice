* pull-down and access widths swapped: CR = 0.5, PR = 0.1625
.subckt gomra_bitcell BL BLB WL VDDAR VSS
XMPUQ Q QB VDDAR VDDAR sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMPDQ Q QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMACQ BL WL Q VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMPUQB QB Q VDDAR VDDAR sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1
XMPDQB QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMACQB BLB WL QB VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends
