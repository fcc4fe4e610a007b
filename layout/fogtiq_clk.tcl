# ----------------------------------------------------------------
# fogtiq_clk.tcl
# Magic layout of the clock generator
# ----------------------------------------------------------------

set netlist build/spice/fogtiq_clk.spice
set gds     build/layout/fogtiq_clk.gds

source layout/paint.tcl

# ---------------------------------------------------------------- netlist
# Sizes come in u, n or plain metres (0.5e-6).
proc microns {value} {
    if {[regexp {^([0-9.]+)u$} $value -> number]} {
        return $number
    }
    if {[regexp {^([0-9.]+)n$} $value -> number]} {
        return [expr {$number / 1000.0}]
    }
    if {[string is double -strict $value]} {
        return [expr {$value * 1e6}]
    }
    error "size $value is neither in u, n nor in metres"
}

set mosfets [dict create]
set resistors [dict create]
set capacitors [dict create]
set handle [open $netlist]
foreach line [split [read $handle] \n] {
    if {[regexp {^X(M\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_(lv|hv)_[np]mos\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)} \
             $line -> name drain gate source voltage w l ng]} {
        dict set mosfets $name [dict create drain $drain gate $gate source $source hv [expr {$voltage eq "hv"}] \
                                    w [microns $w] l [microns $l] ng $ng]
    } elseif {[regexp {^X(R\d+)\s+(\S+)\s+(\S+)\s+vss\s+rppd\s+w=(\S+)\s+l=(\S+)} $line -> name top bottom w l]} {
        dict set resistors $name [dict create top $top bottom $bottom w [microns $w] l [microns $l]]
    } elseif {[regexp {^X(C\d+)\s+(\S+)\s+vss\s+cap_cmim\s+w=(\S+)\s+l=(\S+)} $line -> name plate w l]} {
        dict set capacitors $name [dict create plate $plate w [microns $w] l [microns $l]]
    }
}
close $handle

# ---------------------------------------------------------------- placement
# Columns from west to east, each a PMOS over an NMOS ("-" for none) or one
# rppd. The enable latches sit west of R1 in a well of their own, so that
# clk_b and delay_rc, which start at R1, are no longer than they were
# without them. The other LV columns sit on dvdd, the HV columns on vin in
# their own well.
set gate_columns {
    {M34 M35} {M39 M40} {M66 M67} {M42 M41} {M43 M44} {M45 M46} {M64 M65} {M48 M47} {M49 -} {M50 M51}
    {M52 M53} {M55 M54} {M56 M57} {M58 M59} {M60 M61} {M62 M63}
}
set lv_columns {
    {R R1} {M31 M33} {- M38} {M1 M2} {M36 M37} {M3 M4} {M9 M10} {M29 M30}
    {M5 M6} {M27 M28} {M7 M8} {M11 M13} {M12 M14} {M15 M16}
}
set hv_columns {
    {M19 M17} {M20 M18} {M21 M22} {M32 -} {M23 M24} {M25 M26} {R R2} {R R3}
}

# Channel tracks, from the NMOS row up. Nets on one track never overlap.
# Each rppd's bottom net lies on a lower track than its top net. The enable
# latches also use the half tracks between, which only they reach, so the
# core keeps its track pitch and its coupling.
set tracks {
    clk 0 sae_mid 0 nand_mid 0 shift 0 eq_b 0
    latch_clk_b 0.5
    latch_mid 1 en_wait_b 1 delay_rc 1 track_req 1 eq 1
    en_held 1.5 en_ready 1.5
    en_enc 2 clk_b 2 clk_2 2 hold_req 2 trk_1 2
    held_down 2.5 en_wait 2.5
    en 3 nor_mid 3 clk_1 3 shift_b 3 trk 3
    held_up 3.5 en_ready_b 3.5
    en_b 4 clk_late 4 trk_b 4
    enc_mid 4.5
    en_held_b 5 clk_enc 5 clk_late_b 5 sae 5
}

set expected [lsort -unique [regexp -all -inline {M\d+|R\d+} "$gate_columns $lv_columns $hv_columns"]]
set found [lsort [concat [dict keys $mosfets] [dict keys $resistors]]]
if {$expected ne [lsort $found] || [dict size $capacitors] != 1} {
    error "expected devices $expected and one cap_cmim, found $found and [dict size $capacitors] capacitors"
}

# ---------------------------------------------------------------- painting
proc via2 {x y} { pads $x $y {m2 0.2 m3 0.15 via2 0.1} }

