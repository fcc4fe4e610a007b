# ----------------------------------------------------------------
# fogtiq_saff.tcl
# Magic layout of the sense-amplifier bank
# ----------------------------------------------------------------

set netlist build/spice/fogtiq_saff.spice
set gds     build/layout/fogtiq_saff.gds

source layout/paint.tcl

# ---------------------------------------------------------------- size table
set sizes [dict create]
set handle [open $netlist]
foreach line [split [read $handle] \n] {
    if {[regexp {^X(M\d+)\s+(?:\S+\s+){4}sg13_lv_[np]mos\s+(w=\S+\s+l=\S+\s+ng=\S+)} $line -> name text]} {
        dict set sizes $name [parameters $text]
    }
}
close $handle
set expected [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {format M%d $k}]
if {[lsort [dict keys $sizes]] ne [lsort $expected]} {
    error "expected devices $expected in $netlist, found [dict keys $sizes]"
}
dict for {name size} $sizes {
    if {[dict get $size ng] != 1} {
        error "$name has [dict get $size ng] fingers; the latch is drawn for one"
    }
}
proc size {name key} { return [dict get $::sizes $name $key] }

# ---------------------------------------------------------------- painting
# The bank's signal lines default to 0.2 um.
proc wire {layer x1 y1 x2 y2 {half 0.1}} {
    lassign [lmap value [list $x1 $y1 $x2 $y2] {snap $value}] x1 y1 x2 y2
    rect $layer {min($x1, $x2) - $half} {min($y1, $y2) - $half} {max($x1, $x2) + $half} {max($y1, $y2) + $half}
}

proc via2 {x y} { pads $x $y {m2 0.15 m3 0.15 via2 0.1} }

# One MOS of nf fingers with its channel from y1 to y2 and its gates joined by
# a Metal1 bar above (head 1) or below (head -1). A reach limits each gate's
# contact to that many um either side of its middle. Returns the contact
# columns and the bar's middle.
proc mos {diff contact xc y1 y2 l nf head {reach 0}} {
    set middle [snap [expr {($y1 + $y2) / 2.0}]]
    set pitch [expr {$l + 0.38}]
    set left [snap [expr {$xc - $nf * $pitch / 2.0}]]
    set right [expr {$left + $nf * $pitch}]
    set columns [diffusion $diff $contact $left $y1 $y2 $pitch $nf]

    set edge [expr {$head > 0 ? $y2 : $y1}]
    set near [expr {$edge + $head * 0.2}]
    set far [expr {$edge + $head * 0.36}]
    set half [expr {$l / 2.0}]
    if {$reach <= 0} {
        set reach $half
    }
    for {set f 0} {$f < $nf} {incr f} {
        set gx [expr {$left + ($f + 0.5) * $pitch}]
        rect poly {$gx - $half} {$y1 - 0.18} {$gx + $half} {$y2 + 0.18}
        rect poly {$gx - $reach} {$edge + $head * 0.1} {$gx + $reach} {$far + $head * 0.07}
        rect m1 {$gx - $reach + 0.02} $near {$gx + $reach - 0.02} $far
        rect pc {$gx - $reach + 0.07} $near {$gx + $reach - 0.07} $far
    }
    rect m1 {$left + $pitch / 2.0 - $reach + 0.02} $near {$right - $pitch / 2.0 + $reach - 0.02} $far
    return [list $columns [expr {($near + $far) / 2.0}]]
}

# ---------------------------------------------------------------- floorplan
# The array's slot pitch and its q and g stubs within a slot, from the array's
# layout script. Each latch fills one slot, its input pair mirrored about the
# slot's middle under the two stubs.
set pitch    11.59
set margin   0.6
set q_offset 3.38
set g_offset 8.21
set middle   [expr {$pitch / 2.0}]
set length   [expr {15 * $pitch + 2 * $margin}]
if {abs($q_offset + $g_offset - $pitch) > 0.001} {
    error "the q and g stubs are not mirrored about the slot's middle"
}

# Distances from the latch's middle line. The x line joins the input, the
# cross-coupled NMOS and the x precharge device in one column, and the s line
# the cross-coupled NMOS and PMOS.
proc pitch_of {name} { return [expr {[size $name l] + 0.38}] }
set input_dx  [expr {$g_offset - $middle}]
set x_dx      [expr {$input_dx + [pitch_of M1] / 2.0}]
set s_dx      [expr {$x_dx - [pitch_of M3]}]
set ps_dx     1.21
set cross_dx  [expr {($s_dx + $ps_dx) / 2.0}]
set o1_dx     1.5
set o2_dx     3.255
set clock_dx  3.6
set bridge_dx 3.9
set out_dx    0.3

