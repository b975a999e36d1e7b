* Small macro for the area estimate: one pmos and two nmos of two fingers in the column
* periphery, two wordline drivers, and a MIM plate in the delay line
.subckt gomra_bitcell BL BLB WL VDD VSS
XM1 Q WL BL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt gomra_column WL0 WL1 BL BLB VDD VSS
xc0 BL BLB WL0 VDD VSS gomra_bitcell
xc1 BL BLB WL1 VDD VSS gomra_bitcell
XMP SO SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN SO SAE
+ VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 m=2
cwire SO VSS 5f
.ends

.subckt gomra_wldriver A WL VDD VSS
XMN WL A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ends

.subckt gomra_decoder_ena A0 A1 WL0 WL1 VDD VSS
xwl0 A0 WL0 VDD VSS gomra_wldriver
xwl1 A1 WL1 VDD VSS gomra_wldriver
.ends

.subckt gomra_dummywl ENA DWL VDD VSS
XMP DWL ENA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
CWL DWL VSS 11f m=1
.ends

.subckt gomra_ctrl A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2.4u l=0.5u ng=16 m=1
.ends

.subckt gomra_dline X BOT VDD VSS
XCT0 X BOT cap_cmim w=3.2e-6 l=3.2e-6 m=1
XMN X X VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