# ---------------------------------------------------------------- floorplan
proc finger {device} { return [expr {[dict get $device w] / [dict get $device ng]}] }
proc pitch {device} { return [expr {[dict get $device l] + 0.38}] }
# index of the outermost drain column on the east side
proc last_drain {device} { set ng [dict get $device ng]; return [expr {$ng % 2 ? $ng : $ng - 1}] }
proc rail_net {net} { return [expr {$net in {vss dvdd vin}}] }

set height 0.0
dict for {name device} $mosfets {
    set height [expr {max($height, [finger $device])}]
}
set longest 0.0
dict for {name resistor} $resistors {
    set longest [expr {max($longest, [dict get $resistor l])}]
}
set c1 [dict get $capacitors C1]

set track_count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]

# heights from the bottom edge up
# The rows stand far enough apart for the tracks at a 0.8 um pitch at least,
# and for the longest rppd between the rails with its heads 0.22 um clear.
set y_vss     0.0
set y_n       1.15
set y_bottom  [expr {$y_n + $height + 1.0}]
set y_p       [snap [expr {max($y_bottom + ($track_count - 1) * 0.8 + 1.0 + $height,
                               $longest + 1.75)}]]
set y_rail    [expr {$y_p + 0.35}]
set y_middle  [snap [expr {($y_vss + 0.8 + $y_rail) / 2.0}]]
set y_top     [expr {$y_rail + 1.2}]
set track_pitch [snap [expr {($y_p - $height - 1.0 - $y_bottom) / ($track_count - 1)}]]

proc track_y {net} {
    global tracks y_bottom track_pitch
    return [snap [expr {$y_bottom + [dict get $tracks $net] * $track_pitch}]]
}

# Every connection to a track is recorded, so that the track can be drawn
# over exactly the span that it serves.
set joins [dict create]
set extblock {}
proc connect {net x} {
    global joins
    dict lappend joins $net [snap $x]
}

# ---------------------------------------------------------------- drawing
drc off
load fogtiq_clk

# gate lane: m1 from the bar to the net's track
proc gate_lane {x bars net} {
    foreach y $bars {
        wire m1 $x $y $x [track_y $net]
    }
    stack $x [track_y $net]
    connect $net $x
}

# m2 riser from a strap to the net's track
proc riser {x y net} {
    wire m2 $x $y $x [track_y $net]
    via2 $x [track_y $net]
    connect $net $x
}

proc rppd {x name} {
    global resistors y_middle extblock
    set r [dict get $resistors $name]
    set half [expr {[dict get $r w] / 2.0}]
    set y1 [snap [expr {$y_middle - [dict get $r l] / 2.0}]]
    set y2 [expr {$y1 + [dict get $r l]}]
    rect pres {$x - $half} $y1 {$x + $half} $y2
    rect poly {$x - $half} {$y1 - 0.43} {$x + $half} $y1
    rect poly {$x - $half} $y2 {$x + $half} {$y2 + 0.43}
    lappend extblock [join [lmap value [list [expr {$x - $half - 0.18}] [expr {$y1 - 0.61}] \
                                            [expr {$x + $half + 0.18}] [expr {$y2 + 0.61}]] {snap $value}] ,]
    foreach y [list [expr {$y2 + 0.28}] [expr {$y1 - 0.28}]] net [list [dict get $r top] [dict get $r bottom]] {
        pads $x $y {pc 0.08}
        via1 $x $y
        riser $x $y $net
    }
}

