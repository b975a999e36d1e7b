# GOMRA column: precharge, bitline load, 16 bitcells, write driver, sense amplifier and output latch,
# drawn on IHP SG13G2 with the kit's Magic device generators and our own wiring.
# Run by layout/layout.mk in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gomra_column.tcl
# Units are microns. x runs across the column (pitch PITCH), y along the bitlines.

# ---- Device sizes, as in cells/*.sch (w and l in um; nf fingers of w each) ----------
# Bitcell (cells/gomra_bitcell.sch)
set BC_PU_W 0.15 ; set BC_PU_L 0.5    ;# MPUQ, MPUQB
set BC_PD_W 0.3  ; set BC_PD_L 0.13   ;# MPDQ, MPDQB
set BC_AC_W 0.15 ; set BC_AC_L 0.5    ;# MACQ, MACQB
# Precharge (cells/gomra_precharge.sch): MPBL, MPEQ, MPBLB
set PC_W 0.15 ; set PC_L 0.13
# Write driver (cells/gomra_wdriver.sch)
set WD_STACK_W 0.8 ; set WD_L 0.13    ;# MNBLW, MNBLD, MNBLBW, MNBLBD
set WD_INVP_W 0.3 ; set WD_INVN_W 0.15 ;# MPINV, MNINV
# Sense amplifier (cells/gomra_senseamp.sch); each pair is drawn as
# four fingers of W/4, common centroid over two rows, with shorted dummies at the ends
set SA_N_W 1.2 ; set SA_N_L 0.25      ;# MNSO, MNSOB
set SA_P_W 0.72 ; set SA_P_L 0.25      ;# MPSO, MPSOB
set SA_TAIL_W 1.0 ; set SA_TAIL_L 0.13 ;# MNSE, drawn as two halves either side of MNSAEB
set SA_ISO_W 1.2                      ;# MPISO, MPISOB
set SA_PRE_W 0.15                     ;# MPPSO, MPPSOB, MPEQ
set SA_L 0.13
# Bitline load (cells/gomra_blload.sch): MNCBL, MNCBLB gate capacitors to VSS
set BLL_W 1.0 ; set BLL_L 2.0
# Output latch (cells/gomra_outlatch.sch)
set OL_SON_P_W 0.3 ; set OL_SON_N_W 0.22 ;# MPSON/MPSOBN with MPSONE/MPSOBNE in series; MNSON/MNSOBN
set OL_SONE_N_W 0.15                     ;# MNSONE, MNSOBNE
set OL_QP_W 0.3 ; set OL_QN_W 0.15       ;# MPQA, MPQB; MNQA, MNQB
set OL_NP_W 0.4 ; set OL_NC_P_W 0.15     ;# MPNA, MPNB; MPNC
set OL_NN_W 0.4 ; set OL_NNB_W 0.15      ;# MNNA, MNNC; MNNB
set OL_OUTP_W 1.0 ; set OL_OUTN_W 0.5    ;# MPOUT, MNOUT
set OL_SAEBP_W 0.22 ; set OL_SAEBN_W 0.15 ;# MPSAEB, MNSAEB
set OL_L 0.13

# ---- Floorplan ---------------------------------------------------------------------
set PITCH 5.4        ;# column pitch; 16 columns abut at this pitch
set BC_H 4.05        ;# bitcell height; 16 cells stacked, all in the same orientation
set XC [expr {$PITCH / 2.0}]
set X_BL 0.76
set X_BLB [expr {$PITCH - 0.76}]
set X_VSS $XC
set X_VDDAR [list 0 $PITCH]   ;# on the column's edges, shared with the neighbours
# The column is drawn as a mirror image about XC wherever a pair of nets runs, so
# that BL and BLB, SO and SOB see the same metal. MIRROR names the pairs.
set MIRROR [dict create BL BLB BLB BL SO SOB SOB SO SON SOBN SOBN SON D DB DB D]
# m4 trunk slots of the periphery: VSS on the centre line, BL and BLB fixed, and
# mirrored pairs of slots for the others (0.18 has no mirror within the pitch)
set TRUNK_FIXED [dict create BL 0.6 BLB 4.8 VSS $X_VSS]
set LEFT_SLOTS {2.28 1.86 1.44 1.02 0.6}
set SPARE_SLOT 0.18
set EDGE_NETS {SAE}   ;# short trunks that take the spare slot before a mirrored pair
# The latch's Q and QN trunks take mirrored slots, so that SON and SOBN see the same
# neighbours
set SLOT_MIRROR [dict create Q QN QN Q]
set SUPPLY_NETS {VDDPCH VDDOUT VDD VSS}
set GLOBAL_NETS [concat {PCHB WDE SAE ISO RST_N} $SUPPLY_NETS]

