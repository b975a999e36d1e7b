* Fixture of the macro level, gomra_macro, with the pins of the datasheet
* One supply feeds the whole macro, the sequencer's buffers included. The output
* loads and IREF have bench supplies of their own. The .ic lines hold every bitcell
* in a stable state for the operating point (benches/gen_ic.py says why).
.include $ROOT/spice/gomra_array.sp
.include $ROOT/spice/gomra_decoder.sp
.include $ROOT/spice/gomra_core.sp
.include $ROOT/spice/gomra_macro.sp
.include $ROOT/benches/include/gomra_seq_harness.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/macro_array_ic.sp

* SUPPLIES
vdd VDD 0 {vdd}
vload VDDLOAD 0 {vdd}
viref VDDIREF 0 {vdd}

* TRIM PINS
vtrim0 TRIM0_src 0 {trim0*vdd}
vtrim1 TRIM1_src 0 {trim1*vdd}
vtrim2 TRIM2_src 0 {trim2*vdd}
rtrim0 TRIM0_src TRIM0 1k
rtrim1 TRIM1_src TRIM1 1k
rtrim2 TRIM2_src TRIM2 1k

* MACRO
xmacro CLK RST_N EN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ TRIM0 TRIM1 TRIM2 IREF
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD 0 gomra_macro

* OUTPUT LOADS
* 20 fF of routing and one kit inverter on every DOUT
cout0 DOUT0 0 20f
cout1 DOUT1 0 20f
cout2 DOUT2 0 20f
cout3 DOUT3 0 20f
cout4 DOUT4 0 20f
cout5 DOUT5 0 20f
cout6 DOUT6 0 20f
cout7 DOUT7 0 20f
cout8 DOUT8 0 20f
cout9 DOUT9 0 20f
cout10 DOUT10 0 20f
cout11 DOUT11 0 20f
cout12 DOUT12 0 20f
cout13 DOUT13 0 20f
cout14 DOUT14 0 20f
cout15 DOUT15 0 20f
xload0 LOAD0 DOUT0 VDDLOAD 0 sg13g2_inv_1
xload1 LOAD1 DOUT1 VDDLOAD 0 sg13g2_inv_1
xload2 LOAD2 DOUT2 VDDLOAD 0 sg13g2_inv_1
xload3 LOAD3 DOUT3 VDDLOAD 0 sg13g2_inv_1
xload4 LOAD4 DOUT4 VDDLOAD 0 sg13g2_inv_1
xload5 LOAD5 DOUT5 VDDLOAD 0 sg13g2_inv_1
xload6 LOAD6 DOUT6 VDDLOAD 0 sg13g2_inv_1
xload7 LOAD7 DOUT7 VDDLOAD 0 sg13g2_inv_1
xload8 LOAD8 DOUT8 VDDLOAD 0 sg13g2_inv_1
xload9 LOAD9 DOUT9 VDDLOAD 0 sg13g2_inv_1
xload10 LOAD10 DOUT10 VDDLOAD 0 sg13g2_inv_1
xload11 LOAD11 DOUT11 VDDLOAD 0 sg13g2_inv_1
xload12 LOAD12 DOUT12 VDDLOAD 0 sg13g2_inv_1
xload13 LOAD13 DOUT13 VDDLOAD 0 sg13g2_inv_1
xload14 LOAD14 DOUT14 VDDLOAD 0 sg13g2_inv_1
xload15 LOAD15 DOUT15 VDDLOAD 0 sg13g2_inv_1
