.subckt gomra_seq_drive CLK RST_N EN WE ADDR3 ADDR2 ADDR1 ADDR0
+ DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8
+ DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ A_Q3 A_Q2 A_Q1 A_Q0 D_Q15 D_Q14 D_Q13 D_Q12
+ D_Q11 D_Q10 D_Q9 D_Q8 D_Q7 D_Q6 D_Q5 D_Q4
+ D_Q3 D_Q2 D_Q1 D_Q0 PCH_N WLEN WDEN SEN
+ VDDSEQ VSS

* INPUT BRIDGES
ain [ CLK RST_N EN WE ADDR3 ADDR2 ADDR1 ADDR0
+ DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8
+ DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ ] [
+ d_clk d_rst_n d_en d_we d_addr3 d_addr2 d_addr1 d_addr0
+ d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+ d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0
+ ] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
* The first node of each list is the highest bit of the wrapper's vector:
* in[23:0] = {clk, rst_n, en, we, addr[3:0], din[15:0]} and
* out[23:0] = {a_q[3:0], d_q[15:0], pch_n, wlen, wden, sen}.
* The library path is written out rather than passed as a subcircuit
* parameter, because ngspice lowercases a string parameter and the load fails.
aseq [ d_clk d_rst_n d_en d_we d_addr3 d_addr2 d_addr1 d_addr0
+ d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+ d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0
+ ] [
+ q_a_q3 q_a_q2 q_a_q1 q_a_q0 q_d_q15 q_d_q14 q_d_q13 q_d_q12
+ q_d_q11 q_d_q10 q_d_q9 q_d_q8 q_d_q7 q_d_q6 q_d_q5 q_d_q4
+ q_d_q3 q_d_q2 q_d_q1 q_d_q0 q_pch_n q_wlen q_wden q_sen
+ ] seq_cosim
.model seq_cosim d_cosim simulation="$ROOT/build/rtl/gomra_seq_cosim.so" delay=10p

* OUTPUT BRIDGES
aout [ q_a_q3 q_a_q2 q_a_q1 q_a_q0 q_d_q15 q_d_q14 q_d_q13 q_d_q12
+ q_d_q11 q_d_q10 q_d_q9 q_d_q8 q_d_q7 q_d_q6 q_d_q5 q_d_q4
+ q_d_q3 q_d_q2 q_d_q1 q_d_q0 q_pch_n q_wlen q_wden q_sen
+ ] [
+ b_a_q3 b_a_q2 b_a_q1 b_a_q0 b_d_q15 b_d_q14 b_d_q13 b_d_q12
+ b_d_q11 b_d_q10 b_d_q9 b_d_q8 b_d_q7 b_d_q6 b_d_q5 b_d_q4
+ b_d_q3 b_d_q2 b_d_q1 b_d_q0 b_pch_n b_wlen b_wden b_sen
+ ] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
* Powered from VDDSEQ so that the sequencer draws nothing from the macro VDD.
xbuf_a_q3 A_Q3 b_a_q3 VDDSEQ VSS sg13g2_buf_2
xbuf_a_q2 A_Q2 b_a_q2 VDDSEQ VSS sg13g2_buf_2
xbuf_a_q1 A_Q1 b_a_q1 VDDSEQ VSS sg13g2_buf_2
xbuf_a_q0 A_Q0 b_a_q0 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q15 D_Q15 b_d_q15 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q14 D_Q14 b_d_q14 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q13 D_Q13 b_d_q13 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q12 D_Q12 b_d_q12 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q11 D_Q11 b_d_q11 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q10 D_Q10 b_d_q10 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q9 D_Q9 b_d_q9 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q8 D_Q8 b_d_q8 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q7 D_Q7 b_d_q7 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q6 D_Q6 b_d_q6 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q5 D_Q5 b_d_q5 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q4 D_Q4 b_d_q4 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q3 D_Q3 b_d_q3 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q2 D_Q2 b_d_q2 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q1 D_Q1 b_d_q1 VDDSEQ VSS sg13g2_buf_2
xbuf_d_q0 D_Q0 b_d_q0 VDDSEQ VSS sg13g2_buf_2
xbuf_pch_n PCH_N b_pch_n VDDSEQ VSS sg13g2_buf_2
xbuf_wlen WLEN b_wlen VDDSEQ VSS sg13g2_buf_2
xbuf_wden WDEN b_wden VDDSEQ VSS sg13g2_buf_2
xbuf_sen SEN b_sen VDDSEQ VSS sg13g2_buf_2
.ends gomra_seq_drive