cellname rename (UNNAMED) gomra_column
drc off
snap internal

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
# via1/via2/via3 centred at x y; each pad gets 0.05 um over the cut along its wire
# (horizontal when 1) and 0.01 um across it
proc via {n x y {lo 1} {up ""}} {
    if {$up eq ""} { set up $lo }
    set cut [lindex {x via1 via2 via3} $n]
    foreach layer [list [lindex {x metal1 metal2 metal3} $n] [lindex {x metal2 metal3 metal4} $n]] h [list $lo $up] {
        if {$h} { set a 0.15; set b 0.105 } else { set a 0.105; set b 0.15 }
        rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc label_at {text layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $text c $layer
    port make
}

# ---- Devices from the kit's generators ----------------------------------------------
# One generated cell for each size; its terminals are read from the labels that the
# generator puts on its contacts. Every device has its gate contacts on one side only.
set DEFS [dict create]
proc devdef {type w l nf side} {
    global DEFS
    set key "$type/$w/$l/$nf/$side"
    if {[dict exists $DEFS $key]} { return [dict get $DEFS $key] }
    set before [cellname list children gomra_column]
    box 0 0 0 0
    if {$side eq "top"} { set tb {topc 1 botc 0} } else { set tb {topc 0 botc 1} }
    magic::gencell sg13g2::sg13_lv_$type gen_tmp w $w l $l nf $nf {*}$tb viasrc 0 viadrn 0 viagate 0
    set def ""
    foreach c [cellname list children gomra_column] { if {[lsearch $before $c] < 0} { set def $c } }
    select cell gen_tmp
    delete
    writeall force $def
    set f [open $def.mag]
    set sd {} ; set g {}
    foreach line [split [read $f] "\n"] {
        if {[lindex $line 0] ne "rlabel"} continue
        set x [expr {[lindex $line 2] * 0.005}] ; set y [expr {[lindex $line 3] * 0.005}]
        if {[string match G* [lindex $line end]]} { lappend g [list $x $y] } else { lappend sd [list $x $y] }
    }
    close $f
    # The generator labels nf of the nf+1 source/drain contacts; they are evenly spaced
    set sd [lsort -real -index 0 -unique $sd]
    set x0 [lindex $sd 0 0] ; set pitch [expr {[lindex $sd 1 0] - $x0}] ; set ysd [lindex $sd 0 1]
    set sd {}
    for {set k 0} {$k <= $nf} {incr k} { lappend sd [list [expr {$x0 + $k * $pitch}] $ysd] }
    set info [dict create def $def sd $sd g [lsort -real -index 0 $g] w $w]
    dict set DEFS $key $info
    return $info
}
# Place a device with its source/drain contact row centred on (x, y); returns the
# terminal points {sd {x y}...} {g {x y}...} in the column.
proc place {info x y} {
    set sd [dict get $info sd]
    set ox [expr {([lindex $sd 0 0] + [lindex $sd end 0]) / 2.0}]
    set oy [lindex $sd 0 1]
    set px [expr {$x - $ox}] ; set py [expr {$y - $oy}]
    box 0 0 0 0
    getcell [dict get $info def] child 0 0 parent [q $px]um [q $py]um
    set s {} ; set g {}
    foreach p $sd { lappend s [list [expr {[lindex $p 0] + $px}] [expr {[lindex $p 1] + $py}]] }
    foreach p [dict get $info g] { lappend g [list [expr {[lindex $p 0] + $px}] [expr {[lindex $p 1] + $py}]] }
    return [list $s $g]
}
set PTAP 0.46 ; set NTAP 0.36   ;# tap diffusion squares, for Act.d and pSD.k
proc ptap {x y} {
    global PTAP ; set h [expr {$PTAP / 2.0}]
    rect psd [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect psc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}
proc ntap {x y} {
    global NTAP ; set h [expr {$NTAP / 2.0}]
    rect nsd [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect nsc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# ---- Bitcell ---------------------------------------------------------------------
# NMOS row: access MACQ, the two pull-downs as one two-finger device (VSS in the middle),
# access MACQB. PMOS row above in its own n-well: the two pull-ups as one two-finger
# device (VDDAR in the middle). WL on metal1 along the bottom edge, VDDAR on metal1 along
# the top edge; BL and BLB on metal2 over the access contacts; Q and QB on metal2 columns
# with two metal2 jumpers to the opposite gates; VSS and VDDAR on vertical metal3.
proc bitcell {y0 i} {
    global BC_PU_W BC_PU_L BC_PD_W BC_PD_L BC_AC_W BC_AC_L PITCH XC X_BL X_BLB X_VSS X_VDDAR
    set acc [devdef nmos $BC_AC_W $BC_AC_L 1 bot]
    set pd [devdef nmos $BC_PD_W $BC_PD_L 2 top]
    set pu [devdef pmos $BC_PU_W $BC_PU_L 2 bot]
    set yn [expr {$y0 + 0.75}] ; set yn2 [expr {$y0 + 1.45}] ; set yp [expr {$y0 + 3.05}]
    lassign [place $acc [expr {$XC - 1.5}] $yn] aL gL
    lassign [place $acc [expr {$XC + 1.5}] $yn] aR gR
    lassign [place $pd $XC $yn2] dP gP
    lassign [place $pu $XC $yp] dU gU
    # wordline, with a stub to each access gate
    rect metal1 0 [expr {$y0 + 0.05}] $PITCH [expr {$y0 + 0.25}]
    foreach p [list [lindex $gL 0] [lindex $gR 0]] {
        lassign $p x y
        rect metal1 [expr {$x - 0.23}] [expr {$y0 + 0.15}] [expr {$x + 0.23}] $y
    }
    label_at WL$i metal1 0.3 [expr {$y0 + 0.15}]
    # bitlines and the access contacts to Q, QB
    foreach p [list [lindex $aL 0] [lindex $aL 1] [lindex $aR 0] [lindex $aR 1]] {
        lassign $p x y
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.3}]
        via 1 $x [expr {$y + 0.3}]
    }
    # pull-down source to a substrate tap and up to VSS
    lassign [lindex $dP 1] x y
    ptap $x [expr {$y0 + 0.72}]
    rect metal1 [expr {$x - 0.13}] [expr {$y0 + 0.64}] [expr {$x + 0.13}] $y
    via 1 $x [expr {$y0 + 1.15}] 0
    via 2 $x [expr {$y0 + 1.15}] 0
    rect metal2 [expr {$x - 0.12}] [expr {$y0 + 0.85}] [expr {$x + 0.12}] [expr {$y0 + 1.5}]
    # pull-down drains onto metal2 stubs to the Q and QB columns
    set xq [lindex $aL 1 0] ; set xqb [lindex $aR 0 0]
    foreach k {0 2} col [list $xq $xqb] {
        lassign [lindex $dP $k] x y
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.26}] [expr {$x + 0.15}] [expr {$y + 0.08}]
        via 1 $x [expr {$y - 0.05}]
        rect metal2 [expr {min($x, $col) - 0.15}] [expr {$y - 0.155}] [expr {max($x, $col) + 0.15}] [expr {$y + 0.055}]
    }
    # pull-up drains: metal1 up to vias on the columns
    foreach k {0 2} {
        lassign [lindex $dU $k] x y
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.3}]
        via 1 $x [expr {$y + 0.3}]
    }
    # Q column (left) and QB column (right)
    set xu [lindex $dU 0 0] ; set xub [lindex $dU 2 0]
    set q1 [expr {min($xq, $xu) - 0.15}] ; set q2 [expr {max($xq, $xu) + 0.15}]
    set b1 [expr {min($xqb, $xub) - 0.15}] ; set b2 [expr {max($xqb, $xub) + 0.15}]
    rect metal2 $q1 [expr {$yn + 0.195}] $q2 [expr {$yp + 0.405}]
    rect metal2 $b1 [expr {$yn + 0.195}] $b2 [expr {$yp + 0.405}]
    # gate straps: QB gates (left fingers) and Q gates (right fingers)
    set ytop [lindex $gU 0 1]
    rect metal1 [expr {$XC - 0.43}] [expr {$yn2 + 0.29}] [expr {$XC - 0.125}] $ytop
    rect metal1 [expr {$XC + 0.125}] [expr {$yn2 + 0.29}] [expr {$XC + 0.43}] $ytop
    # jumpers: Q column to the Q gates, QB column to the QB gates
    set yj1 [expr {$y0 + 2.05}] ; set yj2 [expr {[lindex $gU 0 1] - 0.1}]
    via 1 [expr {$XC + 0.28}] $yj1
    rect metal2 $q1 [expr {$yj1 - 0.105}] [expr {$XC + 0.43}] [expr {$yj1 + 0.105}]
    via 1 [expr {$XC - 0.28}] $yj2
    rect metal2 [expr {$XC - 0.43}] [expr {$yj2 - 0.105}] $b2 [expr {$yj2 + 0.105}]
    # n-well with its tap, pull-up source and tap to the VDDAR rail, rail to metal3
    rect nwell 0 [expr {$y0 + 2.25}] $PITCH [expr {$y0 + 3.55}]
    ntap 0.6 $yp
    rect metal1 0.47 $yp 0.73 [expr {$y0 + 3.7}]
    lassign [lindex $dU 1] x y
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y0 + 3.7}]
    rect metal1 0 [expr {$y0 + 3.65}] $PITCH [expr {$y0 + 3.9}]
    foreach x $X_VDDAR {
        via 1 $x [expr {$y0 + 3.775}] 1
        via 2 $x [expr {$y0 + 3.775}] 1 0
        rect metal2 [expr {$x - 0.15}] [expr {$y0 + 3.67}] [expr {$x + 0.15}] [expr {$y0 + 4.2}]
    }
}

