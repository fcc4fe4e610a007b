# ----------------------------------------------------------------
# fogtiq_ldo.tcl
# Magic layout of the regulator
# ----------------------------------------------------------------

set netlist build/spice/fogtiq_ldo.spice
set gds     build/layout/fogtiq_ldo.gds

source layout/paint.tcl

# ---------------------------------------------------------------- netlist
# Devices are named after their leaf (amp.M2), with the block's nets on their pins.
proc microns {value} {
    if {[regexp {^([0-9.]+)u$} $value -> number]} {
        return $number
    }
    if {[string is double -strict $value]} {
        return [expr {$value * 1e6}]
    }
    error "size $value is neither in u nor in metres"
}

set handle [open $netlist]
set lines [split [read $handle] \n]
close $handle

set pins [dict create]
set joined [dict create]
foreach line $lines {
    if {[regexp {^\.subckt\s+(fogtiq_ldo_\w+)\s+(.*)$} $line -> leaf names]} {
        dict set pins $leaf [lsearch -all -inline -not $names *=*]
    } elseif {[regexp {^x\w+\s+(.*\S)\s+(fogtiq_ldo_\w+)\s*$} $line -> nets leaf]} {
        dict set joined $leaf $nets
    }
}

set devices [dict create]
foreach line $lines {
    if {[regexp {^\.subckt\s+(\S+)} $line -> leaf]} {
        set map [dict create]
        if {[dict exists $joined $leaf]} {
            foreach pin [dict get $pins $leaf] net [dict get $joined $leaf] {
                dict set map $pin $net
            }
        }
        continue
    }
    if {![regexp {^X([MRC]\d+)\s+(.*)$} $line -> name rest]} {
        continue
    }
    set words [regexp -all -inline {\S+} $rest]
    set k [lsearch -regexp $words {^(sg13_\w+|rppd|rhigh|cap_cmim)$}]
    set nets [lmap node [lrange $words 0 [expr {$k - 1}]] {
        expr {[dict exists $map $node] ? [dict get $map $node] : $node}
    }]
    set device [dict create model [lindex $words $k] nets $nets ng 1 m 1]
    foreach pair [lrange $words [expr {$k + 1}] end] {
        lassign [split $pair =] key value
        dict set device $key [expr {$key in {w l} ? [microns $value] : $value}]
    }
    dict set devices [string range $leaf 11 end].$name $device
}

proc get {name key} { return [dict get $::devices $name $key] }
proc pin_net {name index} { return [lindex [get $name nets] $index] }
proc fingers {name} { return [expr {[get $name ng] * [get $name m]}] }
proc finger {name} { return [snap [expr {[get $name w] / [get $name ng]}]] }
proc pitch {name} { return [expr {[get $name l] + 0.38}] }
proc is_hv {name} { return [string match sg13_hv_* [get $name model]] }
proc last_drain {name} { set nf [fingers $name]; return [expr {$nf % 2 ? $nf : $nf - 1}] }

# ---------------------------------------------------------------- placement
# Columns from west to east, each a PMOS on the VIN side under an NMOS
# ("-" for none), or a special column
set columns {
    {enable.M2 enable.M1} {- enable.M7} {- enable.M8} {enable.M3 enable.M4} {enable.M5 enable.M6}
    {bias.M1 bias.M3} {bias.M2 bias.M4} {resistor bias.R1} {bias.M14 bias.M7}
    {bias.M5 bias.M6} {bias.M8 bias.M9} {bias.M10 bias.M11} {- bias.M12} {- bias.M13} {- bias.M15} {- bias.M16}
    {soft.M1 soft.M2} {- soft.M3}
    {amp.M1 amp.M5} {- amp.M10} {trio -} {amp.M9 amp.M8} {- amp.M7} {- amp.M6}
    {power.M2 power.M8} {power.M7 -} {power.M3 -} {power.M4 -} {power.M5 -} {power.M6 -}
    {pass power.M1} {resistor power.R1} {divider -} {resistor power.R4}
    {- balance.M3} {balance.M1 balance.M2}
}
# input devices, divider legs, unit strips, capacitors and their devices
set trio    {amp.M2 amp.M3 amp.M4}
set legs    {power.R2 power.R3}
set units   3
set anchors {soft.C1 soft.M1 power.C1 power.R1}

# Channel tracks, from the PMOS row up. Nets on one track never overlap.
set tracks {
    en     0 nr     0 nc     0 ntail  0 n5     0 c1     0 nz     0 foot   0
    x      1 vbn    1 vcn    1 c2     1 mid    1
    en_v   2 c3     2 eq_b   2
    en_vb  3 series 3
    vbp    4 dvdd   4
    kick   5 vramp  5
    su     6 x1     6 gate   6
    vref   7
    rdy    8
    x2     9
    vfb   10
    vtap  11
    vreg  12
}
# vreg carries the whole rail current to its pin, on a 2 um track.
set wide {vreg 1.0}

