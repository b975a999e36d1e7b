GOMRA address race with the routed sequencer
* The sequencer is the flow's routed netlist typed out in kit cells with its
* wire capacitance (benches/routed_seq.py, make addr-race-routed). It drives
* the decoder and 16 idle extracted columns through reads and writes, and no
* wordline but the addressed one may rise.
.option reltol=1e-3 trtol=1
.include $ROOT/spice/gomra_decoder.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/addr_race_routed/gomra_seq_routed.sp

* SUPPLIES
vdd VDD 0 {vdd}
vseq VDDSEQ 0 {vdd}

* CLOCK, RESET AND INPUTS
* RST_N is low across the edge at 10 ns and rises at 15 ns, the edge at 30 ns
* arms the enables with EN low, and accesses follow at 50 ... 190 ns: read 3,
* write 4, read 7, write 8, read 15, write 0, read 5, write 10. Inputs change
* 2 ns after each edge.
vclk CLK_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk CLK_src CLK 1k
vseqrst SEQ_RST_N_src 0 pwl(0 0 15n 0 15.1n {vdd})
rseqrst SEQ_RST_N_src SEQ_RST_N 1k
ven EN_src 0 pwl(0 0 32n 0 32.1n {vdd})
ren EN_src EN 1k
vwe WE_src 0 pwl(0 0 52n 0 52.1n {vdd} 72n {vdd} 72.1n 0 92n 0 92.1n {vdd} 112n {vdd} 112.1n 0
+ 132n 0 132.1n {vdd} 152n {vdd} 152.1n 0 172n 0 172.1n {vdd})
rwe WE_src WE 1k
* Addresses 3 4 7 8 15 0 5 10 from 32 ns, 20 ns apart.
va0 ADDR0_src 0 pwl(0 0 32n 0 32.1n {vdd} 52n {vdd} 52.1n 0 72n 0 72.1n {vdd} 92n {vdd} 92.1n 0
+ 112n 0 112.1n {vdd} 132n {vdd} 132.1n 0 152n 0 152.1n {vdd} 172n {vdd} 172.1n 0)
va1 ADDR1_src 0 pwl(0 0 32n 0 32.1n {vdd} 52n {vdd} 52.1n 0 72n 0 72.1n {vdd} 92n {vdd} 92.1n 0
+ 112n 0 112.1n {vdd} 132n {vdd} 132.1n 0 172n 0 172.1n {vdd})
va2 ADDR2_src 0 pwl(0 0 52n 0 52.1n {vdd} 92n {vdd} 92.1n 0 112n 0 112.1n {vdd} 132n {vdd} 132.1n 0
+ 152n 0 152.1n {vdd} 172n {vdd} 172.1n 0)
va3 ADDR3_src 0 pwl(0 0 92n 0 92.1n {vdd} 132n {vdd} 132.1n 0 172n 0 172.1n {vdd})
ra0 ADDR0_src ADDR0 1k
ra1 ADDR1_src ADDR1 1k
ra2 ADDR2_src ADDR2 1k
ra3 ADDR3_src ADDR3 1k
* Data 0xFFFF and 0x0000 in turn, changing with every write.
vdin DIN_src 0 pwl(0 0 52n 0 52.1n {vdd} 92n {vdd} 92.1n 0 132n 0 132.1n {vdd} 172n {vdd} 172.1n 0)
rdin DIN_src DIN 1k

* ROUTED SEQUENCER
xseq CLK SEQ_RST_N EN WE ADDR3 ADDR2 ADDR1 ADDR0
+ DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN DIN
+ A3 A2 A1 A0 DQ15 DQ14 DQ13 DQ12 DQ11 DQ10 DQ9 DQ8 DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0
+ PCH_N WLEN WDEN SEN VDDSEQ 0 gomra_seq_routed