# A column of one PMOS over one NMOS. Where both drains are one net, their
# east drain columns line up on one riser; otherwise the PMOS moves 0.7 um east.
proc column {x0 p_name n_name} {
    global mosfets y_n y_p y_vss y_rail
    set devices {}
    foreach name [list $p_name $n_name] row {p n} {
        if {$name ne "-"} {
            lappend devices $row [dict get $mosfets $name]
        }
    }
    set same_drain [expr {[dict size $devices] == 2 &&
        [dict get $devices p drain] eq [dict get $devices n drain]}]
    set same_gate [expr {[dict size $devices] == 2 &&
        [dict get $devices p gate] eq [dict get $devices n gate]}]

    # east drain column in line
    set x_drain 0
    dict for {row device} $devices {
        set x_drain [expr {max($x_drain, $x0 + 0.95 + [last_drain $device] * [pitch $device])}]
    }
    set x_drain [snap $x_drain]
    set x_gate 0
    dict for {row device} $devices {
        set shift [expr {$row eq "p" && !$same_drain ? 0.7 : 0.0}]
        set left [snap [expr {$x_drain + $shift - [last_drain $device] * [pitch $device]}]]
        dict set devices $row left $left
        set x_gate [expr {max($x_gate, $left + [dict get $device ng] * [pitch $device] + 0.65)}]
    }
    set x_gate [snap $x_gate]

    set bars {}
    set lanes {}
    dict for {row device} $devices {
        set hv [dict get $device hv]
        set finger [finger $device]
        set ng [dict get $device ng]
        set floating [expr {![rail_net [dict get $device source]]}]
        if {$row eq "n"} {
            set diff [expr {$hv ? "hvndiff" : "ndiff"}]
            set y1 $y_n
            set y2 [expr {$y_n + $finger}]
            set head 1
            set y_tie [expr {$y_vss + 0.4}]
        } else {
            set diff [expr {$hv ? "hvpdiff" : "pdiff"}]
            set y1 [expr {$y_p - $finger}]
            set y2 $y_p
            set head -1
            set y_tie [expr {$y_rail + 0.4}]
        }
        set contact [dict get {ndiff ndc pdiff pdc hvndiff hvndc hvpdiff hvpdc} $diff]
        set left [dict get $device left]
        lassign [barred_mos $diff $contact $left $y1 $y2 [dict get $device l] $ng $head] columns bar

        # gate bar out to the lane
        set lane [expr {$same_gate || $row eq "n" ? $x_gate : $x_gate + 0.7}]
        wire m1 [lindex $columns end-1] $bar $lane $bar 0.08
        dict lappend bars [dict get $device gate] $bar
        dict set lanes [dict get $device gate] $lane

        # The strap nearer the channel is the drain's, so the source riser
        # never crosses it.
        set inward [expr {$row eq "n" ? 1 : -1}]
        set outer [expr {$row eq "n" ? $y1 : $y2}]
        set y_drain [expr {$outer + $inward * $finger * ($floating ? 0.7 : 0.5)}]
        # a gate capacitor's drain ties to its rail like a source
        set drains [pick $columns 1]
        if {[rail_net [dict get $device drain]]} {
            foreach x $drains {
                rect m1 {$x - 0.08} $y_tie {$x + 0.08} {$outer + $inward * 0.1}
            }
        } else {
            foreach x $drains { via1 $x $y_drain }
            wire m2 [lindex $drains 0] $y_drain [lindex $drains end] $y_drain
            riser [lindex $columns [last_drain $device]] $y_drain [dict get $device drain]
        }

        set sources [pick $columns 0]
        if {$floating} {
            set y_source [expr {$outer + $inward * $finger * 0.25}]
            set x_lane [expr {$left - 0.65}]
            foreach x $sources { via1 $x $y_source }
            wire m2 $x_lane $y_source [lindex $sources end] $y_source
            riser $x_lane $y_source [dict get $device source]
        } else {
            foreach x $sources {
                rect m1 {$x - 0.08} $y_tie {$x + 0.08} {$outer + $inward * 0.1}
            }
        }
    }
    dict for {net ys} $bars {
        gate_lane [dict get $lanes $net] $ys $net
    }
    return [expr {[tcl::mathfunc::max {*}[dict values $lanes]] + 0.75}]
}

proc place {x columns} {
    foreach spec $columns {
        lassign $spec p_name n_name
        if {$p_name eq "R"} {
            rppd [expr {$x + 1.2}] $n_name
            set x [expr {$x + 2.2}]
        } else {
            set x [column $x $p_name $n_name]
        }
    }
    return $x
}

# enable latches, LV region, then the HV region 2.5 um beyond the LV well
set x_gate 0.6
set x_lv [place $x_gate $gate_columns]
set x_lv_well [expr {$x_lv + 2.2}]
set x_lv_end [place $x_lv $lv_columns]
set x_hv [expr {$x_lv_end + 2.5}]
set x_hv_end [place $x_hv [lrange $hv_columns 0 end-2]]
set x_end [snap [expr {[place $x_hv_end [lrange $hv_columns end-1 end]] + 0.4}]]

# wells and ties
# The substrate ties sit 0.05 um up in the vss rail, so that the thick-oxide
# marker around the HV one stays inside the cell.
rect nwell $x_gate {$y_p - $height - 0.4} $x_lv $y_top
rect nwell $x_lv_well {$y_p - $height - 0.4} $x_lv_end $y_top
rect nwell $x_hv {$y_p - $height - 0.8} $x_hv_end $y_top
foreach {x1 x2 tie contact y} [list $x_gate $x_lv psd psc [expr {$y_vss + 0.05}] \
                                    $x_gate $x_lv nsd nsc $y_rail \
                                    $x_lv_well $x_lv_end psd psc [expr {$y_vss + 0.05}] \
                                    $x_lv_well $x_lv_end nsd nsc $y_rail \
                                    $x_hv $x_hv_end hvpsd hvpsc [expr {$y_vss + 0.05}] \
                                    [expr {$x_hv + 0.5}] [expr {$x_hv_end - 0.5}] hvnsd hvnsc $y_rail] {
    rect $tie {$x1 + 0.3} {$y + 0.25} {$x2 - 0.3} {$y + 0.55}
    rect $contact {$x1 + 0.37} {$y + 0.32} {$x2 - 0.37} {$y + 0.48}
}

