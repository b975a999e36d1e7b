GOMRA sense-enable delay line at its eight trim codes, started by the replica wordline
.param trim0=0 trim1=0 trim2=0

* SUPPLIES
* The line has a supply of its own so that its share of the read energy can be counted
vdd VDD 0 {vdd}
vline VDDLINE 0 {vdd}
.csparam supply={vdd}

* REFERENCE CURRENT
iref VDD IREF 10u
rref VDD IREF 10meg

* CONTROLS
* RST_N is low to 2.1 ns, and a wordline pulse at 0.2 ns comes inside it, so the
* cut mirror legs can be seen to hold X high. ENA is the low predecoder's enable,
* which starts the dummy wordline. DWL has followed its enable by up to 0.9 ns at
* ss_1v08_m40, so the pulse ends early enough for DWL to fall in reset. The counted
* read starts at 3.0 ns.
vrst RST_src 0 PWL(0 0 2.0n 0 2.1n {vdd})
rrst RST_src RST_N 1k
vena ENA_src 0 PWL(0 0 0.2n 0 0.3n {vdd} 0.8n {vdd} 0.9n 0 3.0n 0 3.1n {vdd} 5.0n {vdd} 5.1n 0)
rena ENA_src ENA 1k
vpch PCH_src 0 PWL(0 0 2.5n 0 2.6n {vdd} 5.2n {vdd} 5.3n 0)
rpch PCH_src PCH_N 1k
vsen SEN_src 0 PWL(0 0 2.5n 0 2.6n {vdd} 5.2n {vdd} 5.3n 0)
rsen SEN_src SEN 1k
vwden WDEN_src 0 0
rwden WDEN_src WDEN 1k
vtrim0 TRIM0_src 0 {trim0*vdd}
rtrim0 TRIM0_src TRIM0 1k
vtrim1 TRIM1_src 0 {trim1*vdd}
rtrim1 TRIM1_src TRIM1 1k
vtrim2 TRIM2_src 0 {trim2*vdd}
rtrim2 TRIM2_src TRIM2 1k

* DEVICE UNDER TEST
xdwl ENA DWL VDD 0 gomra_dummywl
xdl IREF DWL SEN TRIM0 TRIM1 TRIM2 RST_N SAE CUT ISO VDDLINE 0 gomra_dline