# ---- Periphery rows ----------------------------------------------------------------
# Each row is a list of items: {type w l nf {source/drain nets} {gate nets}}, or
# {ptap NET} / {ntap NET}, and options: flip (gate contacts face down) and gap (the
# space between items). From every source/drain contact a metal1 strip runs to a via
# and metal2 on to its net's metal3 track in the channel on the contact side of the
# row, and likewise from every gate contact to the channel on the gate side. A row and
# a flipped row above it share one channel for their gates, so that a gate net such
# as SAE or PCHB needs one track only. Each channel holds the nets of the row below
# under the nets of the row above, one track each. A net with more than one track is
# joined by vertical metal4 trunks. Bottom row first.
# A row that holds both nets of a pair lists its items as a mirror image (the right
# half is the left half reversed, with each net replaced by its mirror), so that the
# pair's contacts and drops fall at mirrored x.
set ROWS [list \
  [list T0 n {} [list {ptap VSS} {ptap VSS}] {flip 1}] \
  [list O1 n {} [list \
      [list nmos $OL_OUTN_W $OL_L 1 {DOUT VSS} {QN}] \
      [list nmos $OL_QN_W $OL_L 2 {Q VSS Q} {SON QN}] \
      [list nmos $OL_NN_W $OL_L 2 {QN QNS VSS} {SOBN RST_N}] \
      [list nmos $OL_NNB_W $OL_L 1 {QNS QN} {Q}]] {gap 0.24}] \
  [list P2 p VDDOUT [list \
      [list pmos $OL_OUTP_W $OL_L 1 {DOUT VDDOUT} {QN}] \
      [list pmos $OL_QP_W $OL_L 2 {Q QP VDDOUT} {QN SON}] \
      [list pmos $OL_NP_W $OL_L 2 {VDDOUT QNP QN} {SOBN Q}] \
      [list pmos $OL_NC_P_W $OL_L 1 {QN VDDOUT} {RST_N}]] {flip 1 gap 0.21}] \
  [list PA p VDDOUT [list \
      [list pmos $OL_SON_P_W $OL_L 2 {VDDOUT SONP SON} {SAEB SO}] {ntap VDDOUT} \
      [list pmos $OL_SON_P_W $OL_L 2 {SOBN SOBNP VDDOUT} {SOB SAEB}]]] \
  [list NA n {} [list \
      [list nmos $OL_SONE_N_W $OL_L 1 {VSS SON} {SAEB}] \
      [list nmos $OL_SON_N_W $OL_L 1 {SON VSS} {SO}] {ptap VSS} \
      [list nmos $OL_SON_N_W $OL_L 1 {VSS SOBN} {SOB}] \
      [list nmos $OL_SONE_N_W $OL_L 1 {SOBN VSS} {SAEB}]]] \
  [list SE p VDDOUT [list {ntap VDDOUT} \
      [list pmos $OL_SAEBP_W $OL_L 1 {VDDOUT SAEB} {SAE}] {ntap VDDOUT}]] \
  [list S1 n {} [list {ptap VSS} \
      [list nmos [expr {$SA_TAIL_W / 2.0}] $SA_TAIL_L 1 {TAIL VSS} {SAE}] \
      [list nmos $OL_SAEBN_W $OL_L 1 {SAEB VSS} {SAE}] \
      [list nmos [expr {$SA_TAIL_W / 2.0}] $SA_TAIL_L 1 {VSS TAIL} {SAE}] {ptap VSS}]] \
  [list IS p VDD [list \
      [list pmos $SA_ISO_W $SA_L 1 {BL SO} {ISO}] {ntap VDD} \
      [list pmos $SA_ISO_W $SA_L 1 {SOB BLB} {ISO}]] {flip 1}] \
  [list S2 n {} [list \
      [list nmos [expr {$SA_N_W / 4.0}] $SA_N_L 6 {TAIL TAIL SO TAIL SOB TAIL TAIL} {TAIL SOB SOB SO SO TAIL}]]] \
  [list S3 n {} [list \
      [list nmos [expr {$SA_N_W / 4.0}] $SA_N_L 6 {TAIL TAIL SOB TAIL SO TAIL TAIL} {TAIL SO SO SOB SOB TAIL}]]] \
  [list S4 p VDD [list \
      [list pmos [expr {$SA_P_W / 4.0}] $SA_P_L 6 {VDD VDD SO VDD SOB VDD VDD} {VDD SOB SOB SO SO VDD}]]] \
  [list S5 p VDD [list \
      [list pmos [expr {$SA_P_W / 4.0}] $SA_P_L 6 {VDD VDD SOB VDD SO VDD VDD} {VDD SO SO SOB SOB VDD}]]] \
  [list SP p VDD [list {ntap VDD} \
      [list pmos $SA_PRE_W $SA_L 3 {VDD SO SOB VDD} {PCHB PCHB PCHB}] {ntap VDD}]] \
  [list PC p VDDPCH [list {ntap VDDPCH} \
      [list pmos $PC_W $PC_L 3 {VDDPCH BL BLB VDDPCH} {PCHB PCHB PCHB}] {ntap VDDPCH}] {flip 1}] \
  [list L1 n {} [list [list nmos $BLL_W $BLL_L 1 {VSS VSS} {BL}] {ptap VSS}]] \
  [list L2 n {} [list {ptap VSS} [list nmos $BLL_W $BLL_L 1 {VSS VSS} {BLB}]]] \
  [list W1 n {} [list {ptap VSS} \
      [list nmos $WD_STACK_W $WD_L 4 {BL NBL VSS NBLB BLB} {WDE DB D WDE}] {ptap VSS}]] \
  [list N1 n {} [list [list nmos $WD_INVN_W $WD_L 1 {DB VSS} {D}] {ptap VSS}]] \
  [list S7 p VDD [list {ntap VDD} [list pmos $WD_INVP_W $WD_L 1 {DB VDD} {D}] {ntap VDD}]] \
]
set PORT_NETS {PCHB WDE SAE ISO D RST_N DOUT VDDPCH VDDOUT VDD VSS}

