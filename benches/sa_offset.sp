GOMRA sense amplifier offset by successive approximation, with its bitline load and output latch
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param ibl_amp=0 iblb_amp=0

* SUPPLIES
vdd VDD 0 {vdd}
vload VDDLOAD 0 {vdd}
.csparam supply={vdd}

* CONTROLS
* Precharge is released at 0.3 ns, the bitline split is built from 0.5 to 1.0 ns
* and SAE starts to rise at 1.1 ns. RST_N clears the output latch first.
vpchb PCHB_src 0 PWL(0 0 0.3n 0 0.4n {vdd})
rpchb PCHB_src PCHB 1k
vsae SAE_src 0 PWL(0 0 1.1n 0 1.2n {vdd})
rsae SAE_src SAE 1k
vrst RST_src 0 PWL(0 0 0.2n 0 0.3n {vdd})
rrst RST_src RST_N 1k
vwl WL_src 0 0
rwl WL_src WL 1k
vwde WDE_src 0 0
rwde WDE_src WDE 1k
vdata D_src 0 0
rdata D_src D 1k

* BITLINE LOAD
xpch BL BLB PCHB VDD gomra_precharge
xc0 BL BLB WL VDD 0 gomra_bitcell
xc1 BL BLB WL VDD 0 gomra_bitcell
xc2 BL BLB WL VDD 0 gomra_bitcell
xc3 BL BLB WL VDD 0 gomra_bitcell
xc4 BL BLB WL VDD 0 gomra_bitcell
xc5 BL BLB WL VDD 0 gomra_bitcell
xc6 BL BLB WL VDD 0 gomra_bitcell
xc7 BL BLB WL VDD 0 gomra_bitcell
xc8 BL BLB WL VDD 0 gomra_bitcell
xc9 BL BLB WL VDD 0 gomra_bitcell
xc10 BL BLB WL VDD 0 gomra_bitcell
xc11 BL BLB WL VDD 0 gomra_bitcell
xc12 BL BLB WL VDD 0 gomra_bitcell
xc13 BL BLB WL VDD 0 gomra_bitcell
xc14 BL BLB WL VDD 0 gomra_bitcell
xc15 BL BLB WL VDD 0 gomra_bitcell
xwd BL BLB D WDE VDD 0 gomra_wdriver
cbl BL 0 10f
cblb BLB 0 10f

* Alternate data, so the op does not park the idle cells at their trip point
.nodeset v(xc0.q)={vdd} v(xc0.qb)=0
.nodeset v(xc1.q)=0 v(xc1.qb)={vdd}
.nodeset v(xc2.q)={vdd} v(xc2.qb)=0
.nodeset v(xc3.q)=0 v(xc3.qb)={vdd}
.nodeset v(xc4.q)={vdd} v(xc4.qb)=0
.nodeset v(xc5.q)=0 v(xc5.qb)={vdd}
.nodeset v(xc6.q)={vdd} v(xc6.qb)=0
.nodeset v(xc7.q)=0 v(xc7.qb)={vdd}
.nodeset v(xc8.q)={vdd} v(xc8.qb)=0
.nodeset v(xc9.q)=0 v(xc9.qb)={vdd}
.nodeset v(xc10.q)={vdd} v(xc10.qb)=0
.nodeset v(xc11.q)=0 v(xc11.qb)={vdd}
.nodeset v(xc12.q)={vdd} v(xc12.qb)=0
.nodeset v(xc13.q)=0 v(xc13.qb)={vdd}
.nodeset v(xc14.q)={vdd} v(xc14.qb)=0
.nodeset v(xc15.q)=0 v(xc15.qb)={vdd}

* SPLIT SOURCES
* A 100 ps edged current pulse pulls one bitline down, as a read cell does.
* The split is taken from the bitlines at the SAE edge, so the current only
* has to land near the wanted value.
ibl BL 0 PULSE(0 {ibl_amp} 0.5n 100p 100p 300p 10n)
iblb BLB 0 PULSE(0 {iblb_amp} 0.5n 100p 100p 300p 10n)

* DEVICE UNDER TEST
* ISO follows SAE out of reset, so the isolation gates take the SAE source too
xsa BL BLB SAE SAE PCHB SO SOB VDD 0 gomra_senseamp
xol SO SOB SAE RST_N DOUT VDD 0 gomra_outlatch
cout DOUT 0 20f
xinv LOAD DOUT VDDLOAD 0 sg13g2_inv_1

.control
save bl blb sae so sob dout
let ua_per_mv = 0.05
set failed = 0

* CALIBRATION
alterparam iblb_amp = 4u
reset
tran 2p 2.2n
meas tran bl_at find v(bl) at=1.1n
meas tran blb_at find v(blb) at=1.1n
let split = bl_at - blb_at
let ua_per_mv = 4 / (split * 1e3)
set ua_per_mv = "$&ua_per_mv"
destroy all

