GOMRA address race: wordline enable against the registered address at the decoder
* The sequencer's clock gate and address flops are stood in by kit cells on
* their own supply, so WLEN leaves one gate after CLK while A_Q waits for a
* flop's clock-to-output. No wordline but the addressed one may rise.
* This deck has no XSPICE device, so ngspice keeps trtol at 7, which misses the
* stray wordline peaks at a 1 ns step. trtol is set to 1 in place of a 10 ps
* step cap. The stray peak then reads 3% low against gear at reltol 1e-4 with
* that cap, and the selected wordlines 0.5% high.
.option reltol=1e-3 trtol=1
.include $ROOT/spice/gomra_decoder.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdd VDD 0 {vdd}
vseq VDDSEQ 0 {vdd}

* CLOCK AND ADDRESS
* Reads of words 3 4 7 8 15 0 5 10, rising edges at 10 30 ... 150 ns.
vclk CLK_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk CLK_src CLK 1k
va0 ADDR0_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0)
va1 ADDR1_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0 145n 0 145.1n {vdd})
va2 ADDR2_src 0 pwl(0 0 25n 0 25.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0 125n 0 125.1n {vdd} 145n {vdd} 145.1n 0)
va3 ADDR3_src 0 pwl(0 0 65n 0 65.1n {vdd} 105n {vdd} 105.1n 0 145n 0 145.1n {vdd})
ra0 ADDR0_src ADDR0 1k
ra1 ADDR1_src ADDR1 1k
ra2 ADDR2_src ADDR2 1k
ra3 ADDR3_src ADDR3 1k

* SEQUENCER STAND-IN
xff0 AQ0 CLK ADDR0 VDDSEQ VDDSEQ 0 sg13g2_dfrbpq_1
xff1 AQ1 CLK ADDR1 VDDSEQ VDDSEQ 0 sg13g2_dfrbpq_1
xff2 AQ2 CLK ADDR2 VDDSEQ VDDSEQ 0 sg13g2_dfrbpq_1
xff3 AQ3 CLK ADDR3 VDDSEQ VDDSEQ 0 sg13g2_dfrbpq_1
xbuf0 A0 AQ0 VDDSEQ 0 sg13g2_buf_2
xbuf1 A1 AQ1 VDDSEQ 0 sg13g2_buf_2
xbuf2 A2 AQ2 VDDSEQ 0 sg13g2_buf_2
xbuf3 A3 AQ3 VDDSEQ 0 sg13g2_buf_2
xgate GCLK CLK VDDSEQ VDDSEQ 0 sg13g2_lgcp_1
xbufen WLEN GCLK VDDSEQ 0 sg13g2_buf_2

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

.save v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 1n 170n

* MEASUREMENT
* Each cycle is judged from 1 ns before its rising edge to its falling edge.
* A selected wordline that never reaches 90% of VDD leaves the bench void.
.control
run
rusage all
let stray = 0
let weakest = 1e3
let cycle = 0
foreach word 3 4 7 8 15 0 5 10
  let start = 9n + 20n * cycle
  let stop = start + 11n
  let w = 0
  while w < 16
    meas tran peak max v(wl$&w) from=$&start to=$&stop
    if w = $word
      if peak < weakest
        let weakest = peak
      end
      let selected_mv = 1000 * peak
      echo "addr_race: cycle $&cycle word $word reaches $&selected_mv mV"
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
  echo "addr_race: a selected wordline stayed below 90% of VDD"
  quit 1
end
echo "stray_wl_mv = $&stray_wl_mv"
echo "selected_wl_mv = $&selected_wl_mv"
.endc
.end
