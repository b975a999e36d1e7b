# Bounding boxes of the kit's generated devices, drawn as in the column layout (gate
# contacts on one side, no vias), behind the footprint model of doc/area.py:
#   mkdir -p build/footprints && cd build/footprints && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../doc/footprints.tcl </dev/null
cellname rename (UNNAMED) footprints

# type, width of one finger, length, fingers
set DEVICES {
    {nmos 0.15 0.13 1} {nmos 0.3 0.13 1} {nmos 0.35 0.13 1} {nmos 0.45 0.13 1} {nmos 1.0 0.13 1}
    {nmos 3.0 0.13 1} {nmos 2.0 0.13 2} {nmos 1.0 0.13 4} {nmos 0.15 0.5 1} {nmos 0.15 0.5 16}
    {nmos 1.0 1.0 1} {nmos 2.0 1.0 1} {nmos 1.0 2.0 1}
    {pmos 0.15 0.13 1} {pmos 0.3 0.13 1} {pmos 0.6 0.13 1} {pmos 1.6 0.13 2} {pmos 2.0 0.13 3}
    {pmos 1.0 0.5 1} {pmos 0.15 0.5 16}
}

set index 0
foreach device $DEVICES {
    lassign $device type w l nf
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type device_$index w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell device_$index
    lassign [box values] x0 y0 x1 y1
    puts [format "FOOTPRINT %s w %s l %s nf %s: %.3f x %.3f um" $type $w $l $nf [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    incr index
}

box 0 0 0 0
magic::gencell sg13g2::cap_cmim device_cap w 3.2 l 3.2
select cell device_cap
lassign [box values] x0 y0 x1 y1
puts [format "FOOTPRINT cap_cmim w 3.2 l 3.2: %.3f x %.3f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
quit -noprompt