# Generate the devices and measure each row: width, lowest and highest contact offsets
set GAP 0.25
# Periphery n-wells overlap the neighbour's, which is the same well at the same height
set WELL_OUT 0.2
set rowinfo {}
foreach row $ROWS {
    lassign $row name kind well items opts
    set flip [expr {[dict exists $opts flip] && [dict get $opts flip]}]
    set gap [expr {[dict exists $opts gap] ? [dict get $opts gap] : $GAP}]
    # extents above and below the contact row, and the n-well margins there
    set width 0 ; set up 0.0 ; set down 0.0 ; set wup 0.0 ; set wdown 0.0 ; set parts {}
    foreach it $items {
        if {[lindex $it 0] in {ptap ntap}} {
            set tw [expr {[lindex $it 0] eq "ptap" ? $PTAP : $NTAP}]
            lappend parts [list $it {} $tw] ; set width [expr {$width + $tw + $gap}] ; continue
        }
        lassign $it type w l nf sdn gn
        set gup [expr {!$flip}]
        set info [devdef $type $w $l $nf [expr {$gup ? "top" : "bot"}]]
        set sd [dict get $info sd]
        set dw [expr {[lindex $sd end 0] - [lindex $sd 0 0] + 0.3}]
        set width [expr {$width + $dw + $gap}]
        set esd [expr {max($w, 0.3) / 2.0}]
        set eg [expr {abs([lindex [dict get $info g] 0 1] - [lindex $sd 0 1])}]
        if {$gup} {
            set up [expr {max($up, $eg)}] ; set down [expr {max($down, $esd)}]
            set wup [expr {max($wup, $eg + 0.2)}] ; set wdown [expr {max($wdown, $esd + 0.45)}]
        } else {
            set up [expr {max($up, $esd)}] ; set down [expr {max($down, $eg)}]
            set wup [expr {max($wup, $esd + 0.45)}] ; set wdown [expr {max($wdown, $eg + 0.2)}]
        }
        lappend parts [list $it $info $dw $gup]
    }
    set width [expr {$width - $gap}]
    # the n-well runs WELL_OUT past the cell's sides and encloses the pmos by 0.31 um
    set room [expr {$kind eq "p" ? $PITCH + 2 * $WELL_OUT - 0.62 : $PITCH - 0.21}]
    if {$width > $room + 1e-6} { error "row $name is $width um wide" }
    lappend rowinfo [list $name $kind $well $parts $width $up $down $flip $gap $wup $wdown]
}

# Count the terminals of each net, so that nets inside one diffusion get no wire
set USES [dict create]
foreach r $rowinfo {
    foreach part [lindex $r 3] {
        set it [lindex $part 0]
        if {[lindex $it 0] in {ptap ntap}} { dict incr USES [lindex $it 1] ; continue }
        foreach n [concat [lindex $it 4] [lindex $it 5]] { dict incr USES $n }
    }
}
proc wired {net} { global USES PORT_NETS ; return [expr {[dict get $USES $net] > 1 || $net in $PORT_NETS || $net in {BL BLB}}] }
proc uniq {l} { set o {} ; foreach n $l { if {$n ni $o && [wired $n]} { lappend o $n } } ; return $o }