# Heights from the bottom edge up. The rows are the output NMOS, the output
# PMOS, the latch PMOS, the latch NMOS and the input pair with the tail, with
# the dvdd rail between the two PMOS rows and a vss rail at each edge.
set y_vss_bottom   0.5
set y_nout         [expr {$y_vss_bottom + 1.15}]
set y_nout_top     [expr {$y_nout + [size M14 w]}]
set y_output1      [expr {$y_nout_top + 0.9}]
set y_output2      [expr {$y_nout_top + 1.6}]
set y_drop         [expr {$y_nout_top + 2.3}]
set y_pout         [expr {$y_nout_top + 3.2}]
set y_pout_top     [expr {$y_pout + [size M11 w]}]
set y_dvdd         [expr {$y_pout_top + 0.35}]
set y_platch       [expr {$y_dvdd + 1.15}]
set y_platch_top   [expr {$y_platch + [size M5 w]}]
set y_clock        [expr {$y_platch_top + 0.9}]
set y_cross1       [expr {$y_platch_top + 1.5}]
set y_cross2       [expr {$y_platch_top + 2.1}]
set y_nlatch       [expr {$y_platch_top + 3.0}]
set y_nlatch_top   [expr {$y_nlatch + [size M3 w]}]
set y_sae          [expr {$y_nlatch_top + 0.6}]
set y_pair         [expr {$y_sae + 0.8}]
set y_pair_top     [expr {$y_pair + [size M1 w]}]
set y_vss_top      [expr {$y_pair_top + 1.1}]
set y_top          [expr {$y_vss_top + 1.4}]