set expected [concat {*}$columns $trio $legs [dict keys $anchors] power.C2]
set expected [lsort -unique [lsearch -all -inline -regexp $expected {\.}]]
set found [lsort [dict keys $devices]]
if {$expected ne $found} {
    error "expected devices $expected, found $found"
}
foreach name $trio {
    foreach key {w l ng} {
        if {[get $name $key] != [get [lindex $trio 0] $key]} {
            error "$name differs from [lindex $trio 0] in $key; the input devices are drawn as one interleaved row"
        }
    }
}
if {[get [lindex $trio 0] ng] % 2} {
    error "the input devices are interleaved in finger pairs, so each needs an even ng"
}

# ---------------------------------------------------------------- painting
proc via2 {x y} { pads $x $y {m2 0.2 m3 0.15 via2 0.1} }

# Metal3 to TopMetal1, and Metal3 to Metal5
proc tower {x y} { pads $x $y {m3 0.2 m4 0.2 m5 0.5 m6 0.82 via3 0.1 via4 0.1 via5 0.31} }
proc lift {x y} { pads $x $y {m3 0.2 m4 0.2 m5 0.5 via3 0.1 via4 0.1} }

# Metal1 to Metal5, for the capacitors' vss plates
proc drop {x y} { pads $x $y {m1 0.2 m2 0.2 m3 0.2 m4 0.2 m5 0.5 via1 0.1 via2 0.1 via3 0.1 via4 0.1} }

# ---------------------------------------------------------------- floorplan
set p_height 0.0
set n_height 0.0
set longest 0.0
dict for {name device} $devices {
    set model [dict get $device model]
    if {[string match *pmos $model]} {
        set p_height [expr {max($p_height, [finger $name])}]
    } elseif {[string match *nmos $model]} {
        set n_height [expr {max($n_height, [finger $name])}]
    } elseif {$model ne "cap_cmim" && $name ni $legs} {
        set longest [expr {max($longest, [get $name l])}]
    }
}

# Track heights, each pitch widened for a wide track
set track_count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
set halves [lrepeat $track_count 0.15]
dict for {net k} $tracks {
    if {[dict exists $wide $net]} {
        lset halves $k [expr {max([lindex $halves $k], [dict get $wide $net])}]
    }
}

# heights from the bottom edge up
# The VIN rail is the bottom edge. The PMOS row stands 1 um clear of it, for
# the pass device's second gate bar.
set rail     2.0
set y_vin    0.0
set y_p      [expr {$y_vin + $rail + 1.0}]
set y_bottom [expr {$y_p + $p_height + 1.2}]
set channel  0.0
for {set k 1} {$k < $track_count} {incr k} {
    set channel [expr {$channel + [lindex $halves $k-1] + [lindex $halves $k] + 0.5}]
}
set y_n      [expr {$y_bottom + $channel + 1.2 + $n_height}]
set y_vss    [snap [expr {max($y_n + 1.0, $y_vin + $rail + $longest + 2.0)}]]
set y_n      [expr {$y_vss - 1.0}]
set y_middle [snap [expr {($y_vin + $rail + $y_vss) / 2.0}]]
set spread   [expr {($y_n - $n_height - 1.2 - $y_bottom) / $channel}]

set track_ys {}
set y $y_bottom
for {set k 0} {$k < $track_count} {incr k} {
    if {$k > 0} {
        set y [expr {$y + $spread * ([lindex $halves $k-1] + [lindex $halves $k] + 0.5)}]
    }
    lappend track_ys [snap $y]
}
proc track_y {net} { return [lindex $::track_ys [dict get $::tracks $net]] }
proc half_of {net} { return [expr {[dict exists $::wide $net] ? [dict get $::wide $net] : 0.15}] }