* SAE AND ISO LOAD
* The macro's: sixteen sense amplifiers and output latches with their outputs loaded, the
* phase control, and the SAE and ISO wire of 16 extracted columns (3.15 and 1.27 fF each)
xctl PCH_N DWL SAE CUT WDEN RST_N PCHB WDE WLCUT VDD 0 gomra_ctrl
cpchb PCHB 0 40f
cwde WDE 0 30f
cwlcut WLCUT 0 10f
csae SAE 0 50f
ciso ISO 0 20f
xsa0 VDD VDD SAE ISO PCHB SO0 SOB0 VDD 0 gomra_senseamp
xsa1 VDD VDD SAE ISO PCHB SO1 SOB1 VDD 0 gomra_senseamp
xsa2 VDD VDD SAE ISO PCHB SO2 SOB2 VDD 0 gomra_senseamp
xsa3 VDD VDD SAE ISO PCHB SO3 SOB3 VDD 0 gomra_senseamp
xsa4 VDD VDD SAE ISO PCHB SO4 SOB4 VDD 0 gomra_senseamp
xsa5 VDD VDD SAE ISO PCHB SO5 SOB5 VDD 0 gomra_senseamp
xsa6 VDD VDD SAE ISO PCHB SO6 SOB6 VDD 0 gomra_senseamp
xsa7 VDD VDD SAE ISO PCHB SO7 SOB7 VDD 0 gomra_senseamp
xsa8 VDD VDD SAE ISO PCHB SO8 SOB8 VDD 0 gomra_senseamp
xsa9 VDD VDD SAE ISO PCHB SO9 SOB9 VDD 0 gomra_senseamp
xsa10 VDD VDD SAE ISO PCHB SO10 SOB10 VDD 0 gomra_senseamp
xsa11 VDD VDD SAE ISO PCHB SO11 SOB11 VDD 0 gomra_senseamp
xsa12 VDD VDD SAE ISO PCHB SO12 SOB12 VDD 0 gomra_senseamp
xsa13 VDD VDD SAE ISO PCHB SO13 SOB13 VDD 0 gomra_senseamp
xsa14 VDD VDD SAE ISO PCHB SO14 SOB14 VDD 0 gomra_senseamp
xsa15 VDD VDD SAE ISO PCHB SO15 SOB15 VDD 0 gomra_senseamp
xol0 SO0 SOB0 SAE RST_N DOUT0 VDD 0 gomra_outlatch
xol1 SO1 SOB1 SAE RST_N DOUT1 VDD 0 gomra_outlatch
xol2 SO2 SOB2 SAE RST_N DOUT2 VDD 0 gomra_outlatch
xol3 SO3 SOB3 SAE RST_N DOUT3 VDD 0 gomra_outlatch
xol4 SO4 SOB4 SAE RST_N DOUT4 VDD 0 gomra_outlatch
xol5 SO5 SOB5 SAE RST_N DOUT5 VDD 0 gomra_outlatch
xol6 SO6 SOB6 SAE RST_N DOUT6 VDD 0 gomra_outlatch
xol7 SO7 SOB7 SAE RST_N DOUT7 VDD 0 gomra_outlatch
xol8 SO8 SOB8 SAE RST_N DOUT8 VDD 0 gomra_outlatch
xol9 SO9 SOB9 SAE RST_N DOUT9 VDD 0 gomra_outlatch
xol10 SO10 SOB10 SAE RST_N DOUT10 VDD 0 gomra_outlatch
xol11 SO11 SOB11 SAE RST_N DOUT11 VDD 0 gomra_outlatch
xol12 SO12 SOB12 SAE RST_N DOUT12 VDD 0 gomra_outlatch
xol13 SO13 SOB13 SAE RST_N DOUT13 VDD 0 gomra_outlatch
xol14 SO14 SOB14 SAE RST_N DOUT14 VDD 0 gomra_outlatch
xol15 SO15 SOB15 SAE RST_N DOUT15 VDD 0 gomra_outlatch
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

.control
save v(dwl) v(sae) v(xdl.x) i(vline)
set wr_singlescale
set wr_vecnames
let windows = vector(8)
set failed = 0
let code = 0
while code < 8
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  set bit0 = "$&bit0"
  set bit1 = "$&bit1"
  set bit2 = "$&bit2"
  alterparam trim0 = $bit0
  alterparam trim1 = $bit1
  alterparam trim2 = $bit2
  reset
  * A 10 ps step cap kept every window within 0.6 ps of a 2 ps cap, in a third of the time
  tran 2p 6n 0 10p

  * CUT LEGS IN RESET
  meas tran x_reset_min min v(xdl.x) from=0.3n to=2.0n
  meas tran sae_reset_max max v(sae) from=0 to=2.1n

  * WINDOW
  meas tran window trig v(dwl) val=$&supply/2 rise=2 targ v(sae) val=$&supply/2 rise=1
  if window > 0
    let windows[code] = window
  else
    echo "dline: no SAE edge after DWL at code $&code"
    set failed = 1
  end

  * LINE ENERGY
  if code = 5
    meas tran q_line integ i(vline) from=2.9n to=5.9n
    let e_line = -q_line * supply * 1e12
    set e_line = "$&e_line"
  end
  if code = 0
    let x_low = x_reset_min * 1e3
    let sae_high = sae_reset_max * 1e3
    set x_low = "$&x_low"
    set sae_high = "$&sae_high"
  end
  destroy all
  let code = code + 1
end

* FIGURES
* The eight windows go to windows.dat, from which dline_post.py takes the step and its linearity
if $failed = 1
  echo "dline: windows withheld, see the messages above"
else
  echo "code window_s" > windows.dat
  let k = 0
  while k < 8
    let w = windows[k]
    echo "$&k $&w" >> windows.dat
    let wps = w * 1e12
    set label = window_code$&k
    echo "{$label}_ps = $&wps"
    let k = k + 1
  end
end
echo "e_line_code5_pj = $e_line"
echo "x_reset_min_mv = $x_low"
echo "sae_reset_max_mv = $sae_high"
.endc
.end