# Nets and drop x of each row's upper side and lower side: gates face up unless the
# row is flipped, and the source/drain contacts and taps face the other way.
set TRACK 0.42
set unets {} ; set dnets {} ; set uxs {} ; set dxs {}
foreach r $rowinfo {
    lassign $r name kind well parts width up down flip gap
    set x [expr {($PITCH - $width) / 2.0}]
    set u {} ; set d {} ; set ux {} ; set dx {}
    foreach part $parts {
        lassign $part it info dw gup
        set xc [expr {$x + $dw / 2.0}]
        if {[lindex $it 0] in {ptap ntap}} {
            set n [lindex $it 1]
            if {$flip} { lappend u $n ; lappend ux [list $n $xc] } else { lappend d $n ; lappend dx [list $n $xc] }
        } else {
            set sd [dict get $info sd]
            set ox [expr {([lindex $sd 0 0] + [lindex $sd end 0]) / 2.0}]
            foreach p $sd n [lindex $it 4] {
                set t [list $n [expr {$xc + [lindex $p 0] - $ox}]]
                if {$gup} { lappend d $n ; lappend dx $t } else { lappend u $n ; lappend ux $t }
            }
            foreach p [dict get $info g] n [lindex $it 5] {
                set t [list $n [expr {$xc + [lindex $p 0] - $ox}]]
                if {$gup} { lappend u $n ; lappend ux $t } else { lappend d $n ; lappend dx $t }
            }
        }
        set x [expr {$x + $dw + $gap}]
    }
    lappend unets [uniq $u] ; lappend dnets [uniq $d] ; lappend uxs $ux ; lappend dxs $dx
}

# A pair's two tracks lie side by side between VSS shields, last among the nets of
# the row below (whose drops rise) and first among the nets of the row above (whose
# drops fall), so that they have the same neighbours and no other net's drop crosses
# them.
proc mirror_of {net} { global MIRROR ; return [expr {[dict exists $MIRROR $net] ? [dict get $MIRROR $net] : $net}] }
proc split_pairs {nets} {
    set pairs {} ; set rest {}
    foreach n $nets {
        set m [mirror_of $n]
        if {$m ne $n && $m in $nets} {
            if {$m ni $pairs} { lappend pairs $n $m }
        } else {
            lappend rest $n
        }
    }
    set block {}
    if {[llength $pairs]} {
        set block {SHIELD}
        foreach {a b} $pairs { lappend block $a $b SHIELD }
    }
    return [list $rest $block]
}
# A net on both sides of a channel gets one track between the two groups. Of two such
# tracks, a drop rising to the upper one must not meet a drop falling to the lower one,
# so the order is searched, and a net that fits in no order keeps two tracks.
proc xs_of {pairs net} { set o {} ; foreach p $pairs { if {[lindex $p 0] eq $net} { lappend o [lindex $p 1] } } ; return $o }
proc clash {order below above} {
    for {set i 0} {$i < [llength $order]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $order]} {incr j} {
            set lo [lindex $order $i] ; set hi [lindex $order $j]
            if {$lo eq "SHIELD" || $hi eq "SHIELD"} continue
            foreach xr [xs_of $below $hi] {
                foreach xf [xs_of $above $lo] { if {abs($xr - $xf) < 0.45} { return 1 } }
            }
        }
    }
    return 0
}
proc permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach e $l {
        set i [lsearch -exact $l $e]
        foreach p [permutations [lreplace $l $i $i]] { lappend out [concat [list $e] $p] }
    }
    return $out
}
proc channel_order {lower upper below above} {
    # a pair's net shares a track only where its mirror can too
    set shared {}
    foreach n $lower {
        set m [mirror_of $n]
        if {$n in $upper && ($m eq $n || ($m in $lower) == ($m in $upper))} { lappend shared $n }
    }
    # largest subset first; a pair stays whole
    set best {} ; set found {}
    set count [llength $shared]
    for {set mask [expr {(1 << $count) - 1}]} {$mask >= 0} {incr mask -1} {
        set sub {}
        for {set i 0} {$i < $count} {incr i} { if {$mask & (1 << $i)} { lappend sub [lindex $shared $i] } }
        if {[llength $sub] <= [llength $best] && [llength $best]} continue
        set whole 1
        foreach n $sub { if {[mirror_of $n] ne $n && [mirror_of $n] in $shared && [mirror_of $n] ni $sub} { set whole 0 } }
        if {!$whole} continue
        lassign [split_pairs $sub] srest sblock
        if {[llength $srest] > 5} continue
        foreach p [permutations $srest] {
            set order [concat $p $sblock]
            if {![clash $order $below $above]} { set best $sub ; set found $order ; break }
        }
    }
    set shared $best
    lassign [split_pairs [lmap n $lower {expr {$n in $shared ? [continue] : $n}}]] lrest lblock
    lassign [split_pairs [lmap n $upper {expr {$n in $shared ? [continue] : $n}}]] urest ublock
    set out {}
    foreach n [concat $lrest $lblock] { lappend out [list $n g] }
    foreach n $found { lappend out [list $n b] }
    foreach n [concat $ublock $urest] { lappend out [list $n s] }
    return $out
}

