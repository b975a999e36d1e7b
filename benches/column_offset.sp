GOMRA drawn column: nominal sense-amplifier offset on the extracted column, by successive approximation on a bitline split
* The split is made by the column's own cells: cell 0 holds Q low and pulls BL down,
* cell 1 holds Q high and pulls BLB down, each as hard as its wordline pulse is high.
* The split is read from BL and BLB at the SAE edge, and DOUT gives the decision, so
* the bench sees the drawn bitlines, sense amplifier and output latch together.
.param a0=0 a1=0

* SUPPLIES
vdd VDD 0 {vdd}
vddar VDDAR 0 {vdd}
vddpch VDDPCH 0 {vdd}
vddout VDDOUT 0 {vdd}
.csparam supply={vdd}

* CONTROLS
* Precharge is released at 0.3 ns, the wordline pulse lasts from 0.5 to 0.86 ns,
* SAE starts to rise at 1.1 ns. RST_N clears the output latch first. DOUT is read at
* 5 ns: at ss and -40 C the drawn latch takes 2.7 ns from SAE to DOUT even at full
* split, and longer near the threshold, where a decision still under way would read
* as a 0 and shift the offset at the slow corners.
vpchb PCHB 0 PWL(0 0 0.3n 0 0.35n {vdd})
vrst RST_N 0 PWL(0 0 0.2n 0 0.25n {vdd})
vsae SAE 0 PWL(0 0 1.1n 0 1.15n {vdd})
vwde WDE 0 0
vd D 0 0
vwl0 WL0 0 PWL(0 0 0.5n 0 0.53n {a0} 0.83n {a0} 0.86n 0)
vwl1 WL1 0 PWL(0 0 0.5n 0 0.53n {a1} 0.83n {a1} 0.86n 0)
vwl2 WL2 0 0
vwl3 WL3 0 0
vwl4 WL4 0 0
vwl5 WL5 0 0
vwl6 WL6 0 0
vwl7 WL7 0 0
vwl8 WL8 0 0
vwl9 WL9 0 0
vwl10 WL10 0 0
vwl11 WL11 0 0
vwl12 WL12 0 0
vwl13 WL13 0 0
vwl14 WL14 0 0
vwl15 WL15 0 0

* DEVICE UNDER TEST
* ISO follows SAE out of reset, so the isolation gates take the SAE source too
xcol WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WDE SAE SAE D RST_N DOUT VDDAR VDDPCH VDDOUT VDD 0 gomra_column
cout DOUT 0 5f

* Cell 0 holds Q low (pulls BL), cell 1 Q high (pulls BLB), the others alternate.
* Each node is named twice: as in the schematic, and as flattened in the extracted
* netlist (xc0_q); ngspice ignores the name that the netlist in use lacks.
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc0_q)=0 v(xcol.xc0_qb)={vdd}
.ic v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0 v(xcol.xc1_q)={vdd} v(xcol.xc1_qb)=0
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xcol.xc2_q)=0 v(xcol.xc2_qb)={vdd}
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xcol.xc3_q)={vdd} v(xcol.xc3_qb)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc4_q)=0 v(xcol.xc4_qb)={vdd}
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0 v(xcol.xc5_q)={vdd} v(xcol.xc5_qb)=0
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc6_q)=0 v(xcol.xc6_qb)={vdd}
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0 v(xcol.xc7_q)={vdd} v(xcol.xc7_qb)=0
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc8_q)=0 v(xcol.xc8_qb)={vdd}
.ic v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0 v(xcol.xc9_q)={vdd} v(xcol.xc9_qb)=0
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc10_q)=0 v(xcol.xc10_qb)={vdd}
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0 v(xcol.xc11_q)={vdd} v(xcol.xc11_qb)=0
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc12_q)=0 v(xcol.xc12_qb)={vdd}
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0 v(xcol.xc13_q)={vdd} v(xcol.xc13_qb)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc14_q)=0 v(xcol.xc14_qb)={vdd}
.ic v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0 v(xcol.xc15_q)={vdd} v(xcol.xc15_qb)=0

.control
save v(xcol.bl) v(xcol.blb) sae dout
set failed = 0

* SEARCH: bisection on u in [-1, 1]. u < 0 raises WL0 to -u VDD (BL falls), u > 0
* raises WL1 to u VDD (BLB falls), each for 300 ps, so the split passes smoothly
* through zero. The split measured at SAE on each side of the decision gives the offset.
let low = -1
let high = 1
set low = "$&low"
set high = "$&high"
set low_found = 0
set high_found = 0
let step = 0
while step < 12
  let u = ($low + $high) / 2
  let amp0 = (u lt 0) * (-u) * supply
  let amp1 = (u gt 0) * u * supply
  set amp0 = "$&amp0"
  set amp1 = "$&amp1"
  alterparam a0 = $amp0
  alterparam a1 = $amp1
  set u = "$&u"
  reset
  tran 2p 5n
  meas tran bl_at find v(xcol.bl) at=1.1n
  meas tran blb_at find v(xcol.blb) at=1.1n
  meas tran dout_end find v(dout) at=5n
  let split_mv = (bl_at - blb_at) * 1e3
  set split_mv = "$&split_mv"
  let up = dout_end gt 0.5 * supply
  if up
    set high = "$u"
    set high_split = "$split_mv"
    set high_found = 1
  else
    set low = "$u"
    set low_split = "$split_mv"
    set low_found = 1
  end
  destroy all
  let step = step + 1
end

* FIGURES
if $low_found = 0
  echo "column_offset: no decision for BLB, no low bracket"
else
  if $high_found = 0
    echo "column_offset: no decision for BL, no high bracket"
  else
    let offset_mv = ($low_split + $high_split) / 2
    let bracket_mv = $high_split - $low_split
    echo "offset_mv = $&offset_mv"
    echo "bracket_mv = $&bracket_mv"
  end
end
.endc
.end
