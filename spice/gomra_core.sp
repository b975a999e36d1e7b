* GOMRA analog core: decoder, array, replica wordline, phase control and sense-enable delay line
* Each block group has a supply pin of its own, all joined to VDD at the macro, so that
* benches meter them apart: VDDAR array, VDDPCH bitline restore, VDD sense amplifiers and
* write drivers, VDDOUT output latches, VDDDEC decoder and replica wordline, VDDCTL phase
* control, VDDDL delay line.
.subckt gomra_core A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PCH_N WLEN WDEN SEN RST_N TRIM0 TRIM1 TRIM2 IREF
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDDAR VDDPCH VDDOUT VDDDEC VDDCTL VDDDL VDD VSS
xdec A0 A1 A2 A3 WLEN WLCUT ENA WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDDEC VSS gomra_decoder_ena
xdwl ENA DWL VDDDEC VSS gomra_dummywl
xctl PCH_N DWL SAE CUT WDEN RST_N PCHB WDE WLCUT VDDCTL VSS gomra_ctrl
xdl IREF DWL SEN TRIM0 TRIM1 TRIM2 RST_N SAE CUT ISO VDDDL VSS gomra_dline
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WDE SAE ISO D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RST_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDDAR VDDPCH VDDOUT VDD VSS gomra_array

* ESTIMATED WIRE LOADS
* WLCUT runs the decoder's height, CUT from the delay line to the phase control; data lines run from the top edge to each write driver
cwlcut WLCUT VSS 10f
ccut CUT VSS 3f
cd0 D0 VSS 5f
cd1 D1 VSS 5f
cd2 D2 VSS 5f
cd3 D3 VSS 5f
cd4 D4 VSS 5f
cd5 D5 VSS 5f
cd6 D6 VSS 5f
cd7 D7 VSS 5f
cd8 D8 VSS 5f
cd9 D9 VSS 5f
cd10 D10 VSS 5f
cd11 D11 VSS 5f
cd12 D12 VSS 5f
cd13 D13 VSS 5f
cd14 D14 VSS 5f
cd15 D15 VSS 5f
.ends gomra_core