# rails
set x_split [expr {$x_lv_end + 1.25}]
rect m1 0 $y_vss $x_end {$y_vss + 0.8}
rect m1 0 $y_rail {$x_split - 0.3} {$y_rail + 0.8}
rect m1 {$x_split + 0.3} $y_rail $x_end {$y_rail + 0.8}

# ---------------------------------------------------------------- delay capacitor
# The MIM's top plate is delay_rc and its Metal5 bottom plate vss. It lies over
# R1 and the first columns, centred on the delay_rc track.
set side [dict get $c1 w]
set x_mim [expr {$x_lv + 0.5}]
set y_delay [track_y delay_rc]
set y_mim [snap [expr {$y_delay - [dict get $c1 l] / 2.0}]]
rect m5 {$x_mim - 0.6} {$y_mim - 0.6} {$x_mim + $side + 0.6} {$y_mim + [dict get $c1 l] + 0.6}
rect mimcap $x_mim $y_mim {$x_mim + $side} {$y_mim + [dict get $c1 l]}
rect mimcc {$x_mim + 0.2} {$y_mim + 0.2} {$x_mim + $side - 0.2} {$y_mim + [dict get $c1 l] - 0.2}

# bottom plate down to the vss rail
set x_tab [expr {$x_mim - 0.1}]
rect m5 {$x_tab - 0.5} 0.1 {$x_tab + 0.5} $y_mim
pads $x_tab 0.4 {m1 0.2 m2 0.2 m3 0.2 m4 0.2 m5 0.3 via1 0.1 via2 0.1 via3 0.1 via4 0.1}

# top plate out to a Metal5 island over the delay_rc track
set x_island [snap [expr {$x_mim + $side + 1.25}]]
rect m6 {$x_mim + 1.0} {$y_delay - 0.82} {$x_island + 0.82} {$y_delay + 0.82}
pads $x_island $y_delay {m3 0.15 m4 0.2 m5 0.31 via3 0.1 via4 0.1 via5 0.31}
connect [dict get $c1 plate] $x_island

# ---------------------------------------------------------------- tracks and ports
# clk and en enter and en_enc leaves on the west edge, the T/H and array
# lines leave on the east edge, and sae and clk_enc drop on Metal4 to the
# south edge, which faces the SAFF bank. clk_enc drops beside its driver,
# because a track west across the enable latches would slow its edges.
foreach net {clk en en_enc} { connect $net 0.15 }
foreach net {trk trk_b eq eq_b} { connect $net [expr {$x_end - 0.15}] }
foreach net {sae clk_enc} {
    set x_drop [lindex [dict get $joins $net] 0]
    pads $x_drop [track_y $net] {m3 0.2 m4 0.2 via3 0.1}
    wire m4 $x_drop 0.2 $x_drop [track_y $net] 0.2
    dict set drops $net $x_drop
}

draw_tracks $joins $tracks

foreach net {clk en en_enc} {
    pin $net m3 0.2 [track_y $net]
}
foreach net {trk trk_b eq eq_b} {
    pin $net m3 [expr {$x_end - 0.2}] [track_y $net]
}
foreach net {sae clk_enc} {
    pin $net m4 [dict get $drops $net] 0.2
}
pin vss m1 0.3 [expr {$y_vss + 0.4}]
pin dvdd m1 0.3 [expr {$y_rail + 0.4}]
pin vin m1 [expr {$x_end - 0.3}] [expr {$y_rail + 0.4}]

write_gds fogtiq_clk $gds

# Magic writes no EXTBlock (111/0) for rppd, and without it the resistors are
# plain poly to the kit's rules and to extraction, so it is added here over
# each resistor and its heads, 0.18 um out as the kit's cells draw it.
exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
layer = layout.layer(111, 0)
for box in sys.argv[2:]:
    layout.top_cell().shapes(layer).insert(db.DBox(*map(float, box.split(","))))
layout.write(sys.argv[1])
} $gds {*}$extblock
puts "fogtiq_clk: [snap $x_end] x [snap $y_top] um"
quit -noprompt
