* GOMRA column: precharge, bitline load, 16 bitcells, write driver, sense amplifier and output latch
* Precharge and output latch have supply pins of their own, joined to VDD at the macro,
* so that benches can meter the bitline restore and the outputs apart.
.subckt gomra_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WDE SAE ISO D RST_N DOUT VDDAR VDDPCH VDDOUT VDD VSS
xpch BL BLB PCHB VDDPCH gomra_precharge
xload BL BLB VSS gomra_blload
xc0 BL BLB WL0 VDDAR VSS gomra_bitcell
xc1 BL BLB WL1 VDDAR VSS gomra_bitcell
xc2 BL BLB WL2 VDDAR VSS gomra_bitcell
xc3 BL BLB WL3 VDDAR VSS gomra_bitcell
xc4 BL BLB WL4 VDDAR VSS gomra_bitcell
xc5 BL BLB WL5 VDDAR VSS gomra_bitcell
xc6 BL BLB WL6 VDDAR VSS gomra_bitcell
xc7 BL BLB WL7 VDDAR VSS gomra_bitcell
xc8 BL BLB WL8 VDDAR VSS gomra_bitcell
xc9 BL BLB WL9 VDDAR VSS gomra_bitcell
xc10 BL BLB WL10 VDDAR VSS gomra_bitcell
xc11 BL BLB WL11 VDDAR VSS gomra_bitcell
xc12 BL BLB WL12 VDDAR VSS gomra_bitcell
xc13 BL BLB WL13 VDDAR VSS gomra_bitcell
xc14 BL BLB WL14 VDDAR VSS gomra_bitcell
xc15 BL BLB WL15 VDDAR VSS gomra_bitcell
xwd BL BLB D WDE VDD VSS gomra_wdriver
xsa BL BLB SAE ISO PCHB SO SOB VDD VSS gomra_senseamp
xol SO SOB SAE RST_N DOUT VDDOUT VSS gomra_outlatch

.ends gomra_column
