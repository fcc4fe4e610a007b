# ----------------------------------------------------------------
# fogtiq_tiq.tcl
# Magic layout of the TIQ array
# ----------------------------------------------------------------

set array_netlist  spice/fogtiq_tiq.spice
set switch_netlist build/xschem/fogtiq_tiq_eq.spice
set gds            build/layout/fogtiq_tiq.gds

source layout/paint.tcl

# ---------------------------------------------------------------- size tables
set inverters [read_sizes $array_netlist {^(x\w+)\s+\S+\s+\S+\s+vreg\s+vss\s+fogtiq_tiq_inv\s+([^$]*)}]
set switches [read_sizes $switch_netlist {^X(M[123])\s+(?:\S+\s+){4}sg13_hv_nmos\s+(w=\S+\s+l=\S+\s+ng=\S+)}]
if {[dict size $inverters] != 34 || [dict size $switches] != 3} {
    error "expected 34 inverters and 3 switch devices, found [dict size $inverters] and [dict size $switches]"
}
# The switch's q and g columns are its two ends, so it must stay one finger.
if {[dict get $switches M1 ng] != 1} {
    error "the equalizing switch is drawn with one finger only"
}

# ---------------------------------------------------------------- painting
# One MOS of nf fingers with its channel from y1 to y2 and its gates joined by
# a Metal1 bar above (head 1) or below (head -1). A reach limits each gate's
# contact to that many um either side of its middle. Returns the contact
# columns and the bar's inner edge.
proc mos {diff contact xc y1 y2 l nf head {reach 0}} {
    set middle [snap [expr {($y1 + $y2) / 2.0}]]
    # Fingers under 0.3 um get dog-bone pads, which sit 0.03 um further from the gate.
    set dogbone [expr {$y2 - $y1 < 0.3}]
    set pitch [expr {$l + ($dogbone ? 0.44 : 0.38)}]
    set left [snap [expr {$xc - $nf * $pitch / 2.0}]]
    set right [expr {$left + $nf * $pitch}]
    set end [expr {$dogbone ? 0 : 0.15}]
    rect $diff {$left - $end} $y1 {$right + $end} $y2

    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$left + $k * $pitch}]
        lappend columns $x
        if {$dogbone} {
            pads $x $middle [list $diff 0.15]
            rect m1 {$x - 0.08} {$middle - 0.13} {$x + 0.08} {$middle + 0.13}
            pads $x $middle [list $contact 0.08]
        } else {
            rect m1 {$x - 0.08} {$y1 + 0.02} {$x + 0.08} {$y2 - 0.02}
            rect $contact {$x - 0.08} {$y1 + 0.07} {$x + 0.08} {$y2 - 0.07}
        }
    }

    set edge [expr {$head > 0 ? $y2 : $y1}]
    set outer [expr {$head > 0 ? max($y2, $middle + 0.15) : min($y1, $middle - 0.15)}]
    set near [expr {$outer + $head * 0.2}]
    set far [expr {$outer + $head * 0.36}]
    set half [expr {$l / 2.0}]
    if {$reach <= 0} {
        set reach $half
    }
    for {set f 0} {$f < $nf} {incr f} {
        set gx [expr {$left + ($f + 0.5) * $pitch}]
        rect poly {$gx - $half} {$y1 - 0.18} {$gx + $half} {$y2 + 0.18}
        rect poly {$gx - $reach} $edge {$gx + $reach} {$far + $head * 0.07}
        rect m1 {$gx - $reach + 0.02} $near {$gx + $reach - 0.02} $far
        rect pc {$gx - $reach + 0.07} $near {$gx + $reach - 0.07} $far
    }
    rect m1 {$left + $pitch / 2.0 - $reach + 0.02} $near {$right - $pitch / 2.0 + $reach - 0.02} $far
    return [list $columns $near]
}

# An upright dummy of width w from y1, its gate head on side (-1 left, 1 right).
# Both its ends are q or g, so they are reached from beside the gate, never
# across it. Returns the heights of the two ends' vias.
proc dummy {xc y1 l w side} {
    set y2 [expr {$y1 + $l + 0.68}]
    set middle [snap [expr {($y1 + $y2) / 2.0}]]
    set half [expr {$w / 2.0}]
    rect hvndiff {$xc - $half} $y1 {$xc + $half} $y2
    rect poly {$xc - $half - 0.18} {$y1 + 0.34} {$xc + $half + 0.18} {$y2 - 0.34}

    # Each end's via sits 0.5 um out, beyond the diffusion, so that no Metal2 lies beside the gate.
    set ends {}
    foreach y [list [expr {$y1 + 0.15}] [expr {$y2 - 0.15}]] out {-0.5 0.5} {
        pads $xc $y {hvndc 0.08}
        rect m1 {$xc - 0.08} {$y - $out * 0.26} {$xc + 0.08} {$y + $out}
        via1 $xc [expr {$y + $out}]
        lappend ends [expr {$y + $out}]
    }

    set xp [expr {$xc + $side * ($half + 0.28)}]
    set xv [expr {$xp + $side * 0.45}]
    rect poly {$xc + $side * $half} {$middle - 0.15} {$xp + $side * 0.15} {$middle + 0.15}
    pads $xp $middle {pc 0.08}
    wire m1 $xp $middle $xv $middle 0.13
    stack $xv $middle
    return $ends
}