# ---------------------------------------------------------------- one latch
# A side is +1 for the g half (XM1, out) and -1 for the q half (XM2, outb).
proc half {x0 side} {
    global middle input_dx x_dx s_dx ps_dx cross_dx o1_dx o2_dx clock_dx bridge_dx out_dx \
        y_pair y_pair_top y_nlatch y_nlatch_top y_platch y_platch_top y_pout y_pout_top \
        y_nout y_nout_top y_top y_clock y_cross1 y_cross2 y_output1 y_output2 y_drop y_dvdd \
        y_sae y_vss_bottom y_vss_top
    set c [expr {$x0 + $middle}]
    set s $side
    lassign [expr {$s > 0 ? {M1 M3 M5 M7 M9 M11 M12 M13 M14} : {M2 M4 M6 M8 M10 M15 M16 M17 M18}}] \
        input cross_n cross_p pre_s pre_x out_p1 out_p2 out_n1 out_n2
    # own and other lines of this half on the cross tracks
    set own_cross  [expr {$s > 0 ? $y_cross1 : $y_cross2}]
    set other_cross [expr {$s > 0 ? $y_cross2 : $y_cross1}]
    set own_output  [expr {$s > 0 ? $y_output1 : $y_output2}]
    set other_output [expr {$s > 0 ? $y_output2 : $y_output1}]

    # input device and its pin stub
    set xg [expr {$c + $s * $input_dx}]
    lassign [mos ndiff ndc $xg $y_pair $y_pair_top [size $input l] 1 1] columns head
    set x_col [expr {$c + $s * $x_dx}]
    set y_pair_middle [expr {($y_pair + $y_pair_top) / 2.0}]
    set y_in [expr {$head + 0.15}]
    wire m1 $xg $head $xg $y_in 0.08
    via1 $xg $y_in
    wire m2 $xg $y_in $xg [expr {$y_top - 0.1}]
    via1 [expr {$c + $s * ($x_dx - [pitch_of $input])}] $y_pair_middle
    via1 $x_col $y_pair_middle

    # cross-coupled pair, NMOS over PMOS, gates joined down the gap
    set s_col [expr {$c + $s * $s_dx}]
    set gn [expr {$c + $s * ($x_dx - [pitch_of $cross_n] / 2.0)}]
    set gp [expr {$c + $s * ($s_dx - [pitch_of $cross_p] / 2.0)}]
    lassign [mos ndiff ndc $gn $y_nlatch $y_nlatch_top [size $cross_n l] 1 -1 0.15] columns head_n
    lassign [mos pdiff pdc $gp [expr {$y_platch_top - [size $cross_p w]}] $y_platch_top [size $cross_p l] 1 1 0.15] columns head_p
    wire m1 $gp $head_p $gp $head_n 0.08
    wire m1 $gp $head_n $gn $head_n 0.08
    set xb [expr {$c + $s * $cross_dx}]
    wire m1 $gp $other_cross $xb $other_cross 0.2
    stack $xb $other_cross
    set y_nlatch_middle [expr {($y_nlatch + $y_nlatch_top) / 2.0}]
    via1 $s_col $y_nlatch_middle
    via1 $x_col $y_nlatch_middle
    via1 $s_col [expr {$y_platch_top - [size $cross_p w] / 2.0}]
    via2 $s_col $own_cross
    wire m2 $x_col $y_pair_middle $x_col [expr {$y_platch_top - [size $pre_x w] / 2.0}]

    # precharge devices
    set gs [expr {$c + $s * ($ps_dx - [pitch_of $pre_s] / 2.0)}]
    set gx [expr {$c + $s * ($x_dx + [pitch_of $pre_x] / 2.0)}]
    lassign [mos pdiff pdc $gs [expr {$y_platch_top - [size $pre_s w]}] $y_platch_top [size $pre_s l] 1 1 0.15] columns head
    lassign [mos pdiff pdc $gx [expr {$y_platch_top - [size $pre_x w]}] $y_platch_top [size $pre_x l] 1 1 0.15] columns head
    set y_pre [expr {$y_platch_top - [size $pre_s w] / 2.0}]
    set ps_col [expr {$c + $s * $ps_dx}]
    via1 $ps_col $y_pre
    wire m2 $ps_col $y_pre $ps_col $own_cross
    via2 $ps_col $own_cross
    via1 $x_col [expr {$y_platch_top - [size $pre_x w] / 2.0}]
    wire m1 $gs $head $gs $y_clock 0.08
    wire m1 $gs $y_clock $c $y_clock 0.08
    wire m1 $gx $head $gx $y_clock 0.08
    wire m1 $gx $y_clock [expr {$c + $s * $clock_dx}] $y_clock 0.08
    stack [expr {$c + $s * $clock_dx}] $y_clock

    # supply columns down to the dvdd rail
    foreach dx [list [expr {$s_dx - [pitch_of $cross_p]}] [expr {$ps_dx - [pitch_of $pre_s]}] \
                     [expr {$x_dx + [pitch_of $pre_x]}]] {
        set x [expr {$c + $s * $dx}]
        wire m1 $x [expr {$y_dvdd + 0.4}] $x [expr {$y_platch_top - 0.4}] 0.08
    }

    # own cross line across the middle
    wire m3 $s_col $own_cross [expr {$c - $s * $cross_dx}] $own_cross

    # s line down to the output stage
    wire m2 $s_col $y_nlatch_middle $s_col $y_drop
    via1 $s_col $y_drop

    # output stage: PMOS under the dvdd rail, NMOS over the vss rail
    set g1 [expr {$c + $s * $o1_dx}]
    set g2 [expr {$c + $s * $o2_dx}]
    set g3 [expr {$c + $s * ($o1_dx - [pitch_of $out_n2] / 2.0 - [pitch_of $out_n1] / 2.0)}]
    lassign [mos pdiff pdc $g1 [expr {$y_pout_top - [size $out_p1 w]}] $y_pout_top [size $out_p1 l] 1 -1 0.15] columns head_1
    lassign [mos pdiff pdc $g2 [expr {$y_pout_top - [size $out_p2 w]}] $y_pout_top [size $out_p2 l] 1 -1 0.15] columns head_2
    lassign [mos ndiff ndc $g1 $y_nout [expr {$y_nout + [size $out_n2 w]}] [size $out_n2 l] 1 1 0.15] columns head_4
    lassign [mos ndiff ndc $g3 $y_nout [expr {$y_nout + [size $out_n1 w]}] [size $out_n1 l] 1 1 0.15] columns head_3
    wire m1 $g1 $head_4 $g1 $head_1 0.08
    wire m1 $g1 $y_drop $s_col $y_drop 0.08

    set o1_col [expr {$c + $s * ($o1_dx + [pitch_of $out_p1] / 2.0)}]
    set o2_col [expr {$c + $s * ($o2_dx - [pitch_of $out_p2] / 2.0)}]
    set o3_col [expr {$g3 - $s * [pitch_of $out_n1] / 2.0}]
    set vss_col [expr {$c + $s * ($o1_dx + [pitch_of $out_n2] / 2.0)}]
    foreach x [list [expr {$c + $s * ($o1_dx - [pitch_of $out_p1] / 2.0)}] \
                    [expr {$c + $s * ($o2_dx + [pitch_of $out_p2] / 2.0)}]] {
        wire m1 $x [expr {$y_pout_top - 0.4}] $x [expr {$y_dvdd + 0.4}] 0.08
    }
    wire m1 $vss_col [expr {$y_vss_bottom + 0.4}] $vss_col [expr {$y_nout + 0.5}] 0.08

    set y_p1 [expr {$y_pout_top - [size $out_p1 w] / 2.0}]
    set y_p2 [expr {$y_pout_top - [size $out_p2 w] / 2.0}]
    set y_n1 [expr {$y_nout + [size $out_n1 w] / 2.0}]
    set x_out [expr {$c + $s * $out_dx}]
    via1 $o1_col $y_p1
    via1 $o2_col $y_p2
    via1 $o3_col $y_n1
    wire m2 $o3_col $y_n1 $x_out $y_n1 0.15
    wire m2 $x_out $y_n1 $x_out $own_output
    wire m2 $o1_col $y_p1 $o1_col $own_output
    wire m2 $o2_col $y_p2 $o2_col [expr {$s > 0 ? 0.1 : $own_output}]
    foreach x [list $x_out $o1_col $o2_col] {
        via2 $x $own_output
    }
    wire m3 $o2_col $own_output [expr {$c - $s * $bridge_dx}] $own_output

    # other output's gates
    set xb [expr {$c + $s * $bridge_dx}]
    wire m1 $g3 $head_3 $g3 $other_output 0.08
    stack $g3 $other_output
    wire m1 $g2 $head_2 $g2 $other_output 0.08
    wire m1 $g2 $other_output $xb $other_output 0.08
    stack $xb $other_output
}