# Every connection to a track is recorded, so that the track is drawn over
# exactly the span that it serves, and every vertical lane, so that two
# lanes of different nets never come within 0.6 um.
set joins [dict create]
set lanes {}
set extblock {}
set wells {}
proc connect {net x} {
    dict lappend ::joins $net [snap $x]
}
proc lane {layer net x y1 y2} {
    wire $layer $x $y1 $x $y2
    lappend ::lanes [list $layer $net [snap $x] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# gate lane: Metal1 from the bars to the net's track, or to the vss or VIN rail
proc gate_lane {x bars net} {
    global y_vss y_vin rail
    foreach y $bars {
        if {$net eq "vss"} {
            lane m1 vss $x $y [expr {$y_vss + $rail / 2.0}]
        } elseif {$net eq "vin"} {
            lane m1 vin $x $y [expr {$y_vin + $rail / 2.0}]
        } else {
            lane m1 $net $x $y [track_y $net]
        }
    }
    if {$net ni {vss vin}} {
        stack $x [track_y $net]
        connect $net $x
    }
}

# Metal2 riser from a strap to the net's track
proc riser {x y net} {
    lane m2 $net $x $y [track_y $net]
    via2 $x [track_y $net]
    connect $net $x
}

# Metal2 strap across contact columns, from the first column or from x_from
proc strap {xs y {x_from ""}} {
    foreach x $xs { via1 $x $y }
    wire m2 [expr {$x_from eq "" ? [lindex $xs 0] : $x_from}] $y [lindex $xs end] $y
}

# NWell tap strip beside a device whose well is its source
proc tap {x y1 y2 hv y_strap} {
    lassign [expr {$hv ? {hvnsd hvnsc} : {nsd nsc}}] tie contact
    rect $tie {$x - 0.15} $y1 {$x + 0.15} $y2
    rect $contact {$x - 0.08} {$y1 + 0.07} {$x + 0.08} {$y2 - 0.07}
    rect m1 {$x - 0.08} {$y1 + 0.02} {$x + 0.08} {$y2 - 0.02}
    via1 $x $y_strap
}

# ---------------------------------------------------------------- columns
# A column of one PMOS under one NMOS. Where both drains are one net, their
# far drain columns line up on one riser; otherwise the PMOS moves 0.7 um east.
# A PMOS whose source is not VIN sits in a well of its own, 1.9 um or more
# from either edge of the column, tied on its west side and, where it is
# wider than 15 um, on its east side too (LU.a wants a tie within 20 um).
proc column {x0 p_name n_name} {
    global y_p y_n y_vin y_vss rail wells
    set names {}
    foreach name [list $p_name $n_name] row {p n} {
        if {$name ne "-"} {
            dict set names $row $name
        }
    }
    # An NMOS gate on VIN drops across the PMOS row to the VIN rail, so that
    # NMOS stands alone in its column.
    if {[dict size $names] == 2 && [pin_net $n_name 1] eq "vin"} {
        error "$n_name has its gate on vin and needs a column of its own"
    }
    set same_drain [expr {[dict size $names] == 2 && [pin_net $p_name 0] eq [pin_net $n_name 0]}]
    set same_gate [expr {[dict size $names] == 2 && [pin_net $p_name 1] eq [pin_net $n_name 1]}]

    set x_drain 0
    dict for {row name} $names {
        set margin [expr {$row eq "p" && [pin_net $name 2] ne "vin" ? 5.0 : 0.95}]
        set x_drain [expr {max($x_drain, $x0 + $margin + [last_drain $name] * [pitch $name])}]
    }
    set x_drain [snap $x_drain]
    set x_gate 0
    set x_end 0
    set lefts {}
    dict for {row name} $names {
        set shift [expr {$row eq "p" && !$same_drain ? 0.7 : 0.0}]
        set left [snap [expr {$x_drain + $shift - [last_drain $name] * [pitch $name]}]]
        dict set lefts $row $left
        set right [expr {$left + [fingers $name] * [pitch $name]}]
        set x_gate [expr {max($x_gate, $right + 0.65)}]
        if {$row eq "p" && [pin_net $name 2] ne "vin"} {
            set x_end [expr {max($x_end, $right + ($right - $left > 15.0 ? 5.2 : 3.0))}]
        }
    }
    set x_gate [snap $x_gate]

    set bars {}
    set gate_lanes {}
    set vin_well 0
    dict for {row name} $names {
        lassign [get $name nets] drain gate source
        set hv [is_hv $name]
        set finger [finger $name]
        set nf [fingers $name]
        set left [dict get $lefts $row]
        if {$row eq "p"} {
            set diff [expr {$hv ? "hvpdiff" : "pdiff"}]
            set y1 $y_p
            set y2 [expr {$y_p + $finger}]
            set head 1
            set y_tie [expr {$y_vin + $rail / 2.0}]
            set outer $y1
            set inward 1
        } else {
            set diff [expr {$hv ? "hvndiff" : "ndiff"}]
            set y1 [expr {$y_n - $finger}]
            set y2 $y_n
            set head -1
            set y_tie [expr {$y_vss + $rail / 2.0}]
            set outer $y2
            set inward -1
        }
        set contact [dict get {ndiff ndc pdiff pdc hvndiff hvndc hvpdiff hvpdc} $diff]
        lassign [barred_mos $diff $contact $left $y1 $y2 [get $name l] $nf $head] columns bar

        # gate bar out to the lane
        set x_lane [expr {$same_gate || $row eq "n" ? $x_gate : $x_gate + 0.7}]
        wire m1 [lindex $columns end-1] $bar $x_lane $bar 0.08
        dict lappend bars $gate $bar
        dict set gate_lanes $gate $x_lane

        # The strap nearer the channel is the drain's, so the source lane
        # never crosses it. Fingers under 1.2 um have no room for both, so
        # their source strap lies beyond the diffusion on the rail side.
        set floating [expr {$source ni {vin vss}}]
        set y_drain [expr {$outer + $inward * $finger * ($floating ? 0.7 : 0.5)}]
        # a gate capacitor's drain ties to its rail like a source
        if {$drain in {vin vss}} {
            foreach x [pick $columns 1] {
                rect m1 {$x - 0.08} $y_tie {$x + 0.08} {$outer + $inward * 0.1}
            }
        } else {
            strap [pick $columns 1] $y_drain
            riser [lindex $columns [last_drain $name]] $y_drain $drain
        }

        set sources [pick $columns 0]
        if {$floating} {
            set y_source [expr {$outer + $inward * $finger * 0.25}]
            if {$finger < 1.2} {
                set y_source [expr {$outer - $inward * 0.5}]
                foreach x $sources {
                    rect m1 {$x - 0.08} $y_source {$x + 0.08} {$outer + $inward * 0.1}
                }
            }
            set x_source [expr {$left - 0.65}]
            set x_strap $x_source
            if {$row eq "p"} {
                set x_source [expr {$left - 1.25}]
                set x_strap [expr {$left - 2.2}]
                tap $x_strap $y1 $y2 $hv $y_source
                set x_east [lindex $columns end]
                if {$x_east - $left > 15.0} {
                    set x_east [expr {$x_east + 2.2}]
                    tap $x_east $y1 $y2 $hv $y_source
                }
                set margin [expr {$hv ? 0.7 : 0.35}]
                lappend wells [list [expr {$x_strap - 0.15 - $margin}] [expr {$y1 - $margin}] \
                                   [expr {$x_east + 0.15 + $margin}] [expr {$y2 + $margin}] $source]
                lappend sources $x_east
            }
            strap $sources $y_source $x_strap
            riser $x_source $y_source $source
        } else {
            foreach x $sources {
                rect m1 {$x - 0.08} $y_tie {$x + 0.08} {$outer + $inward * 0.1}
            }
            if {$row eq "p"} {
                set vin_well 1
            }
        }
    }
    dict for {net ys} $bars {
        gate_lane [dict get $gate_lanes $net] $ys $net
    }
    set x_end [snap [expr {max($x_end, [tcl::mathfunc::max {*}[dict values $gate_lanes]] + 0.75)}]]
    if {$vin_well} {
        lappend wells [list $x0 0 $x_end 0 vin]
    }
    return $x_end
}

# The input devices in finger pairs, interleaved about one centre, in one
# well tied to their common source
proc trio {x0} {
    global trio y_p wells
    lassign $trio a b c
    set order {}
    for {set k 0} {$k < [get $a ng] / 2} {incr k} {
        lappend order {*}[expr {$k % 2 ? [list $c $b $a] : [list $a $b $c]}]
    }
    set l [get $a l]
    set pitch [pitch $a]
    set finger [finger $a]
    set nf [expr {2 * [llength $order]}]
    set left [expr {$x0 + 5.0}]
    set y1 $y_p
    set y2 [expr {$y_p + $finger}]
    set columns [diffusion hvpdiff hvpdc $left $y1 $y2 $pitch $nf]
    lassign [gates $left $y1 $y2 $l $nf 1] bar near far
    set reach [expr {max($l / 2.0, 0.15)}]

    # each pair's gates, and its drain column up to its net
    set y_drain [expr {$y1 + 0.7 * $finger}]
    set k 0
    foreach name $order {
        set gx [expr {$left + (2 * $k + 0.5) * $pitch}]
        rect m1 {$gx - $reach + 0.02} $near {$gx + $pitch + $reach - 0.02} $far
        gate_lane $gx [list $bar] [pin_net $name 1]
        set x [lindex $columns [expr {2 * $k + 1}]]
        via1 $x $y_drain
        riser $x $y_drain [pin_net $name 0]
        incr k
    }

    # common source, tap and well
    set y_source [expr {$y1 + 0.25 * $finger}]
    set x_strap [expr {$left - 2.2}]
    tap $x_strap $y1 $y2 1 $y_source
    strap [pick $columns 0] $y_source $x_strap
    riser [expr {$left - 1.25}] $y_source [pin_net $a 2]
    lappend wells [list [expr {$x_strap - 0.85}] [expr {$y1 - 0.7}] \
                       [expr {[lindex $columns end] + 0.85}] [expr {$y2 + 0.7}] [pin_net $a 2]]
    return [snap [expr {[lindex $columns end] + 3.0}]]
}

# The pass device, its gates contacted at both ends and the two bars joined
# round both sides. Its sources drop to the VIN rail on Metal2 across the
# lower bar, and every drain column rises to its net.
proc pass {x0 name} {
    global y_p y_vin rail wells
    lassign [get $name nets] drain gate source
    set l [get $name l]
    set pitch [pitch $name]
    set finger [finger $name]
    set nf [fingers $name]
    set left [expr {$x0 + 1.6}]
    set right [expr {$left + $nf * $pitch}]
    set y1 $y_p
    set y2 [expr {$y_p + $finger}]
    set columns [diffusion hvpdiff hvpdc $left $y1 $y2 $pitch $nf]
    set x_west [expr {$left - 0.75}]
    set x_east [expr {$right + 0.75}]
    set bars {}
    foreach head {1 -1} {
        lassign [gates $left $y1 $y2 $l $nf $head] bar near far
        rect m1 {$x_west - 0.15} $near {$x_east + 0.15} $far
        lappend bars $bar
    }
    foreach x [list $x_west $x_east] {
        wire m1 $x [lindex $bars 1] $x [lindex $bars 0]
    }
    gate_lane $x_east [lrange $bars 0 0] $gate

    set y_rail [expr {$y_vin + $rail / 2.0}]
    set y_source [expr {$y1 + 0.25 * $finger}]
    strap [pick $columns 0] $y_source
    foreach x [pick $columns 0] {
        via1 $x $y_rail
        wire m2 $x $y_source $x $y_rail
    }

    set y_drain [expr {$y1 + 0.75 * $finger}]
    strap [pick $columns 1] $y_drain
    foreach x [pick $columns 1] {
        riser $x $y_drain $drain
    }
    set x_end [snap [expr {$x_east + 1.0}]]
    lappend wells [list $x0 0 $x_end 0 vin]
    return $x_end
}

# ---------------------------------------------------------------- resistors
# A straight poly resistor of width w and body length l, centred on (x, y),
# with a row of contacts in each head. Returns the heights of the rows.
proc strip {model x y w l} {
    set body [dict get {rppd pres rhigh xres} $model]
    set half [expr {$w / 2.0}]
    set y1 [snap [expr {$y - $l / 2.0}]]
    set y2 [expr {$y1 + $l}]
    rect $body {$x - $half} $y1 {$x + $half} $y2
    rect poly {$x - $half} {$y1 - 0.43} {$x + $half} $y1
    rect poly {$x - $half} $y2 {$x + $half} {$y2 + 0.43}
    set count [expr {int(($w - 0.3) / 0.36) + 1}]
    set span [expr {($count - 1) * 0.18}]
    foreach yc [list [expr {$y1 - 0.28}] [expr {$y2 + 0.28}]] {
        for {set k 0} {$k < $count} {incr k} {
            pads [expr {$x - $span + $k * 0.36}] $yc {pc 0.08}
        }
        rect m1 {$x - max($span + 0.13, 0.2)} {$yc - 0.15} {$x + max($span + 0.13, 0.2)} {$yc + 0.15}
    }
    lappend ::extblock [join [list $model {*}[lmap value [list [expr {$x - $half - 0.18}] [expr {$y1 - 0.61}] \
                                                         [expr {$x + $half + 0.18}] [expr {$y2 + 0.61}]] {snap $value}]] ,]
    return [list [expr {$y1 - 0.28}] [expr {$y2 + 0.28}]]
}

# One resistor across the row. A vss terminal goes up to the vss rail. A
# resistor between two tracks is centred between them, the lower track's
# terminal in the lower head, so that its risers never meet.
proc resistor {x0 name} {
    global y_middle y_vss rail
    lassign [get $name nets] bottom top
    if {$bottom eq "vss" || ($top ne "vss" && [track_y $bottom] > [track_y $top])} {
        lassign [list $top $bottom] bottom top
    }
    set y $y_middle
    if {$top ne "vss"} {
        set y [snap [expr {([track_y $bottom] + [track_y $top]) / 2.0}]]
    }
    set w [get $name w]
    set x [expr {$x0 + 2.0 + $w / 2.0}]
    lassign [strip [get $name model] $x $y $w [get $name l]] y_bottom y_top

    # a wide resistor's current shares one riser for each 2.5 um of width
    set count [expr {int(($w - 0.5) / 2.5) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        set xr [expr {$x + ($k - ($count - 1) / 2.0) * 2.5}]
        riser $xr $y_bottom $bottom
        via1 $xr $y_bottom
    }
    if {$top eq "vss"} {
        rect m1 {$x - max($w / 2.0 - 0.07, 0.15)} $y_top {$x + max($w / 2.0 - 0.07, 0.15)} {$y_vss + $rail / 2.0}
        lappend ::lanes [list m1 vss $x $y_top [expr {$y_vss + $rail / 2.0}]]
    } else {
        via1 $x $y_top
        riser $x $y_top $top
    }
    return [snap [expr {$x + $w / 2.0 + 2.0}]]
}

# The divider's legs in equal unit strips, interleaved as D A B A B ... D,
# with a dummy strip at each end tied to vss at both heads. Each leg's
# links alternate between the heads and run on Metal2 beyond the contact
# rows, the upper leg's 0.7 um out and the lower leg's 1.4 um out.
proc divider {x0} {
    global legs units y_vss rail
    lassign $legs upper lower
    foreach key {w l} {
        if {[get $upper $key] != [get $lower $key]} {
            error "the divider's legs differ in $key"
        }
    }
    set w [get $upper w]
    set l [snap [expr {[get $upper l] / $units}]]
    set pitch [expr {$w + 1.0}]
    set y_top_net [track_y [pin_net $upper 0]]
    set y_tap [track_y [pin_net $upper 1]]
    set y [snap [expr {($y_top_net + $y_tap) / 2.0}]]
    if {abs($y_top_net - $y_tap) > $l - 2.0} {
        error "the divider's unit strips are too short to reach both its tracks"
    }
    set x_first [expr {$x0 + 2.0 + $w / 2.0}]
    set count [expr {2 * $units + 2}]
    set heads {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x_first + $k * $pitch}]
        lassign [strip rhigh $x $y $w $l] y_bottom y_top
        lappend heads $x
    }

    # dummies: both heads to the vss rail
    foreach k [list 0 [expr {$count - 1}]] {
        set x [lindex $heads $k]
        rect m1 {$x - 0.15} $y_bottom {$x + 0.15} {$y_vss + $rail / 2.0}
        lappend ::lanes [list m1 vss $x $y_bottom [expr {$y_vss + $rail / 2.0}]]
    }

    foreach leg [list $upper $lower] offset {1 2} level {0.7 1.4} {
        lassign [get $leg nets] first last
        set xs {}
        for {set u 0} {$u < $units} {incr u} {
            lappend xs [lindex $heads [expr {2 * $u + $offset}]]
        }
        # first strip's lower head to the first net
        riser [lindex $xs 0] $y_bottom $first
        via1 [lindex $xs 0] $y_bottom
        for {set u 0} {$u < $units - 1} {incr u} {
            set at_top [expr {$u % 2 == 0}]
            set yc [expr {$at_top ? $y_top : $y_bottom}]
            set yl [expr {$at_top ? $y_top + $level : $y_bottom - $level}]
            foreach x [lrange $xs $u [expr {$u + 1}]] {
                wire m1 $x $yc $x $yl
                via1 $x $yl
            }
            wire m2 [lindex $xs $u] $yl [lindex $xs [expr {$u + 1}]] $yl
        }
        # last strip's free head to the last net
        set x [lindex $xs end]
        set yc [expr {$units % 2 ? $y_top : $y_bottom}]
        if {$last eq "vss"} {
            rect m1 {$x - 0.15} $yc {$x + 0.15} {$y_vss + $rail / 2.0}
            lappend ::lanes [list m1 vss $x $yc [expr {$y_vss + $rail / 2.0}]]
        } else {
            via1 $x $yc
            riser $x $yc $last
        }
    }
    return [snap [expr {[lindex $heads end] + $w / 2.0 + 2.0}]]
}

# ---------------------------------------------------------------- devices
drc off
load fogtiq_ldo

# columns west to east
set x 0.6
set x_at [dict create]
set lv_spans {}
foreach spec $columns {
    lassign $spec first second
    set x_start $x
    dict set x_at $first $x
    dict set x_at $second $x
    switch -- $first {
        resistor { set x [resistor $x $second] }
        divider  { set x [divider $x] }
        trio     { set x [trio $x] }
        pass     { set x [pass $x $second] }
        default  {
            set x [column $x $first $second]
            if {1 in [lmap name $spec {expr {$name ne "-" && ![is_hv $name]}}]} {
                lappend lv_spans [list $x_start $x]
            }
        }
    }
}
set width [snap [expr {$x + 0.6}]]

# capacitor grid
# The grid takes as many slots across as give the cell its least area, so
# it may reach beyond the devices' east end, and the rails with it.
set side 0
foreach name [concat [dict keys $anchors] power.C2] {
    set side [expr {max($side, [get $name w], [get $name l])}]
}
set slot   [snap [expr {$side + 2.0}]]
set total  [expr {[get power.C2 m] + [dict size $anchors]}]
set y_caps [snap [expr {$y_vss + $rail + 0.6}]]
set least  0
for {set k [expr {max(1, int(($width - 1.2) / $slot))}]} {$k <= $total} {incr k} {
    set k_rows [expr {($total + $k - 1) / $k}]
    set area [expr {max($width, $k * $slot + 1.2) * ($y_caps + $k_rows * $slot)}]
    if {$least == 0 || $area < $least} {
        lassign [list $area $k $k_rows] least across rows
    }
}
set width  [snap [expr {max($width, $across * $slot + 1.2)}]]
set x_caps [snap [expr {($width - $across * $slot) / 2.0}]]

# ---------------------------------------------------------------- wells, ties and rails
# Neighbouring VIN wells merge, and each gets a tie strip in the VIN rail.
set y_tie_vin [expr {$y_vin + $rail / 2.0}]
set y_tie_vss [expr {$y_vss + $rail / 2.0}]
set merged {}
foreach well [lsort -real -index 0 $wells] {
    lassign $well x1 y1 x2 y2 body
    if {$body ne "vin"} {
        rect nwell $x1 $y1 $x2 $y2
    } elseif {[llength $merged] && $x1 - [lindex $merged end 1] < 3.0} {
        lset merged end 1 $x2
    } else {
        lappend merged [list $x1 $x2]
    }
}
foreach span $merged {
    lassign $span x1 x2
    rect nwell $x1 {$y_vin + 0.2} $x2 {$y_p + $p_height + 0.8}
    rect hvnsd {$x1 + 0.8} {$y_tie_vin - 0.15} {$x2 - 0.8} {$y_tie_vin + 0.15}
    rect hvnsc {$x1 + 0.87} {$y_tie_vin - 0.08} {$x2 - 0.87} {$y_tie_vin + 0.08}
}

# Substrate ties along the vss rail, thin-oxide ones under the LV columns
set hv_from 0.6
foreach span [concat $lv_spans [list [list $width $width]]] {
    lassign $span x1 x2
    if {$x1 - 1.5 > $hv_from + 1.0} {
        rect hvpsd $hv_from {$y_tie_vss - 0.15} {$x1 - 1.5} {$y_tie_vss + 0.15}
        rect hvpsc {$hv_from + 0.07} {$y_tie_vss - 0.08} {$x1 - 1.57} {$y_tie_vss + 0.08}
    }
    if {$x2 > $x1} {
        rect psd {$x1 + 0.6} {$y_tie_vss - 0.15} {$x2 - 0.6} {$y_tie_vss + 0.15}
        rect psc {$x1 + 0.67} {$y_tie_vss - 0.08} {$x2 - 0.67} {$y_tie_vss + 0.08}
    }
    set hv_from [expr {$x2 + 1.5}]
}

# rails
rect m1 0 $y_vin $width {$y_vin + $rail}
rect m1 0 $y_vss $width {$y_vss + $rail}

# ---------------------------------------------------------------- capacitors
# The anchored capacitors take the first-row slots nearest their devices,
# and every first-row capacitor reaches its track by a TopMetal1 strap.

# slot assignment
set slots [dict create]
dict for {name anchor} $anchors {
    set c [expr {min($across - 1, max(0, int(([dict get $x_at $anchor] - $x_caps) / $slot)))}]
    while {[dict exists $slots $c,0]} {
        set c [expr {($c + 1) % $across}]
    }
    dict set slots $c,0 $name
}
set remaining [get power.C2 m]
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $across && $remaining > 0} {incr c} {
        if {![dict exists $slots $c,$r]} {
            dict set slots $c,$r power.C2
            incr remaining -1
        }
    }
}

