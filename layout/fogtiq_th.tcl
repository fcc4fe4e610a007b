# ----------------------------------------------------------------
# fogtiq_th.tcl
# Magic layout of the track-and-hold
# ----------------------------------------------------------------

set netlist build/spice/fogtiq_th.spice
set gds     build/layout/fogtiq_th.gds

source layout/paint.tcl

# ---------------------------------------------------------------- size tables
set nmos [read_sizes $netlist {^X(M[13])\s+(?:\S+\s+){4}sg13_hv_nmos\s+(w=\S+\s+l=\S+\s+ng=\S+)}]
set pmos [read_sizes $netlist {^X(M[24])\s+(?:\S+\s+){4}sg13_hv_pmos\s+(w=\S+\s+l=\S+\s+ng=\S+)}]
set caps [read_sizes $netlist {^X(C1)\s+(?:\S+\s+){2}cap_cmim\s+(w=\S+\s+l=\S+)}]
if {[dict size $nmos] != 2 || [dict size $pmos] != 2 || [dict size $caps] != 1} {
    error "expected XM1 and XM3 as sg13_hv_nmos, XM2 and XM4 as sg13_hv_pmos and XC1 as cap_cmim in $netlist"
}
set devices [dict merge $nmos $pmos]

# ---------------------------------------------------------------- painting
proc via2 {x y} { pads $x $y {m2 0.2 m3 0.15 via2 0.1} }

# Metal1 to Metal5, for the capacitor's bottom plate
proc drop {x y} { pads $x $y {m1 0.2 m2 0.2 m3 0.2 m4 0.2 via1 0.1 via2 0.1 via3 0.1 via4 0.1} }

# Metal3 to TopMetal1, for the top plate
proc tower {x y} { pads $x $y {m3 0.2 m4 0.2 m5 0.5 m6 0.82 via3 0.1 via4 0.1 via5 0.31} }

# One MOS of nf fingers with its channel from y1 to y2 and its gates joined by
# a Metal1 bar above (head 1) or below (head -1). Returns the contact columns
# and the bar's inner edge.
proc mos {diff contact xc y1 y2 l nf head} {
    set pitch [expr {$l + 0.38}]
    set left [snap [expr {$xc - $nf * $pitch / 2.0}]]
    set right [expr {$left + $nf * $pitch}]
    set columns [diffusion $diff $contact $left $y1 $y2 $pitch $nf]

    set edge [expr {$head > 0 ? $y2 : $y1}]
    set near [expr {$edge + $head * 0.2}]
    set far [expr {$edge + $head * 0.36}]
    set half [expr {$l / 2.0}]
    for {set f 0} {$f < $nf} {incr f} {
        set gx [expr {$left + ($f + 0.5) * $pitch}]
        rect poly {$gx - $half} {$y1 - 0.18} {$gx + $half} {$y2 + 0.18}
        rect poly {$gx - $half} $edge {$gx + $half} {$far + $head * 0.07}
        rect pc {$gx - $half + 0.07} $near {$gx + $half - 0.07} $far
    }
    rect m1 {$left + $pitch / 2.0 - $half + 0.02} $near {$right - $pitch / 2.0 + $half - 0.02} $far
    return [list $columns $near]
}

# ---------------------------------------------------------------- floorplan
proc size {name key} { return [dict get $::devices $name $key] }
proc finger {name} { return [snap [expr {[size $name w] / [size $name ng]}]] }
proc span {name} { return [expr {[size $name ng] * ([size $name l] + 0.38)}] }

set cap_w [dict get $caps C1 w]
set cap_l [dict get $caps C1 l]

# heights from the bottom edge up
set y_vss   0.0
set y_ntop  [expr {$y_vss + 1.15 + max([finger M1], [finger M3])}]
set y_trk   [expr {$y_ntop + 1.0}]
set y_trk_b [expr {$y_trk + 0.8}]
set y_hold  [expr {($y_trk + $y_trk_b) / 2.0}]
set y_pbot  [expr {$y_ntop + 3.4}]
set y_vin   [expr {$y_pbot + max([finger M2], [finger M4]) + 0.35}]
set y_mim   [expr {$y_vss + 1.6}]

# Each switch ends on a hold column 0.6 um left of the hold axis, and its
# dummy starts 0.6 um right of it, so each pair mirrors about the axis.
set x_ain    1.2
set x_axis   [snap [expr {$x_ain + 1.0 + max([span M1], [span M2]) + 0.6}]]
set x_join   [snap [expr {$x_axis + 0.6 + max([span M3], [span M4]) + 1.0}]]
set x_well   [expr {$x_axis + 0.6 + [span M4] + 1.15}]
set x_mim    1.2
set x_tower  [expr {$x_mim + $cap_w + 1.7}]
set width    [expr {$x_tower + 1.4}]
set height   [expr {$y_mim + $cap_l + 0.6 - $y_vss}]

# ---------------------------------------------------------------- cell
drc off
load fogtiq_th