proc latch {x0} {
    global middle y_pair y_pair_top y_sae y_clock y_vss_top
    set c [expr {$x0 + $middle}]
    foreach side {-1 1} {
        half $x0 $side
    }

    # tail in two fingers about the middle
    set tail_w [expr {[size M0 w] / 2.0}]
    lassign [mos ndiff ndc $c $y_pair [expr {$y_pair + $tail_w}] [size M0 l] 2 -1 0.15] columns head
    lassign $columns left centre right
    set y_tail [expr {$y_pair + $tail_w / 2.0}]
    set y_strap [expr {($y_pair + $y_pair_top) / 2.0}]
    set inner [expr {$::input_dx - [pitch_of M1] / 2.0}]
    wire m2 [expr {$c - $inner}] $y_strap [expr {$c + $inner}] $y_strap
    foreach x [list $left $right] {
        via1 $x $y_tail
        wire m2 $x $y_tail $x $y_strap
    }
    wire m1 $centre [expr {$y_pair + 0.1}] $centre [expr {$y_vss_top + 0.4}] 0.08

    # sae down to the tail and across to the precharge line
    wire m1 $c $head $c $y_sae 0.08
    stack $c $y_sae
    wire m2 $c $y_sae $c $y_clock
    stack $c $y_clock
}

# ---------------------------------------------------------------- bank
drc off
load fogtiq_saff

# rails, ties and well along the row
foreach {y tie contact} [list $y_vss_bottom psd psc $y_dvdd nsd nsc $y_vss_top psd psc] {
    rect m1 0 $y $length {$y + 0.8}
    rect $tie 0.3 {$y + 0.25} {$length - 0.3} {$y + 0.55}
    rect $contact 0.37 {$y + 0.32} {$length - 0.37} {$y + 0.48}
}
rect nwell 0 {$y_pout - 0.45} $length {$y_platch_top + 0.6}
foreach y [list $y_sae $y_clock] {
    wire m3 0.1 $y [expr {$length - 0.1}] $y
}

# The vss rails are joined on every slot edge, so both stubs of a latch have
# the same neighbours.
for {set k 0} {$k <= 15} {incr k} {
    set x [expr {$margin + $k * $pitch}]
    via1 $x [expr {$y_vss_bottom + 0.4}]
    via1 $x [expr {$y_vss_top + 0.4}]
    wire m2 $x [expr {$y_vss_bottom + 0.4}] $x [expr {$y_vss_top + 0.4}]
}

for {set k 1} {$k <= 15} {incr k} {
    set x0 [expr {$margin + ($k - 1) * $pitch}]
    latch $x0
    set n [format %02d $k]
    pin q$n m2 [expr {$x0 + $q_offset}] [expr {$y_top - 0.15}]
    pin g$n m2 [expr {$x0 + $g_offset}] [expr {$y_top - 0.15}]
    pin t$n m2 [expr {$x0 + $middle + $o2_dx - [pitch_of M12] / 2.0}] 0.15
}

# ---------------------------------------------------------------- ports
foreach {net layer y} [list vss m1 [expr {$y_vss_bottom + 0.4}] dvdd m1 [expr {$y_dvdd + 0.4}] sae m3 $y_sae] {
    pin $net $layer 0.3 $y
}

write_gds fogtiq_saff $gds
puts "fogtiq_saff: pitch [snap $pitch] um, [snap $length] x [snap $y_top] um"
quit -noprompt