# ---------------------------------------------------------------- floorplan
# slots in threshold order
set slots [list a {*}[lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format %02d $k}] b]

proc quantizer {slot} { return [expr {$slot in {a b} ? "xdq$slot" : "xq$slot"}] }
proc gain {slot} { return [expr {$slot in {a b} ? "xdg$slot" : "xg$slot"}] }
proc finger {sizes width count} { return [snap [expr {[dict get $sizes $width] / [dict get $sizes $count]}]] }
proc span {l nf w} { return [expr {$nf * ($l + ($w < 0.3 ? 0.44 : 0.38)) + 0.3}] }

lassign {0 0 0.3 0.3} width_q width_g height_n height_p
foreach slot $slots {
    foreach name [list [quantizer $slot] [gain $slot]] var {width_q width_g} {
        set s [dict get $inverters $name]
        set wn [finger $s wn ngn]
        set wp [finger $s wp ngp]
        set $var [expr {max([set $var], [span [dict get $s lenn] [dict get $s ngn] $wn],
                            [span [dict get $s lenp] [dict get $s ngp] $wp])}]
        set height_n [expr {max($height_n, $wn)}]
        set height_p [expr {max($height_p, $wp)}]
    }
}

set switch_l [dict get $switches M1 l]
set switch_w [dict get $switches M1 w]
set dummy_l [list [dict get $switches M2 l] [dict get $switches M3 l]]
set dummy_w [list [dict get $switches M2 w] [dict get $switches M3 w]]
set dummy_length [expr {[tcl::mathfunc::max {*}$dummy_l] + 0.68}]

# The q and g lines run 0.6 um outside the switch's contacts, and the dummies
# stand 1.5 um clear of them, which keeps each gate's fringe onto q and g small.
set dummy_offset 2.0
set line_offset  0.6
set width_hv [expr {$switch_l + 0.38 + 2 * ($line_offset + $dummy_offset + 1.08)}]

set pitch [snap [expr {max($width_q + 0.5 + $width_g, $width_hv) + 0.6}]]
set margin 0.6
set length [expr {[llength $slots] * $pitch + 2 * $margin}]

# heights from the bottom edge up
set y_dummy  0.8
set y_eq_b   [snap [expr {$y_dummy + $dummy_length / 2.0}]]
set y_switch [expr {$y_eq_b + 1.0}]
set y_eq     [expr {$y_switch + $switch_w + 0.9}]
set y_vss    [expr {max($y_eq + 0.5, $y_dummy + $dummy_length + 0.8)}]
set y_jog    [expr {$y_vss + 0.4}]
set y_n      [expr {$y_vss + 1.15}]
set y_hold   [expr {$y_n + $height_n + 0.76}]
set y_tap    [expr {$y_hold + 0.6}]
set y_p      [expr {$y_tap + 0.71 + $height_p}]
set y_vreg   [expr {$y_p + 0.35}]
set y_top    [expr {$y_vreg + 1.1}]

# ---------------------------------------------------------------- row
drc off
load fogtiq_tiq

# rails, ties, well and buses along the row
foreach {y tie contact} [list $y_vss psd psc $y_vreg nsd nsc] {
    rect m1 0 $y $length {$y + 0.8}
    rect $tie 0.3 {$y + 0.25} {$length - 0.3} {$y + 0.55}
    rect $contact 0.37 {$y + 0.32} {$length - 0.37} {$y + 0.48}
}
rect nwell 0 {$y_p - $height_p - 0.4} $length $y_top
foreach y [list $y_eq_b $y_eq] {
    wire m3 0.1 $y [expr {$length - 0.1}] $y 0.1
}
wire m3 0.15 $y_hold [expr {$length - 0.15}] $y_hold