proc plate {c r} {
    set name [dict get $::slots $c,$r]
    set x [snap [expr {$::x_caps + $c * $::slot + ($::slot - [get $name w]) / 2.0}]]
    set y [snap [expr {$::y_caps + $r * $::slot + ($::slot - [get $name l]) / 2.0}]]
    return [list $x $y [expr {$x + [get $name w]}] [expr {$y + [get $name l]}]]
}

dict for {key name} $slots {
    lassign [split $key ,] c r
    lassign [plate $c $r] x1 y1 x2 y2
    lassign [get $name nets] top bottom
    set sx [expr {$x_caps + $c * $slot}]
    set sy [expr {$y_caps + $r * $slot}]
    # MIM, vias and top plate
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcc {$x1 + 0.2} {$y1 + 0.2} {$x2 - 0.2} {$y2 - 0.2}
    rect m6 {$x1 + 0.2} {$y1 + 0.2} {$x2 - 0.2} {$y2 - 0.2}

    # vss plates merge into one sheet, dropped onto the vss rail
    if {$bottom eq "vss"} {
        rect m5 $sx $sy {$sx + $slot} {$sy + $slot}
        if {$r == 0} {
            rect m5 $sx {$y_tie_vss - 0.5} {$sx + $slot} $sy
            for {set x [expr {$sx + 1.0}]} {$x < $sx + $slot - 0.5} {set x [expr {$x + 4.0}]} {
                drop $x $y_tie_vss
            }
        }
    } else {
        # bottom plate down to its track on a Metal5 tab at its west edge
        rect m5 {$x1 - 0.6} {$y1 - 0.6} {$x2 + 0.6} {$y2 + 0.6}
        set x_tab [expr {$x1 - 0.1}]
        rect m5 {$x_tab - 0.5} [track_y $bottom] {$x_tab + 0.5} $y1
        lift $x_tab [track_y $bottom]
        connect $bottom $x_tab
    }

    # top plate strap
    if {$r == 0} {
        set x_strap [expr {$name eq "power.C2" ? ($x1 + $x2) / 2.0 : $x2 - 1.2}]
        rect m6 {$x_strap - 1.0} [track_y $top] {$x_strap + 1.0} {$y1 + 1.0}
        tower $x_strap [track_y $top]
        connect $top $x_strap
    }

    # decoupling units joined to their east and north neighbours
    if {$name eq "power.C2"} {
        foreach {dc dr} {1 0 0 1} {
            set other [expr {$c + $dc}],[expr {$r + $dr}]
            if {[dict exists $slots $other] && [dict get $slots $other] eq "power.C2"} {
                lassign [plate [expr {$c + $dc}] [expr {$r + $dr}]] ox1 oy1
                if {$dc} {
                    set ym [expr {($y1 + $y2) / 2.0}]
                    rect m6 {$x2 - 1.0} {$ym - 4.0} {$ox1 + 1.0} {$ym + 4.0}
                } else {
                    set xm [expr {($x1 + $x2) / 2.0}]
                    rect m6 {$xm - 4.0} {$y2 - 1.0} {$xm + 4.0} {$oy1 + 1.0}
                }
            }
        }
    }
}

