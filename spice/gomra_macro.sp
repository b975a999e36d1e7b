* GOMRA macro: the analog core and its access sequencer, with the pins of the datasheet
* The sequencer (gomra_seq_drive) is the RTL of rtl/gomra_seq.sv run in d_cosim behind kit
* buffers, as benches/include/gomra_seq_harness.sp defines it; its bridges refer to ground, so VSS
* must be node 0. Every block group's supply of gomra_core joins VDD here, the array's VDDAR
* included, which stays a pin of the core for a later retention assist.
.subckt gomra_macro CLK RST_N EN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ TRIM0 TRIM1 TRIM2 IREF
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS
xseq CLK RST_N EN WE ADDR3 ADDR2 ADDR1 ADDR0
+ DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ A_Q3 A_Q2 A_Q1 A_Q0
+ D_Q15 D_Q14 D_Q13 D_Q12 D_Q11 D_Q10 D_Q9 D_Q8 D_Q7 D_Q6 D_Q5 D_Q4 D_Q3 D_Q2 D_Q1 D_Q0
+ PCH_N WLEN WDEN SEN VDD VSS gomra_seq_drive
xcore A_Q0 A_Q1 A_Q2 A_Q3
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15
+ PCH_N WLEN WDEN SEN RST_N TRIM0 TRIM1 TRIM2 IREF
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VDD VDD VDD VDD VDD VDD VSS gomra_core
.ends gomra_macro
