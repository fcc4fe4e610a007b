# ----------------------------------------------------------------
# paint.tcl
# Painting procs shared by the layout scripts
# ----------------------------------------------------------------

proc parameters {text} {
    set found [dict create]
    foreach pair $text {
        lassign [split $pair =] key value
        if {[regexp {^([0-9.]+)(u|n)$} $value -> number unit]} {
            set value [expr {$unit eq "u" ? $number : $number / 1000.0}]
        } elseif {![string is integer -strict $value]} {
            error "size $pair is neither a count nor in u or n"
        }
        dict set found $key $value
    }
    return $found
}

proc read_sizes {path pattern} {
    set sizes [dict create]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp $pattern $line -> name text]} {
            dict set sizes $name [parameters $text]
        }
    }
    close $handle
    return $sizes
}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Coordinates are expressions in the caller's variables, in um.
proc rect {layer args} {
    lassign [lmap value $args {uplevel 1 [list expr $value]}] x1 y1 x2 y2
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {half 0.15}} {
    lassign [lmap value [list $x1 $y1 $x2 $y2] {snap $value}] x1 y1 x2 y2
    rect $layer {min($x1, $x2) - $half} {min($y1, $y2) - $half} {max($x1, $x2) + $half} {max($y1, $y2) + $half}
}

proc pads {x y layers} {
    set x [snap $x]
    set y [snap $y]
    foreach {layer half} $layers {
        rect $layer {$x - $half} {$y - $half} {$x + $half} {$y + $half}
    }
}

proc via1 {x y} { pads $x $y {m1 0.15 m2 0.15 via1 0.1} }

# A 0.3 um Metal2 pad alone is under the area rule, so stacked vias get 0.4 um pads.
proc stack {x y} { pads $x $y {m1 0.2 m2 0.2 m3 0.15 via1 0.1 via2 0.1} }

proc pin {net layer x y} {
    pads $x $y [list $layer 0.1]
    label $net c $layer
    select area label
    port make
    select clear
}

# alternate columns
proc pick {columns start} {
    set picked {}
    for {set k $start} {$k < [llength $columns]} {incr k 2} {
        lappend picked [lindex $columns $k]
    }
    return $picked
}

# Diffusion of nf fingers from left at the given pitch, with a contact column
# at each end and between every two gates. Returns the columns' centres.
proc diffusion {diff contact left y1 y2 pitch nf} {
    set right [expr {$left + $nf * $pitch}]
    rect $diff {$left - 0.15} $y1 {$right + 0.15} $y2

    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$left + $k * $pitch}]
        lappend columns $x
        rect m1 {$x - 0.08} {$y1 + 0.02} {$x + 0.08} {$y2 - 0.02}
        rect $contact {$x - 0.08} {$y1 + 0.07} {$x + 0.08} {$y2 - 0.07}
    }
    return $columns
}

# One MOS of nf fingers with its channel from y1 to y2 and its gates joined by
# a Metal1 bar above (head 1) or below (head -1). Returns the contact columns
# and the middle of the bar.
proc barred_mos {diff contact left y1 y2 l nf head} {
    set pitch [expr {$l + 0.38}]
    set right [expr {$left + $nf * $pitch}]
    set columns [diffusion $diff $contact $left $y1 $y2 $pitch $nf]
    set bar [gates $left $y1 $y2 $l $nf $head]
    rect m1 {$left + $pitch / 2.0 - max($l / 2.0, 0.15) + 0.02} [lindex $bar 1] \
        {$right - $pitch / 2.0 + max($l / 2.0, 0.15) - 0.02} [lindex $bar 2]
    return [list $columns [lindex $bar 0]]
}

# Gate heads of nf fingers on one side, with a 0.3 um poly pad under each
# contact for gates under 0.3 um. Returns the middle and edges of the bar.
proc gates {left y1 y2 l nf head} {
    set pitch [expr {$l + 0.38}]
    set edge [expr {$head > 0 ? $y2 : $y1}]
    set near [expr {$edge + $head * 0.2}]
    set far [expr {$edge + $head * 0.36}]
    set half [expr {$l / 2.0}]
    set reach [expr {max($half, 0.15)}]
    for {set f 0} {$f < $nf} {incr f} {
        set gx [expr {$left + ($f + 0.5) * $pitch}]
        rect poly {$gx - $half} {$y1 - 0.18} {$gx + $half} {$y2 + 0.18}
        rect poly {$gx - $half} $edge {$gx + $half} {$edge + $head * 0.18}
        rect poly {$gx - $reach} {$edge + $head * 0.12} {$gx + $reach} {$far + $head * 0.07}
        rect pc {$gx - $reach + 0.07} $near {$gx + $reach - 0.07} $far
    }
    return [list [expr {($near + $far) / 2.0}] [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# Magic exits with 0 after an error, so any problem it reports while writing
# the GDS stops the script before its closing line.
proc write_gds {cell gds} {
    file mkdir [file dirname $gds]
    gds write $gds
    if {[feedback count] > 0} {
        puts stderr "$cell: [feedback count] problems writing $gds, first: [feedback find 1]"
        exit 1
    }
}

# Each net's Metal3 track over the span of its joins. Two nets on one track
# must stay 0.6 um apart; width gives a net's half width (0.15 um if unnamed).
proc draw_tracks {joins tracks {width {}}} {
    set spans {}
    dict for {net xs} $joins {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set k [dict get $tracks $net]
        if {[dict exists $spans $k]} {
            foreach {other o1 o2} [dict get $spans $k] {
                if {$x1 < $o2 + 0.6 && $o1 < $x2 + 0.6} {
                    error "nets $net and $other overlap on track $k"
                }
            }
        }
        dict lappend spans $k $net $x1 $x2
        set half [expr {[dict exists $width $net] ? [dict get $width $net] : 0.15}]
        wire m3 $x1 [track_y $net] $x2 [track_y $net] $half
    }
}