# Vertical plan: channel 0 under row 0, channel k between rows k-1 and k, the last
# channel over the top row and under the array. A row whose n-well carries another
# supply than a well already placed is moved up until the wells are 1.9 um apart.
set TRACKS [dict create]   ;# net -> list of {y channel group}
set SHIELDS {}             ;# y of the VSS shield tracks
set WELLS {}               ;# {well lo hi} of each pmos row placed
set y 0.3
set rowy {}
set nrows [llength $rowinfo]
for {set k 0} {$k <= $nrows} {incr k} {
    set lower [expr {$k > 0 ? [lindex $unets [expr {$k - 1}]] : {}}]
    set below [expr {$k > 0 ? [lindex $uxs [expr {$k - 1}]] : {}}]
    set upper [expr {$k < $nrows ? [lindex $dnets $k] : {}}]
    set above [expr {$k < $nrows ? [lindex $dxs $k] : {}}]
    set prev ""
    foreach t [channel_order $lower $upper $below $above] {
        lassign $t n grp
        # drops from below and from above may meet at one x between the groups
        if {$prev ne "" && $prev ne "s" && $grp ne $prev} { set y [expr {$y + 0.15}] }
        set prev $grp
        if {$n eq "SHIELD"} { lappend SHIELDS $y } else { dict lappend TRACKS $n [list $y $k $grp] }
        set y [expr {$y + $TRACK}]
    }
    if {$prev in {g b}} { set y [expr {$y + 0.15}] }
    if {$k < $nrows} {
        lassign [lindex $rowinfo $k] name kind well parts width above_ext below_ext flip gap wup wdown
        # last track + pad, then the via row of the strips
        set yr [expr {$y - $TRACK + 0.1 + 0.25 + 0.15 + 0.3 + $below_ext}]
        if {$kind eq "p"} {
            set lo_ext $wdown ; set hi_ext $wup
            foreach w $WELLS {
                lassign $w wnet wlo whi
                if {$wnet ne $well && $yr - $lo_ext < $whi + 1.9} { set yr [expr {$whi + 1.9 + $lo_ext}] }
            }
            lappend WELLS [list $well [expr {$yr - $lo_ext}] [expr {$yr + $hi_ext}]]
        }
        lappend rowy $yr
        set y [expr {$yr + $above_ext + 0.3 + 0.15 + 0.25 + 0.1}]
    }
}
set Y_PERI_TOP [expr {$y - $TRACK + 0.1}]

# Draw the rows, collect the drops of every net in every channel
set DROPS [dict create]   ;# "net/channel/group" -> list of x
set wellgroups {}         ;# {well lo hi} of each run of pmos rows on one well
set lastwell ""
for {set k 0} {$k < $nrows} {incr k} {
    lassign [lindex $rowinfo $k] name kind well parts width up_ext down_ext flip gap wup wdown
    set yr [lindex $rowy $k]
    set x [expr {($PITCH - $width) / 2.0}]
    set yvu [expr {$yr + $up_ext + 0.3}] ; set yvd [expr {$yr - $down_ext - 0.3}]
    foreach part $parts {
        lassign $part it info dw gup
        if {[lindex $it 0] in {ptap ntap}} {
            set xc [expr {$x + $dw / 2.0}]
            [lindex $it 0] $xc $yr
            set terms [list [list [lindex $it 1] $xc $yr s]]
        } else {
            lassign [place $info [expr {$x + $dw / 2.0}] $yr] sd g
            set terms {}
            foreach p $sd n [lindex $it 4] { lappend terms [list $n {*}$p s] }
            foreach p $g n [lindex $it 5] { lappend terms [list $n {*}$p g] }
        }
        foreach t $terms {
            lassign $t n tx ty grp
            if {[lindex $it 0] in {ptap ntap}} { set up $flip } else { set up [expr {($grp eq "g") == $gup}] }
            if {![wired $n]} {
                if {$grp eq "s"} {
                    if {$up} { set a [expr {$ty - 0.08}] ; set b [expr {$ty + 0.35}] } else { set a [expr {$ty - 0.35}] ; set b [expr {$ty + 0.08}] }
                    rect metal1 [expr {$tx - 0.13}] $a [expr {$tx + 0.13}] $b
                }
                continue
            }
            set half [expr {$grp eq "s" ? 0.13 : 0.105}]
            set yv [expr {$up ? $yvu : $yvd}]
            if {$up} {
                rect metal1 [expr {$tx - $half}] $ty [expr {$tx + $half}] [expr {$yv + 0.145}]
                dict lappend DROPS "$n/[expr {$k + 1}]/g" [list $tx $yv]
            } else {
                rect metal1 [expr {$tx - $half}] [expr {$yv - 0.145}] [expr {$tx + $half}] $ty
                dict lappend DROPS "$n/$k/s" [list $tx $yv]
            }
            via 1 $tx $yv 0
        }
        set x [expr {$x + $dw + $gap}]
    }
    if {$kind eq "p"} {
        set lo [expr {$yr - $wdown}] ; set hi [expr {$yr + $wup}]
        if {$lastwell eq $well} {
            lset wellgroups end 2 $hi
        } else {
            lappend wellgroups [list $well $lo $hi]
        }
        set lastwell $well
    } else {
        set lastwell ""
    }
}
foreach w $wellgroups { rect nwell [expr {-$WELL_OUT}] [lindex $w 1] [expr {$PITCH + $WELL_OUT}] [lindex $w 2] }

# Drops and tracks
set NETY [dict create]    ;# net -> list of track y, for the trunks
dict for {net tl} $TRACKS {
    foreach t $tl {
        lassign $t ty k grp
        set drops {}
        foreach g [expr {$grp eq "b" ? {g s} : $grp}] {
            if {[dict exists $DROPS "$net/$k/$g"]} { set drops [concat $drops [dict get $DROPS "$net/$k/$g"]] }
        }
        if {![llength $drops]} continue
        set xs {}
        # drops from both sides of a shared track may land close together: such a
        # cluster gets one via and a metal2 bar, because two vias would be too close
        set last -100 ; set first -100
        foreach d [lsort -real -index 0 $drops] {
            lassign $d dx dy
            rect metal2 [expr {$dx - 0.105}] [expr {min($dy, $ty) - 0.15}] [expr {$dx + 0.105}] [expr {max($dy, $ty) + 0.15}]
            if {$dx - $last < 0.45} {
                rect metal2 [expr {$last - 0.105}] [expr {$ty - 0.15}] [expr {$dx + 0.105}] [expr {$ty + 0.15}]
            } else {
                via 2 $dx $ty 0 1
            }
            set last $dx
            lappend xs $dx
        }
        dict lappend NETY $net [list $ty [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, 100)}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]]
    }
}

