gomra_seq harness smoke test
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/include/gomra_seq_harness.sp

* SUPPLIES
vdd vdd 0 {vdd}
vddseq vddseq 0 {vdd}

* STIMULUS
* Reset is released at 15 ns and pulsed low from 114 to 117 ns, both with CLK high.
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst_n rst_n 0 pwl(0 0 15n 0 15.1n {vdd} 114n {vdd} 114.1n 0 117n 0 117.1n {vdd})
ven en 0 pwl(0 {vdd})
vwe we 0 pwl(0 {vdd} 61n {vdd} 61.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vaddr3 addr3 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vaddr2 addr2 0 pwl(0 {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd} 81n {vdd} 81.1n 0)
vaddr1 addr1 0 pwl(0 0 41n 0 41.1n {vdd} 61n {vdd} 61.1n 0 81n 0 81.1n {vdd} 101n {vdd} 101.1n 0)
vaddr0 addr0 0 pwl(0 0 21n 0 21.1n {vdd})
vdin15 din15 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vdin14 din14 0 pwl(0 0 41n 0 41.1n {vdd} 61n {vdd} 61.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vdin13 din13 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vdin12 din12 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd} 61n {vdd} 61.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vdin11 din11 0 pwl(0 0 41n 0 41.1n {vdd} 121n {vdd} 121.1n 0)
vdin10 din10 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd} 121n {vdd} 121.1n 0)
vdin9 din9 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd} 121n {vdd} 121.1n 0)
vdin8 din8 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd} 121n {vdd} 121.1n 0)
vdin7 din7 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vdin6 din6 0 pwl(0 0 41n 0 41.1n {vdd} 61n {vdd} 61.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vdin5 din5 0 pwl(0 {vdd} 41n {vdd} 41.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vdin4 din4 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd} 61n {vdd} 61.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0)
vdin3 din3 0 pwl(0 0 41n 0 41.1n {vdd} 121n {vdd} 121.1n 0)
vdin2 din2 0 pwl(0 {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd} 121n {vdd} 121.1n 0)
vdin1 din1 0 pwl(0 0 41n 0 41.1n {vdd} 121n {vdd} 121.1n 0)
vdin0 din0 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd} 121n {vdd} 121.1n 0)

* SEQUENCER
xseq clk rst_n en we addr3 addr2 addr1 addr0 din15 din14
+ din13 din12 din11 din10 din9 din8 din7 din6 din5 din4
+ din3 din2 din1 din0
+ a_q3 a_q2 a_q1 a_q0 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10
+ d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ pch_n wlen wden sen
+ vddseq 0 gomra_seq_drive

* LOADS
xload_pch_n pch_n pch_n_b vdd 0 sg13g2_inv_1
cwire_pch_n pch_n 0 20f
xload_wlen wlen wlen_b vdd 0 sg13g2_inv_1
cwire_wlen wlen 0 20f
xload_wden wden wden_b vdd 0 sg13g2_inv_1
cwire_wden wden 0 20f
xload_sen sen sen_b vdd 0 sg13g2_inv_1
cwire_sen sen 0 20f
xload_a_q3 a_q3 a_q3_b vdd 0 sg13g2_inv_1
xload_a_q2 a_q2 a_q2_b vdd 0 sg13g2_inv_1
xload_a_q1 a_q1 a_q1_b vdd 0 sg13g2_inv_1
xload_a_q0 a_q0 a_q0_b vdd 0 sg13g2_inv_1
xload_d_q15 d_q15 d_q15_b vdd 0 sg13g2_inv_1
xload_d_q14 d_q14 d_q14_b vdd 0 sg13g2_inv_1
xload_d_q13 d_q13 d_q13_b vdd 0 sg13g2_inv_1
xload_d_q12 d_q12 d_q12_b vdd 0 sg13g2_inv_1
xload_d_q11 d_q11 d_q11_b vdd 0 sg13g2_inv_1
xload_d_q10 d_q10 d_q10_b vdd 0 sg13g2_inv_1
xload_d_q9 d_q9 d_q9_b vdd 0 sg13g2_inv_1
xload_d_q8 d_q8 d_q8_b vdd 0 sg13g2_inv_1
xload_d_q7 d_q7 d_q7_b vdd 0 sg13g2_inv_1
xload_d_q6 d_q6 d_q6_b vdd 0 sg13g2_inv_1
xload_d_q5 d_q5 d_q5_b vdd 0 sg13g2_inv_1
xload_d_q4 d_q4 d_q4_b vdd 0 sg13g2_inv_1
xload_d_q3 d_q3 d_q3_b vdd 0 sg13g2_inv_1
xload_d_q2 d_q2 d_q2_b vdd 0 sg13g2_inv_1
xload_d_q1 d_q1 d_q1_b vdd 0 sg13g2_inv_1
xload_d_q0 d_q0 d_q0_b vdd 0 sg13g2_inv_1