set index 0
foreach slot $slots {
    set x0 [expr {$margin + $index * $pitch}]
    set xs [snap [expr {$x0 + $pitch / 2.0}]]
    set xg [snap [expr {$xs + ($width_q + 0.5) / 2.0}]]
    set xq [snap [expr {$xg - $width_g / 2.0 - 0.5 - $width_q / 2.0}]]

    # devices from the slot's own sizes
    set q_sizes [dict get $inverters [quantizer $slot]]
    set g_sizes [dict get $inverters [gain $slot]]

    # switch and its dummies
    # The switch's gate contact stays short and its eq bus 0.9 um above it, away from the q and g columns.
    lassign [mos hvndiff hvndc $xs $y_switch [expr {$y_switch + $switch_w}] $switch_l 1 1 0.2] columns head
    lassign $columns xq_contact xg_contact
    wire m1 $xs $head $xs $y_eq
    stack $xs $y_eq
    set xq_pin [expr {$xq_contact - $line_offset}]
    set xg_pin [expr {$xg_contact + $line_offset}]
    set y_middle [expr {$y_switch + $switch_w / 2.0}]
    foreach xc [list $xq_contact $xg_contact] xp [list $xq_pin $xg_pin] {
        wire m1 $xc $y_middle $xp $y_middle 0.08
        via1 $xp $y_middle
    }
    foreach side {-1 1} l $dummy_l w $dummy_w xv [list $xq_pin $xg_pin] {
        set xc [snap [expr {$xv + $side * $dummy_offset}]]
        set y1 [snap [expr {$y_eq_b - ($l + 0.68) / 2.0}]]
        foreach y [dummy $xc $y1 $l $w $side] {
            wire m2 $xc $y $xv $y
        }
    }

    # quantizer and gain inverter
    set drains {}
    foreach sizes [list $q_sizes $g_sizes] xc [list $xq $xg] start {0 1} {
        set wn [finger $sizes wn ngn]
        set wp [finger $sizes wp ngp]
        lassign [mos ndiff ndc $xc $y_n [expr {$y_n + $wn}] [dict get $sizes lenn] [dict get $sizes ngn] 1] n_columns n_head
        lassign [mos pdiff pdc $xc [expr {$y_p - $wp}] $y_p [dict get $sizes lenp] [dict get $sizes ngp] -1] p_columns p_head
        foreach x [pick $n_columns [expr {1 - $start}]] {
            rect m1 {$x - 0.08} {$y_vss + 0.4} {$x + 0.08} {$y_n + 0.1}
        }
        foreach x [pick $p_columns [expr {1 - $start}]] {
            rect m1 {$x - 0.08} {$y_p - 0.1} {$x + 0.08} {$y_vreg + 0.4}
        }
        set n_drains [pick $n_columns $start]
        set p_drains [pick $p_columns $start]
        set xv [lindex $n_drains [expr {$start ? "end" : 0}]]
        set yn [snap [expr {$y_n + $wn / 2.0}]]
        set yp [snap [expr {$y_p - $wp / 2.0}]]
        foreach x $n_drains { via1 $x $yn }
        foreach x $p_drains { via1 $x $yp }
        wire m2 [lindex $n_drains 0] $yn [lindex $n_drains end] $yn
        wire m2 [expr {min([lindex $p_drains 0], $xv)}] $yp [expr {max([lindex $p_drains end], $xv)}] $yp
        wire m2 $xv $y_jog $xv $yp
        rect m1 {$xc - 0.15} $n_head {$xc + 0.15} $p_head
        lappend drains $xv
    }
    lassign $drains xq_drain xg_drain

    # q and g to the pins
    foreach xd [list $xq_drain $xg_drain] xp [list $xq_pin $xg_pin] {
        wire m2 $xp $y_jog $xd $y_jog
        wire m2 $xp 0.1 $xp $y_jog 0.1
    }

    # q to the gain gate
    set x_tap [expr {$xg - 0.6}]
    wire m1 $x_tap $y_tap $xg $y_tap
    via1 $x_tap $y_tap
    wire m2 $xq_drain $y_tap $x_tap $y_tap

    if {$slot in {a b}} {
        # dummy gate to vss
        set x_tie [expr {$xq_drain - 0.56}]
        wire m1 $x_tie $y_hold $xq $y_hold 0.1
        wire m1 $x_tie [expr {$y_vss + 0.4}] $x_tie $y_hold 0.1
    } else {
        # The pins are Metal2 stubs on the bottom edge, where the SAFF bank connects.
        stack $xq $y_hold
        pin q[lindex $slots $index] m2 $xq_pin 0.15
        pin g[lindex $slots $index] m2 $xg_pin 0.15
    }
    incr index
}

# ---------------------------------------------------------------- ports
foreach {net layer y} [list vss m1 [expr {$y_vss + 0.4}] vreg m1 [expr {$y_vreg + 0.4}] \
                           hold m3 $y_hold eq m3 $y_eq eq_b m3 $y_eq_b] {
    pin $net $layer 0.3 $y
}

write_gds fogtiq_tiq $gds
puts "fogtiq_tiq: pitch [snap $pitch] um, [snap $length] x [snap $y_top] um"
quit -noprompt