# Array, bitcells 0 (bottom) to 15
set Y_ARR [expr {$Y_PERI_TOP + 1.3}]
for {set i 0} {$i < 16} {incr i} { bitcell [expr {$Y_ARR + $i * $BC_H}] $i }
set Y_TOP [expr {$Y_ARR + 16 * $BC_H}]
rect metal2 [expr {$X_BL - 0.15}] [expr {$Y_ARR - 0.6}] [expr {$X_BL + 0.15}] $Y_TOP
rect metal2 [expr {$X_BLB - 0.15}] [expr {$Y_ARR - 0.6}] [expr {$X_BLB + 0.15}] $Y_TOP
rect metal3 [expr {$X_VSS - 0.15}] [expr {$Y_ARR - 0.6}] [expr {$X_VSS + 0.15}] $Y_TOP
foreach x $X_VDDAR { rect metal3 [expr {$x - 0.15}] $Y_ARR [expr {$x + 0.15}] $Y_TOP }
set YT [expr {$Y_ARR - 0.45}]
# bitlines: metal2 to metal3 under the array, a metal3 jog to the trunk slot, metal4 down
foreach x [list $X_BL $X_BLB] n {BL BLB} {
    set tx [dict get $TRUNK_FIXED $n]
    via 2 $x $YT 0 1
    rect metal3 [expr {min($x, $tx) - 0.3}] [expr {$YT - 0.105}] [expr {max($x, $tx) + 0.3}] [expr {$YT + 0.105}]
    via 3 $tx $YT 1 0
}
via 3 $X_VSS $YT 0
foreach n {BL BLB VSS} { dict lappend NETY $n [list $YT [expr {[dict get $TRUNK_FIXED $n] - 0.15}] [expr {[dict get $TRUNK_FIXED $n] + 0.15}]] }
label_at BL metal2 $X_BL [expr {$Y_TOP - 0.3}]
label_at BLB metal2 $X_BLB [expr {$Y_TOP - 0.3}]
label_at VSS metal3 $X_VSS [expr {$Y_TOP - 0.3}]
label_at VDDAR metal3 [lindex $X_VDDAR end] [expr {$Y_TOP - 0.3}]

foreach ys $SHIELDS { dict lappend NETY VSS [list $ys 0 $PITCH] }