* READ-OUT CODES
benable enable_code 0 v = 8*(v(pch_n) > vdd/2) + 4*(v(wlen) > vdd/2) + 2*(v(wden) > vdd/2) + (v(sen) > vdd/2)
baddr addr_code 0 v = 8*(v(a_q3) > vdd/2) + 4*(v(a_q2) > vdd/2) + 2*(v(a_q1) > vdd/2) + 1*(v(a_q0) > vdd/2)
bdata data_code 0 v = 32768*(v(d_q15) > vdd/2) + 16384*(v(d_q14) > vdd/2) + 8192*(v(d_q13) > vdd/2) + 4096*(v(d_q12) > vdd/2) + 2048*(v(d_q11) > vdd/2) + 1024*(v(d_q10) > vdd/2) + 512*(v(d_q9) > vdd/2) + 256*(v(d_q8) > vdd/2)
+ + 128*(v(d_q7) > vdd/2) + 64*(v(d_q6) > vdd/2) + 32*(v(d_q5) > vdd/2) + 16*(v(d_q4) > vdd/2) + 8*(v(d_q3) > vdd/2) + 4*(v(d_q2) > vdd/2) + 2*(v(d_q1) > vdd/2) + 1*(v(d_q0) > vdd/2)

.tran 10p 150n

* ENABLE LEVELS
* Codes are 8*PCH_N + 4*WLEN + 2*WDEN + SEN, so a write reads 14 and a read 13.
.meas tran enable_12 find v(enable_code) at=12n
.meas tran enable_16 find v(enable_code) at=16n
.meas tran enable_25 find v(enable_code) at=25n
.meas tran enable_35 find v(enable_code) at=35n
.meas tran enable_45 find v(enable_code) at=45n
.meas tran enable_55 find v(enable_code) at=55n
.meas tran enable_72 find v(enable_code) at=72n
.meas tran enable_85 find v(enable_code) at=85n
.meas tran enable_95 find v(enable_code) at=95n
.meas tran enable_112 find v(enable_code) at=112n
.meas tran enable_115 find v(enable_code) at=115n
.meas tran enable_118 find v(enable_code) at=118n
.meas tran enable_125 find v(enable_code) at=125n
.meas tran enable_135 find v(enable_code) at=135n
.meas tran enable_145 find v(enable_code) at=145n
.meas tran enable_errors param='(abs(enable_12 - 0) > 0.5) + (abs(enable_16 - 0) > 0.5) + (abs(enable_25 - 0) > 0.5) + (abs(enable_35 - 14) > 0.5) + (abs(enable_45 - 0) > 0.5)
+ + (abs(enable_55 - 14) > 0.5) + (abs(enable_72 - 13) > 0.5) + (abs(enable_85 - 0) > 0.5) + (abs(enable_95 - 13) > 0.5) + (abs(enable_112 - 14) > 0.5)
+ + (abs(enable_115 - 0) > 0.5) + (abs(enable_118 - 0) > 0.5) + (abs(enable_125 - 0) > 0.5) + (abs(enable_135 - 13) > 0.5) + (abs(enable_145 - 0) > 0.5)'

* REGISTER VALUES
.meas tran addr_12 find v(addr_code) at=12n
.meas tran data_12 find v(data_code) at=12n
.meas tran addr_35 find v(addr_code) at=35n
.meas tran data_35 find v(data_code) at=35n
.meas tran addr_55 find v(addr_code) at=55n
.meas tran data_55 find v(data_code) at=55n
.meas tran addr_75 find v(addr_code) at=75n
.meas tran data_75 find v(data_code) at=75n
.meas tran addr_95 find v(addr_code) at=95n
.meas tran data_95 find v(data_code) at=95n
.meas tran addr_115 find v(addr_code) at=115n
.meas tran data_115 find v(data_code) at=115n
.meas tran addr_118 find v(addr_code) at=118n
.meas tran data_118 find v(data_code) at=118n
.meas tran addr_135 find v(addr_code) at=135n
.meas tran data_135 find v(data_code) at=135n
.meas tran register_errors param='(abs(addr_12 - 0) > 0.5) + (abs(data_12 - 0) > 0.5) + (abs(addr_35 - 5) > 0.5) + (abs(data_35 - 42405) > 0.5) + (abs(addr_55 - 3) > 0.5) + (abs(data_55 - 23130) > 0.5)
+ + (abs(addr_75 - 5) > 0.5) + (abs(data_75 - 23130) > 0.5) + (abs(addr_95 - 3) > 0.5) + (abs(data_95 - 23130) > 0.5) + (abs(addr_115 - 9) > 0.5) + (abs(data_115 - 65535) > 0.5)
+ + (abs(addr_118 - 9) > 0.5) + (abs(data_118 - 65535) > 0.5) + (abs(addr_135 - 1) > 0.5) + (abs(data_135 - 65535) > 0.5)'

* STRAY ENABLES
* WDEN through the reads, SEN through the writes, WLEN after the reset pulse.
.meas tran wden_in_read max v(wden) from=61n to=109n
.meas tran sen_in_write max v(sen) from=21n to=69n
.meas tran wlen_after_reset max v(wlen) from=114.5n to=129n
.meas tran stray_enable_mv param='max(max(wden_in_read, sen_in_write), wlen_after_reset)*1e3'

* TIMING
.meas tran wlen_rise when v(wlen)='vdd/2' rise=1
.meas tran wlen_fall when v(wlen)='vdd/2' fall=1
.meas tran wlen_ns param='(wlen_fall - wlen_rise)*1e9'
.meas tran clk_to_wlen trig v(clk) val='vdd/2' rise=2 targ v(wlen) val='vdd/2' rise=1
.meas tran clk_to_wlen_ps param='clk_to_wlen*1e12'
.meas tran reset_to_wlen trig v(rst_n) val='vdd/2' fall=1 targ v(wlen) val='vdd/2' td=113n fall=1
.meas tran reset_to_wlen_ps param='reset_to_wlen*1e12'
.end
