* GOMRA row decoder: two 2-to-4 predecoders and 16 wordline drivers
* The low predecoder is gated by WLEN and times the wordline; the high one is static during an access.
* WLCUT ends a read wordline: it turns on the drivers' cut devices and opens the shared wordline supply.
* The macro also takes out ENA, the low predecoder's delayed enable, to start the dummy wordline,
* so it uses gomra_decoder_ena; gomra_decoder is the same decoder without that pin, for block benches.
.subckt gomra_decoder A0 A1 A2 A3 WLEN WLCUT WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD VSS
xdec A0 A1 A2 A3 WLEN WLCUT ENA WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD VSS gomra_decoder_ena
.ends gomra_decoder

.subckt gomra_decoder_ena A0 A1 A2 A3 WLEN WLCUT ENA WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD VSS
xlow A0 A1 WLEN PA0 PA1 PA2 PA3 ENA VDD VSS gomra_predec
xhigh A2 A3 VDD PB0 PB1 PB2 PB3 ENA_HIGH VDD VSS gomra_predec
xsw WLCUT VWL VDD VSS gomra_wlswitch
xwl0 PA0 PB0 WLCUT VWL WL0 VDD VSS gomra_wldriver
xwl1 PA1 PB0 WLCUT VWL WL1 VDD VSS gomra_wldriver
xwl2 PA2 PB0 WLCUT VWL WL2 VDD VSS gomra_wldriver
xwl3 PA3 PB0 WLCUT VWL WL3 VDD VSS gomra_wldriver
xwl4 PA0 PB1 WLCUT VWL WL4 VDD VSS gomra_wldriver
xwl5 PA1 PB1 WLCUT VWL WL5 VDD VSS gomra_wldriver
xwl6 PA2 PB1 WLCUT VWL WL6 VDD VSS gomra_wldriver
xwl7 PA3 PB1 WLCUT VWL WL7 VDD VSS gomra_wldriver
xwl8 PA0 PB2 WLCUT VWL WL8 VDD VSS gomra_wldriver
xwl9 PA1 PB2 WLCUT VWL WL9 VDD VSS gomra_wldriver
xwl10 PA2 PB2 WLCUT VWL WL10 VDD VSS gomra_wldriver
xwl11 PA3 PB2 WLCUT VWL WL11 VDD VSS gomra_wldriver
xwl12 PA0 PB3 WLCUT VWL WL12 VDD VSS gomra_wldriver
xwl13 PA1 PB3 WLCUT VWL WL13 VDD VSS gomra_wldriver
xwl14 PA2 PB3 WLCUT VWL WL14 VDD VSS gomra_wldriver
xwl15 PA3 PB3 WLCUT VWL WL15 VDD VSS gomra_wldriver

* ESTIMATED WIRE LOADS
* Predecoder lines run the height of 16 wordline drivers
cpa0 PA0 VSS 5f
cpa1 PA1 VSS 5f
cpa2 PA2 VSS 5f
cpa3 PA3 VSS 5f
cpb0 PB0 VSS 5f
cpb1 PB1 VSS 5f
cpb2 PB2 VSS 5f
cpb3 PB3 VSS 5f
* The switched supply runs the same height to the 16 driver sources
cvwl VWL VSS 5f
.ends gomra_decoder_ena