# rails, ties and well
rect m1 0 $y_vss $width {$y_vss + 0.8}
rect hvpsd 0.3 {$y_vss + 0.3} {$width - 0.3} {$y_vss + 0.6}
rect hvpsc 0.37 {$y_vss + 0.37} {$width - 0.37} {$y_vss + 0.53}
rect m1 0 $y_vin $x_well {$y_vin + 0.8}
rect hvnsd 1.0 {$y_vin + 0.25} {$x_well - 0.7} {$y_vin + 0.55}
rect hvnsc 1.07 {$y_vin + 0.32} {$x_well - 0.77} {$y_vin + 0.48}
rect nwell 0.3 {$y_pbot - 1.0} $x_well {$y_vin + 1.2}

# switches and dummies
# NMOS gates face up and PMOS gates down, onto the trk lines between the rows.
set x_clock_trk {}
set x_clock_trk_b {}
set rows {
    M1 hvndiff hvndc -1 trk
    M3 hvndiff hvndc  1 trk_b
    M2 hvpdiff hvpdc -1 trk_b
    M4 hvpdiff hvpdc  1 trk
}
foreach {name diff contact side clock} $rows {
    set l [size $name l]
    set xc [expr {$x_axis + $side * (0.6 + [span $name] / 2.0)}]
    set y_line [expr {$clock eq "trk" ? $y_trk : $y_trk_b}]
    if {$diff eq "hvndiff"} {
        lassign [mos $diff $contact $xc [expr {$y_ntop - [finger $name]}] $y_ntop $l [size $name ng] 1] columns near
        set y_hold_strap [expr {$y_ntop - [finger M1] + 0.7}]
        set y_ain_strap  [expr {$y_ntop - 0.7}]
    } else {
        lassign [mos $diff $contact $xc $y_pbot [expr {$y_pbot + [finger $name]}] $l [size $name ng] -1] columns near
        set y_hold_strap [expr {$y_pbot + [finger M2] - 0.7}]
        set y_ain_strap  [expr {$y_pbot + 0.7}]
    }
    rect m1 {$xc - 0.15} $near {$xc + 0.15} $y_line
    via1 $xc $y_line
    lappend x_clock_$clock $xc

    # The switches alternate hold and ain columns from a hold column at each
    # end, and every column of a dummy is hold.
    set holds [expr {$side < 0 ? [pick $columns 0] : $columns}]
    foreach x $holds { via1 $x $y_hold_strap }
    if {$side < 0} {
        set ains [pick $columns 1]
        foreach x $ains { via1 $x $y_ain_strap }
        wire m2 $x_ain $y_ain_strap [lindex $ains end] $y_ain_strap
        wire m2 [lindex $holds 0] $y_hold_strap $x_join $y_hold_strap
        via2 $x_ain $y_ain_strap
        via2 $x_join $y_hold_strap
        lappend y_ain $y_ain_strap
        lappend y_holds $y_hold_strap
    }
}

# trk and trk_b from the left edge to the far gate stub of each
foreach clock {trk trk_b} y [list $y_trk $y_trk_b] {
    wire m2 0.15 $y [tcl::mathfunc::max {*}[set x_clock_$clock]] $y
}

# ain joins both switches at the left, hold both rows at the right
wire m3 $x_ain [lindex $y_ain 0] $x_ain [lindex $y_ain 1]
wire m3 0.15 [lindex $y_ain 0] $x_ain [lindex $y_ain 0]
wire m3 $x_join [lindex $y_holds 0] $x_join [lindex $y_holds 1]

# hold capacitor over the devices
# The bottom plate reaches down over the vss rail, where its vias stand
# 1.1 um clear of the MiM, beyond the 0.81 um of MIM.i.
rect m5 {$x_mim - 0.6} $y_vss {$x_mim + $cap_w + 0.6} {$y_mim + $cap_l + 0.6}
rect mimcap $x_mim $y_mim {$x_mim + $cap_w} {$y_mim + $cap_l}
rect m6 {$x_mim + 0.2} {$y_mim + 0.2} {$x_mim + $cap_w - 0.2} {$y_mim + $cap_l - 0.2}
rect mimcc {$x_mim + 0.2} {$y_mim + 0.2} {$x_mim + $cap_w - 0.2} {$y_mim + $cap_l - 0.2}
for {set x [expr {$x_mim + 1.0}]} {$x < $x_mim + $cap_w} {set x [expr {$x + 5.0}]} {
    drop $x [expr {$y_vss + 0.4}]
}

# hold under the bottom plate to the right edge, up to the top plate
wire m3 $x_join $y_hold [expr {$width - 0.15}] $y_hold
tower $x_tower $y_hold
rect m6 {$x_mim + $cap_w - 1.0} {$y_hold - 0.82} {$x_tower + 0.82} {$y_hold + 0.82}

# ---------------------------------------------------------------- ports
foreach {net layer x y} [list ain m3 0.15 [lindex $y_ain 0] \
                             trk m2 0.15 $y_trk trk_b m2 0.15 $y_trk_b \
                             vin m1 0.15 [expr {$y_vin + 0.4}] vss m1 0.15 [expr {$y_vss + 0.4}] \
                             hold m3 [expr {$width - 0.15}] $y_hold] {
    pin $net $layer $x $y
}

write_gds fogtiq_th $gds
puts "fogtiq_th: [snap $width] x [snap $height] um, hold pin at y = [snap $y_hold] um"
quit -noprompt