* LOADS OF THE OUTPUTS THAT NO BLOCK HERE TAKES
xlpch PCH_N pch_b VDD 0 sg13g2_inv_1
xlwden WDEN wden_b VDD 0 sg13g2_inv_1
xlsen SEN sen_b VDD 0 sg13g2_inv_1
cpch PCH_N 0 20f
cwden WDEN 0 20f
csen SEN 0 20f
xld0 DQ0 dq_b0 VDD 0 sg13g2_inv_1
cdq0 DQ0 0 20f
xld1 DQ1 dq_b1 VDD 0 sg13g2_inv_1
cdq1 DQ1 0 20f
xld2 DQ2 dq_b2 VDD 0 sg13g2_inv_1
cdq2 DQ2 0 20f
xld3 DQ3 dq_b3 VDD 0 sg13g2_inv_1
cdq3 DQ3 0 20f
xld4 DQ4 dq_b4 VDD 0 sg13g2_inv_1
cdq4 DQ4 0 20f
xld5 DQ5 dq_b5 VDD 0 sg13g2_inv_1
cdq5 DQ5 0 20f
xld6 DQ6 dq_b6 VDD 0 sg13g2_inv_1
cdq6 DQ6 0 20f
xld7 DQ7 dq_b7 VDD 0 sg13g2_inv_1
cdq7 DQ7 0 20f
xld8 DQ8 dq_b8 VDD 0 sg13g2_inv_1
cdq8 DQ8 0 20f
xld9 DQ9 dq_b9 VDD 0 sg13g2_inv_1
cdq9 DQ9 0 20f
xld10 DQ10 dq_b10 VDD 0 sg13g2_inv_1
cdq10 DQ10 0 20f
xld11 DQ11 dq_b11 VDD 0 sg13g2_inv_1
cdq11 DQ11 0 20f
xld12 DQ12 dq_b12 VDD 0 sg13g2_inv_1
cdq12 DQ12 0 20f
xld13 DQ13 dq_b13 VDD 0 sg13g2_inv_1
cdq13 DQ13 0 20f
xld14 DQ14 dq_b14 VDD 0 sg13g2_inv_1
cdq14 DQ14 0 20f
xld15 DQ15 dq_b15 VDD 0 sg13g2_inv_1
cdq15 DQ15 0 20f

* DECODER
xdec A0 A1 A2 A3 WLEN 0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD 0 gomra_decoder

* WORDLINE LOAD
* Sixteen extracted columns, idle: precharge on, write drivers and sense
* amplifiers off, D low. RST_N clears the output latches for the operating
* point and is released before the first clock edge, so that every latch
* holds DOUT low with no metastable start.
vrst RST_N_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst RST_N_src RST_N 1k
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT0 VDD VDD VDD VDD 0 gomra_column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT1 VDD VDD VDD VDD 0 gomra_column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT2 VDD VDD VDD VDD 0 gomra_column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT3 VDD VDD VDD VDD 0 gomra_column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT4 VDD VDD VDD VDD 0 gomra_column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT5 VDD VDD VDD VDD 0 gomra_column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT6 VDD VDD VDD VDD 0 gomra_column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT7 VDD VDD VDD VDD 0 gomra_column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT8 VDD VDD VDD VDD 0 gomra_column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT9 VDD VDD VDD VDD 0 gomra_column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT10 VDD VDD VDD VDD 0 gomra_column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT11 VDD VDD VDD VDD 0 gomra_column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT12 VDD VDD VDD VDD 0 gomra_column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT13 VDD VDD VDD VDD 0 gomra_column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT14 VDD VDD VDD VDD 0 gomra_column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 RST_N DOUT15 VDD VDD VDD VDD 0 gomra_column
.include $ROOT/benches/include/race_ic.sp

.save v(vdd) v(clk) v(wlen) v(wden) v(a0) v(a1) v(a2) v(a3) v(dq0) v(dq15)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 1n 210n

* MEASUREMENT
* Each access is judged from 1 ns before its rising edge to its falling edge.
* The enables and the registered address and data go to race_edges.dat for
* benches/race_post.py.
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata race_edges.dat v(clk) v(wlen) v(wden) v(a0) v(a1) v(a2) v(a3) v(dq0) v(dq15)
let stray = 0
let weakest = 1e3
let cycle = 0
foreach word 3 4 7 8 15 0 5 10
  let start = 49n + 20n * cycle
  let stop = start + 11n
  let w = 0
  while w < 16
    meas tran peak max v(wl$&w) from=$&start to=$&stop
    if w = $word
      if peak < weakest
        let weakest = peak
      end
    else
      if peak > stray
        let stray = peak
      end
    end
    let w = w + 1
  end
  let cycle = cycle + 1
end
let stray_wl_mv = 1000 * stray
let selected_wl_mv = 1000 * weakest
let supply = v(vdd)[0]
if weakest < 0.9 * supply
  echo "addr_race_routed: a selected wordline stayed below 90% of VDD"
  quit 1
end
echo "stray_wl_mv = $&stray_wl_mv"
echo "selected_wl_mv = $&selected_wl_mv"
.endc
.end