* SEARCH
* Targets halve a +-80 mV window. The bracket keeps the measured splits on
* either side of the decision, so the current to split scale need not be exact.
* Close to the offset the latch can stay undecided past the run. From the sixth
* step on (target window 5 mV or less) that split is the offset itself, and the
* search stops there; an undecided latch at a larger split fails the run. Near
* the offset a slow decision can leave DOUT settling at the end of the run, so a
* step whose DOUT disagrees is run again to 4.2 ns, where DOUT must agree; such
* steps are counted.
let low = -80
let high = 80
set low = "$&low"
set high = "$&high"
set low_found = 0
set high_found = 0
set undecided = 0
set late_dout = 0
let step = 0
while step < 11
  let target = ($low + $high) / 2
  let current = target * $ua_per_mv
  if current ge 0
    let bl_amp = 0
    let blb_amp = current * 1e-6
  else
    let bl_amp = -current * 1e-6
    let blb_amp = 0
  end
  set bl_amp = "$&bl_amp"
  set blb_amp = "$&blb_amp"
  set target = "$&target"
  alterparam ibl_amp = $bl_amp
  alterparam iblb_amp = $blb_amp
  reset
  tran 2p 2.2n
  meas tran bl_at find v(bl) at=1.1n
  meas tran blb_at find v(blb) at=1.1n
  let split = bl_at - blb_at
  meas tran so_end find v(so) at=2.2n
  meas tran sob_end find v(sob) at=2.2n
  meas tran dout_end find v(dout) at=2.2n
  let split_mv = split * 1e3
  set split_mv = "$&split_mv"
  let decision = so_end - sob_end
  let up = decision gt 0
  set up = "$&up"
  let resolved = abs(decision) gt 0.5 * supply
  if resolved
    let agrees = (decision gt 0) eq (dout_end gt 0.5 * supply)
    if agrees
    else
      tran 2p 4.2n
      meas tran so_late find v(so) at=4.2n
      meas tran sob_late find v(sob) at=4.2n
      meas tran dout_late find v(dout) at=4.2n
      let up_late = (so_late - sob_late) gt 0
      let dout_high = dout_late gt 0.5 * supply
      let follows = (up_late eq $up) + (dout_high eq $up)
      if follows = 2
        let late = $late_dout + 1
        set late_dout = "$&late"
      else
        echo "sa_offset: DOUT does not follow SO and SOB at step $&step"
        set failed = 1
      end
    end
  else
    if step ge 5
      echo "sa_offset: latch undecided at 2.2 ns at step $&step, split $&split_mv mV, taken as the offset"
      set undecided = 1
    else
      echo "sa_offset: latch did not resolve at step $&step, split $&split_mv mV"
      set failed = 1
    end
  end
  if $undecided = 1
    let window = $high - $low
    set window = "$&window"
    let step = 99
  else
    if $up = 1
      set high = "$target"
      set high_split = "$split_mv"
      set high_found = 1
    else
      set low = "$target"
      set low_split = "$split_mv"
      set low_found = 1
    end
  end
  destroy all
  let step = step + 1
end

* RESOLVE TIME AT 90 MV
let current = 90 * $ua_per_mv
let blb_amp = current * 1e-6
set blb_amp = "$&blb_amp"
alterparam ibl_amp = 0
alterparam iblb_amp = $blb_amp
reset
tran 2p 2.2n
meas tran bl_at find v(bl) at=1.1n
meas tran blb_at find v(blb) at=1.1n
let split = bl_at - blb_at
let blb_amp = blb_amp * 0.09 / split
set blb_amp = "$&blb_amp"
destroy all
alterparam iblb_amp = $blb_amp
reset
tran 2p 2.2n
meas tran bl_at find v(bl) at=1.1n
meas tran blb_at find v(blb) at=1.1n
let split = bl_at - blb_at
meas tran resolve trig v(sae) val=$&supply/2 rise=1 targ v(sob) val=$&supply*0.1 fall=1
meas tran dout_delay trig v(sae) val=$&supply/2 rise=1 targ v(dout) val=$&supply/2 rise=1
let resolve_input_mv = split * 1e3
let resolve_ps = resolve * 1e12
let dout_ps = dout_delay * 1e12

* FIGURES
if $failed = 1
  echo "sa_offset: offset_mv withheld, see the messages above"
else
  if $undecided = 1
    echo "offset_mv = $split_mv"
    echo "bracket_mv = $window"
  else
    if $low_found = 0
      echo "sa_offset: offset above +80 mV, no low bracket"
    else
      if $high_found = 0
        echo "sa_offset: offset below -80 mV, no high bracket"
      else
        let offset_mv = ($low_split + $high_split) / 2
        let bracket_mv = $high_split - $low_split
        echo "offset_mv = $&offset_mv"
        echo "bracket_mv = $&bracket_mv"
      end
    end
  end
end
echo "late_dout_steps = $late_dout"
echo "resolve_ps = $&resolve_ps"
echo "dout_ps = $&dout_ps"
echo "resolve_input_mv = $&resolve_input_mv"
.endc
.end