# ---------------------------------------------------------------- tracks and ports
# en, dvdd and vref enter on the west edge. The supplies, the rail and the loop's
# pins sit on the east edge, beside the pass device.
foreach net {en dvdd vref} { connect $net [half_of $net] }
foreach net {vreg vtap vfb eq_b} { connect $net [expr {$width - [half_of $net]}] }

# tracks
draw_tracks $joins $tracks $wide

# lane clearances
# The gap is snapped before it is compared, since two lanes exactly 0.6 um
# apart can differ by a little less in floating point.
set count [llength $lanes]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $lanes $i] layer net x y1 y2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $lanes $j] other_layer other x_other o1 o2
        if {$layer eq $other_layer && $net ne $other && [snap [expr {abs($x - $x_other)}]] < 0.6 &&
            $y1 < $o2 + 0.3 && $o1 < $y2 + 0.3} {
            error "lanes of $net and $other meet on $layer at x = $x"
        }
    }
}

# ports
pin vin m1 [expr {$width - 0.3}] $y_tie_vin
pin vss m1 [expr {$width - 0.3}] $y_tie_vss
foreach net {en dvdd vref} {
    pin $net m3 0.2 [track_y $net]
}
foreach net {vreg vtap vfb eq_b} {
    pin $net m3 [expr {$width - 0.2}] [track_y $net]
}

write_gds fogtiq_ldo $gds

# Magic writes no EXTBlock (111/0) for the poly resistors, nor nSD (7/0) for
# rhigh, and without them the resistors are plain poly to the kit's rules and
# to extraction. Both are added over each body and its heads, 0.18 um out as
# the kit's cells draw them.
set size [exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.top_cell()
for text in sys.argv[2:]:
    model, *corners = text.split(",")
    box = db.DBox(*map(float, corners))
    cell.shapes(layout.layer(111, 0)).insert(box)
    if model == "rhigh":
        cell.shapes(layout.layer(7, 0)).insert(box)
layout.write(sys.argv[1])
box = cell.dbbox()
print(f"{box.width():.3f} x {box.height():.3f}")
} $gds {*}$extblock]
puts "fogtiq_ldo: $size um, [dict size $devices] devices"
quit -noprompt