# Trunks. A pair takes mirrored slots, and a net of its own whose trunk reaches the
# span of SO and SOB takes a slot on each side, so that the metal4 beside BL, BLB,
# SO and SOB is the same on both sides. Lower down a single slot will do.
set RANGE [dict create]
dict for {net tl} $NETY {
    set ys [lmap t $tl {lindex $t 0}]
    dict set RANGE $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
dict for {a b} $MIRROR {
    if {[dict exists $RANGE $a] && [dict exists $RANGE $b]} {
        lassign [dict get $RANGE $a] l1 h1 ; lassign [dict get $RANGE $b] l2 h2
        dict set RANGE $a [list [expr {min($l1, $l2)}] [expr {max($h1, $h2)}]]
    }
}
set Y_SYM [expr {[lindex [dict get $RANGE SO] 0] - 0.5}]
set busy {}   ;# {x ylo yhi}
proc slot_free {x lo hi} {
    global busy
    foreach b $busy {
        lassign $b bx bl bh
        if {abs($bx - $x) < 0.4 && $lo < $bh + 0.5 && $hi > $bl - 0.5} { return 0 }
    }
    return 1
}
# Of the free slots, the one with the least length of trunk beside it is taken, to
# keep trunks apart. A supply beside counts less, a pair's net more and a bitline most,
# because its load sets the read split. A single trunk never runs beside one net of a
# pair, which would then differ from its mirror.
proc beside {x lo hi {pairs_only 0}} {
    global busy SUPPLY_NETS MIRROR
    set run 0.0
    foreach b $busy {
        lassign $b bx bl bh bnet
        if {abs($bx - $x) > 0.5} continue
        set len [expr {max(0.0, min($hi, $bh) - max($lo, $bl))}]
        if {$bnet in $SUPPLY_NETS} {
            set weight [expr {$pairs_only ? 0 : 0.3}]
        } elseif {$bnet in {BL BLB}} {
            set weight 4.0
        } elseif {[dict exists $MIRROR $bnet]} {
            set weight 2.0
        } else {
            set weight [expr {$pairs_only ? 0 : 1.0}]
        }
        set run [expr {$run + $weight * $len}]
    }
    return $run
}
proc best_slot {slots lo hi} {
    set best "" ; set least 1e9
    foreach s $slots {
        if {![slot_free $s $lo $hi] || [beside $s $lo $hi 1] > 0} continue
        set run [beside $s $lo $hi]
        if {$run < $least - 1e-9} { set best $s ; set least $run }
    }
    return $best
}
proc mirrored_slot {net lo hi} {
    global LEFT_SLOTS PITCH busy
    set best "" ; set least 1e9
    foreach s $LEFT_SLOTS {
        set m [expr {$PITCH - $s}]
        if {![slot_free $s $lo $hi] || ![slot_free $m $lo $hi]} continue
        set run [expr {[beside $s $lo $hi] + [beside $m $lo $hi]}]
        if {$run < $least - 1e-9} { set best $s ; set least $run }
    }
    if {$best ne ""} { return $best }
    foreach b $busy { puts "BUSY $b" }
    error "no mirrored trunk slots for $net ($lo to $hi)"
}

set trunked {}
dict for {net tl} $NETY {
    set m [mirror_of $net]
    if {[llength $tl] > 1 || ($m ne $net && [dict exists $NETY $m] && [llength [dict get $NETY $m]] > 1)} { lappend trunked $net }
}
set order {}
foreach net [concat [dict keys $TRUNK_FIXED] {SO SOB SON SOBN D DB Q QN SAEB SAE TAIL DOUT}] {
    if {$net in $trunked && $net ni $order} { lappend order $net }
}
set rest [lmap net $trunked {expr {$net in $order ? [continue] : [list $net [lindex [dict get $RANGE $net] 0]]}}]
foreach item [lsort -real -index 1 $rest] { lappend order [lindex $item 0] }

set TRUNKX [dict create]
foreach net $order {
    lassign [dict get $RANGE $net] lo hi
    set m [expr {[dict exists $SLOT_MIRROR $net] ? [dict get $SLOT_MIRROR $net] : [mirror_of $net]}]
    if {[dict exists $TRUNK_FIXED $net]} {
        set xs [list [dict get $TRUNK_FIXED $net]]
    } elseif {$m ne $net && [dict exists $TRUNKX $m]} {
        set xs [list [expr {$PITCH - [lindex [dict get $TRUNKX $m] 0]}]]
    } elseif {$m ne $net} {
        set xs [list [mirrored_slot $net $lo $hi]]
    } elseif {$net in $EDGE_NETS && [slot_free $SPARE_SLOT $lo $hi]} {
        set xs [list $SPARE_SLOT]
    } elseif {$hi > $Y_SYM} {
        set s [mirrored_slot $net $lo $hi]
        set xs [list $s [expr {$PITCH - $s}]]
    } else {
        set xs [best_slot [concat $SPARE_SLOT $LEFT_SLOTS [lmap s $LEFT_SLOTS {expr {$PITCH - $s}}]] $lo $hi]
        if {![llength $xs]} {
            set s [mirrored_slot $net $lo $hi]
            set xs [list $s [expr {$PITCH - $s}]]
        }
        if {![llength $xs]} { foreach b $busy { puts "BUSY $b" } ; error "no trunk slot for $net ($lo to $hi)" }
    }
    dict set TRUNKX $net $xs
    foreach tx $xs {
        lappend busy [list $tx $lo $hi $net]
        puts "TRUNK $net x $tx y [q $lo] to [q $hi]"
        rect metal4 [expr {$tx - 0.105}] [expr {$lo - 0.15}] [expr {$tx + 0.105}] [expr {$hi + 0.15}]
    }
    set new {}
    foreach t [dict get $NETY $net] {
        lassign $t ty x1 x2
        foreach tx $xs {
            if {$ty != $YT} { via 3 $tx $ty 1 0 }
            set x1 [expr {min($x1, $tx - 0.15)}] ; set x2 [expr {max($x2, $tx + 0.15)}]
        }
        lappend new [list $ty $x1 $x2]
    }
    dict set NETY $net $new
}

# x of every trunk of a pair net that passes the height y
proc pair_trunks {y} {
    global busy MIRROR
    set out {}
    foreach b $busy {
        lassign $b bx bl bh bnet
        if {[dict exists $MIRROR $bnet] && $y >= $bl - 0.2 && $y <= $bh + 0.2} { lappend out $bnet $bx }
    }
    return $out
}

# Tracks on metal3. Supplies run the full pitch, and a shared signal does on its
# lowest track, where the columns join; those stop 0.18 um short of an edge, because
# the neighbour's slot 0.18 pad lies 0.03 um past it. A pair's tracks are mirror
# images already, since their drops are. From the sense amplifier's inputs up, a
# track that crosses one trunk of a pair is stretched over its mirror too, so that
# SO and SOB, BL and BLB cross the same nets. Tracks are not widened further:
# full-pitch signal tracks put 3.8 fF between BL and BLB and 4 fF more on each
# sense node.
dict for {net tl} $NETY {
    set first 1
    foreach t $tl {
        lassign $t ty x1 x2
        if {$ty == $YT} continue
        if {$net in $SUPPLY_NETS || ($net in $GLOBAL_NETS && $first)} { set x1 0 ; set x2 $PITCH }
        set first 0
        if {$x1 == 0} {
            set a [expr {min($x1, max($PITCH - $x2, 0.18))}] ; set b [expr {max($x2, min($PITCH - $x1, $PITCH - 0.18))}]
            if {$b - $a < 0.8} { set a [expr {$XC - 0.4}] ; set b [expr {$XC + 0.4}] }
        } elseif {[mirror_of $net] eq $net && $ty >= $Y_SYM} {
            set a $x1 ; set b $x2
            foreach {pn px} [pair_trunks $ty] {
                if {$px >= $a - 0.2 && $px <= $b + 0.2} {
                    set mx [expr {$PITCH - $px}]
                    set a [expr {min($a, $mx - 0.15)}] ; set b [expr {max($b, $mx + 0.15)}]
                }
            }
            if {$b - $a < 0.8} { set m [expr {($a + $b) / 2.0}] ; set a [expr {$m - 0.4}] ; set b [expr {$m + 0.4}] }
        } else {
            set a $x1 ; set b $x2
            if {$b - $a < 0.8} { set m [expr {($a + $b) / 2.0}] ; set a [expr {$m - 0.4}] ; set b [expr {$m + 0.4}] }
        }
        rect metal3 $a [expr {$ty - 0.105}] $b [expr {$ty + 0.105}]
    }
    if {$net in $PORT_NETS && $net ne "VSS"} {
        set t [lindex $tl 0]
        label_at $net metal3 [expr {([lindex $t 1] + [lindex $t 2]) / 2.0}] [lindex $t 0]
    }
}

puts "COLUMN pitch $PITCH height [q $Y_TOP] array from [q $Y_ARR]"
select top cell
gds write gomra_column.gds
save gomra_column.mag
puts "COLUMN DRAWN"
quit -noprompt
