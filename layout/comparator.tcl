# ============================================================================
# comparator.tcl    preamp, StrongARM, hold latch and top-plate switches
# ============================================================================

# ---------------------------------------------------------------- geometry (um)
set track_pitch     0.6     ;# Metal3 tracks of a channel
set span_gap        1.2     ;# between two nets sharing one track
set island_gap      0.8     ;# between islands on one rail
set group_gap       2.5     ;# between islands on different rails
set vertical_pitch  0.6     ;# Metal4 columns between channels
set edge            0.34    ;# end terminal of a diffusion
set inner           0.38    ;# terminal between two gates

# Output folder from LAYOUT_DIR; Magic writes its cells there too
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
drc off
snap internal

# ---------------------------------------------------------------- drawing helpers
proc grid {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc vline {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc hline {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc via {type x y {half 0.1}} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y {port 1}} {
    box values [grid [expr {$x - 0.01}]] [grid [expr {$y - 0.01}]] [grid [expr {$x + 0.01}]] [grid [expr {$y + 0.01}]]
    label $name c $layer
    if {$port} { port make }
}

# ---------------------------------------------------------------- islands
# One diffusion each: name, type (n, p, or p:WELL for a well of its own),
# W and L in um, then its terminals and gates in turn from west to east.
# A gate named dummy is tied to the terminal beyond it.

# Input pair: eight fingers each, ABBA ABBA about the centre, one dummy at
# each end, so every finger sees the same neighbours.
set pair {common dummy common}
foreach unit {a b b a a b b a} {
    set gate [expr {$unit eq "a" ? "plate_a" : "plate_b"}]
    set drain [expr {$unit eq "a" ? "pre_n" : "pre_p"}]
    lappend pair $gate $drain $gate common
}
lappend pair dummy common

# The sampling clear (gate top_b) is drawn as two halves that flank the
# decision clear, so that it loads pre_p and pre_n alike.
#
# Rows from south to north; the island marked * is centred on the axis, or
# else the gap marked axis. The rows named in mirrored are drawn as mirror
# images about the axis, each net against its partner, down to the tracks.
set mirrored {latch_n latch_p loads pair}
set partners {
    oa ob  pa pb  set_n reset_n  pre_p pre_n  plate_a plate_b
    top_a top_b  top_a_b top_b_b
}
set rows {
    logic {
        {sr_n             n  0.6  0.13 {decision set_n stack_q decision_b vss decision stack_b reset_n decision_b}}
        {nand_n           n  0.3  0.13 {decided set_n stack_d reset_n vss}}
        {strobe_n         n  0.5  0.13 {vss strobe strobe_b}}
        {strobe_p         p  1.0  0.13 {vdd strobe strobe_b}}
        {*latch_tail      p  1.0  0.5  {vdd strobe_b latch_source}}
        {nand_p           p  0.3  0.13 {decided set_n vdd reset_n decided}}
        {sr_p             p  0.6  0.13 {vdd set_n decision decision_b vdd decision decision_b reset_n vdd}}
    }
    latch_n {
        {hold_set_n       n  0.3  0.13 {set_n ob vss}}
        {reset_a          n  0.3  0.13 {pa strobe_b vss strobe_b oa}}
        {*cross_n         n  1.0  0.13 {oa ob vss oa ob}}
        {reset_b          n  0.3  0.13 {ob strobe_b vss strobe_b pb}}
        {hold_reset_n     n  0.3  0.13 {vss oa reset_n}}
    }
    latch_p {
        {hold_set_p       p  0.6  0.13 {set_n ob vdd}}
        {cross_a          p  1.0  0.13 {oa ob pa}}
        {input_a          p  2.0  0.5  {pa pre_p latch_source pre_p pa}}
        {gap 0.8 axis}
        {input_b          p  2.0  0.5  {pb pre_n latch_source pre_n pb}}
        {cross_b          p  1.0  0.13 {pb oa ob}}
        {hold_reset_p     p  0.6  0.13 {vdd oa reset_n}}
    }
    loads {
        {cross_load_b     n  1.75 10   {vss pre_n pre_p}}
        {diode_load_b     n  2.0  10   {pre_p pre_p vss}}
        {clear_west       n  0.5  0.13 {pre_p top_b pre_n}}
        {*clear           n  1.0  0.13 {pre_p decided pre_n}}
        {clear_east       n  0.5  0.13 {pre_p top_b pre_n}}
        {diode_load_a     n  2.0  10   {vss pre_n pre_n}}
        {cross_load_a     n  1.75 10   {pre_n pre_p vss}}
    }
    pair {
        {switch_a_inv_n   n  0.3  0.13 {vss top_a top_a_b}}
        {switch_a_inv_p   p  0.6  0.13 {vdd top_a top_a_b}}
        {switch_a_p       p  1.0  0.13 {vcm top_a_b plate_a}}
        {switch_a_n       n  0.5  0.13 {vcm top_a plate_a}}
        {gap 4.0}
        *PAIR
        {gap 4.0}
        {switch_b_n       n  0.5  0.13 {plate_b top_b vcm}}
        {switch_b_p       p  1.0  0.13 {plate_b top_b_b vcm}}
        {switch_b_inv_p   p  0.6  0.13 {top_b_b top_b vdd}}
        {switch_b_inv_n   n  0.3  0.13 {top_b_b top_b vss}}
    }
    tail {
        {*preamp_tail     p  7.0  4.5  {tail bias_p vdd bias_p tail bias_p vdd}}
        {preamp_switch    p  2.0  0.13 {tail on_b common}}
        {enable_p         p  0.6  0.13 {vdd preamp_on on_b}}
        {enable_n         n  0.3  0.13 {vss preamp_on on_b}}
    }
}
set rows [string map [list *PAIR [list [list *input_pair p:common 5.0 1.0 $pair]]] $rows]

# ---------------------------------------------------------------- placement in x
# Islands run west to east; each row is then shifted so that its marked
# island is centred on x = 0. Islands on one rail (type and well) form a
# group that shares a tie strip and, for PMOS, one n-well.
set channels {}
foreach {row islands} $rows {
    lappend channels $row.t $row.g
    set x 0
    set previous ""
    set gap $group_gap
    set members {}
    foreach island $islands {
        if {[lindex $island 0] eq "gap"} {
            set gap [lindex $island 1]
            if {[lindex $island 2] eq "axis"} { set shift [expr {-($x + $gap / 2)}] }
            continue
        }
        lassign $island name type w l sequence
        set centred [string match {\**} $name]
        set name [string trimleft $name *]
        set rail [expr {$type eq "n" ? "n:vss" : ($type eq "p" ? "p:vdd" : $type)}]
        if {$previous ne ""} {
            set x [expr {$x + ($rail eq $previous && $gap == $group_gap ? $island_gap : $gap)}]
        }
        set gates [expr {([llength $sequence] - 1) / 2}]
        set length [expr {2 * $edge + ($gates - 1) * $inner + $gates * $l}]
        set device($name) [list $row $rail $w $l $sequence $x]
        if {$centred} { set shift [expr {-($x + $length / 2)}] }
        lappend members $name
        set x [expr {$x + $length}]
        set previous $rail
        set gap $group_gap
    }
    foreach name $members {
        lset device($name) 5 [expr {[lindex $device($name) 5] + $shift}]
    }
    set row_islands($row) $members
}
set channel_count [llength $channels]
proc channel_index {channel} { global channels; lsearch $channels $channel }
proc partner {net} {
    global partners
    set i [lsearch $partners $net]
    expr {$i < 0 ? $net : [lindex $partners [expr {$i ^ 1}]]}
}

# Terminals and gates of an island: {kind net x} from west to east
proc parts {name} {
    global device edge inner
    lassign $device($name) - - w l sequence x
    set result {}
    set count [llength $sequence]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $sequence $i]
        if {$i % 2 == 0} {
            if {$i == 0} {
                lappend result [list terminal $net [expr {$x + 0.15}]]
                set x [expr {$x + $edge}]
            } elseif {$i == $count - 1} {
                lappend result [list terminal $net [expr {$x + $edge - 0.15}]]
                set x [expr {$x + $edge}]
            } else {
                lappend result [list terminal $net [expr {$x + 0.19}]]
                set x [expr {$x + $inner}]
            }
        } else {
            lappend result [list gate $net [expr {$x + $l / 2}]]
            set x [expr {$x + $l}]
        }
    }
    return $result
}

proc island_end {name} {
    global device edge inner
    lassign $device($name) - - - l sequence x
    set gates [expr {([llength $sequence] - 1) / 2}]
    expr {$x + 2 * $edge + ($gates - 1) * $inner + $gates * $l}
}

# Rises from a tie strip to its track: at the end away from the axis, or
# at both ends of a strip centred on it
proc rail_pins {x0 x1} {
    set centre [expr {($x0 + $x1) / 2}]
    if {abs($centre) < 0.5} { return [list [expr {$x0 - 0.55}] [expr {$x1 + 0.55}]] }
    if {$centre < 0} { return [list [expr {$x0 - 0.55}]] }
    return [list [expr {$x1 + 0.55}]]
}

# ---------------------------------------------------------------- rail groups and pins
# A pin is {channel net x}. Terminals on their rail's net drop to the rail
# instead; every rail group rises to its net's track at its west end.
set pins {}
foreach {row islands} $rows {
    set groups($row) {}
    set current ""
    foreach name $row_islands($row) {
        lassign $device($name) - rail
        set x0 [lindex $device($name) 5]
        set x1 [island_end $name]
        if {$current ne "" && [lindex $current 0] eq $rail && $x0 - [lindex $current 2] < $group_gap} {
            lset current 2 $x1
            lset current 3 [concat [lindex $current 3] $name]
        } else {
            if {$current ne ""} { lappend groups($row) $current }
            set current [list $rail $x0 $x1 [list $name]]
        }
        set rail_net [lindex [split $rail :] 1]
        foreach part [parts $name] {
            lassign $part kind net x
            if {$kind eq "gate"} {
                if {$net ne "dummy"} { lappend pins [list $row.g $net $x] }
            } elseif {$net ne $rail_net} {
                lappend pins [list $row.t $net $x]
            }
        }
    }
    lappend groups($row) $current
    foreach group $groups($row) {
        lassign $group rail x0 x1
        foreach x [rail_pins $x0 $x1] {
            lappend pins [list $row.t [lindex [split $rail :] 1] $x]
        }
    }
}

foreach p $pins {
    lassign $p channel net x
    dict lappend presence $net [channel_index $channel]
}

# ---------------------------------------------------------------- Metal4 columns
# Fixed columns: vss on both sides of each plate column, vdd at the outer
# edges, the clear line on the axis, the pair's common node in a mirrored
# pair beside it to leave the axis to the plate crossover, top_b one pitch
# inside vdd, and the latch's and preamp's nodes in mirrored pairs.
# The plates rise to the pair's gates in the gap between switch and pair, so
# that they cross nothing but vss.
# The common node's columns stand clear of the plate crossover on the axis,
# whose Metal4 half would couple them to plate_a more than to plate_b, over
# plate_b's outermost gates.
set common_x 0
foreach part [parts input_pair] {
    lassign $part kind net x
    if {$kind eq "gate" && $net eq "plate_b"} { set common_x [expr {max($common_x, abs($x))}] }
}
set west_switch [island_end switch_a_n]
set east_switch [lindex $device(switch_b_n) 5]
set west 1e9
set east -1e9
foreach name [array names device] {
    set west [expr {min($west, [lindex $device($name) 5])}]
    set east [expr {max($east, [island_end $name])}]
}
set west [expr {max(-$west, $east) + 1.5}]
set east $west
set west [expr {-$west}]
set fixed_columns [list \
    vss     [expr {$west_switch + 0.7}]  vss     [expr {$west_switch + 2.3}] \
    plate_a [expr {$west_switch + 1.5}]  plate_b [expr {$east_switch - 1.5}] \
    vss     [expr {$east_switch - 0.7}]  vss     [expr {$east_switch - 2.3}] \
    vdd     $west                        vdd     $east \
    common  -$common_x                   common  $common_x \
    decided 0.0                          top_b   [expr {$east - $vertical_pitch}] \
    strobe_b -4.8                        strobe_b 4.8 \
    pre_p   -1.2                         pre_n   1.2 \
    latch_source -1.8                    latch_source 1.8 \
    oa      -2.4                         ob      2.4 \
    pa      -3.0                         pb      3.0 \
    set_n   -3.6                         reset_n 3.6]

set columns {}
foreach {net x} $fixed_columns {
    set used [lsort -integer -unique [dict get $presence $net]]
    lappend columns [list $net [grid $x] [lindex $used 0] [lindex $used end]]
}
proc column_free {x low high} {
    global columns vertical_pitch
    foreach column $columns {
        lassign $column - cx clow chigh
        if {$low <= $chigh && $clow <= $high && abs($cx - $x) < $vertical_pitch - 0.001} { return 0 }
    }
    return 1
}
foreach net [lsort [dict keys $presence]] {
    set used [lsort -integer -unique [dict get $presence $net]]
    if {[llength $used] < 2} continue
    if {[lsearch -index 0 $columns $net] >= 0} continue
    set sum 0
    set count 0
    foreach p $pins {
        if {[lindex $p 1] eq $net} { set sum [expr {$sum + [lindex $p 2]}]; incr count }
    }
    set start [expr {round($sum / $count / $vertical_pitch) * $vertical_pitch + 0.3}]
    set other [lsearch -inline -index 0 $columns [partner $net]]
    if {$other ne ""} { set start [expr {-[lindex $other 1]}] }
    set low [lindex $used 0]
    set high [lindex $used end]
    for {set step 0} {1} {incr step} {
        set x [expr {$start + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $vertical_pitch}]
        if {[column_free $x $low $high]} break
    }
    lappend columns [list $net [grid $x] $low $high]
}

# ---------------------------------------------------------------- tracks
# One track a net in each channel it uses, from its westmost to its
# eastmost pin or column. A fixed level lists its segments {net x1 x2},
# where 0 0 takes the net's span.
#
# The plates take two levels next to the pair, between vss shields that
# span all four vss columns. Each plate runs on the lower level on its own
# switch's side and on the upper one beyond the axis, where they cross, so
# that the two plates are mirror images. Both reach out to the columns and in
# to the outermost gate of either plate.
set shield_east [expr {$east_switch - 0.7}]
set shield_west [expr {-$shield_east}]
set plate_outer [expr {$east_switch - 1.5}]
set plate_inner 0
foreach p $pins {
    lassign $p channel net x
    if {$channel eq "pair.g" && $net in {plate_a plate_b}} { set plate_inner [expr {max($plate_inner, abs($x))}] }
}
set crossover 0.26
array set fixed [list pair.g [list \
    [list [list vss $shield_west $shield_east]] \
    [list [list plate_a -$plate_outer -$crossover] [list plate_b $crossover $plate_outer]] \
    [list [list vss $shield_west $shield_east]] \
    [list [list plate_b -$plate_inner -$crossover] [list plate_a $crossover $plate_inner]] \
    [list [list vss $shield_west $shield_east]]]]

foreach channel $channels {
    set index [channel_index $channel]
    array unset span
    foreach p $pins {
        lassign $p c net x
        if {$c ne $channel} continue
        if {[info exists span($net)]} {
            set span($net) [list [expr {min([lindex $span($net) 0], $x)}] [expr {max([lindex $span($net) 1], $x)}]]
        } else {
            set span($net) [list $x $x]
        }
    }
    foreach column $columns {
        lassign $column net x low high
        if {![info exists span($net)] || $index < $low || $index > $high} continue
        set span($net) [list [expr {min([lindex $span($net) 0], $x)}] [expr {max([lindex $span($net) 1], $x)}]]
    }

    # fixed tracks first, then the left-edge rule for the rest
    set list {}
    set level 0
    set ends {}
    if {[info exists fixed($channel)]} {
        foreach segments $fixed($channel) {
            foreach segment $segments {
                lassign $segment net x1 x2
                if {$x1 == 0 && $x2 == 0} { lassign $span($net) x1 x2 }
                lappend list [list $net $x1 $x2 $level]
            }
            foreach segment $segments {
                if {[lindex $segment 0] ne "vss"} { unset -nocomplain span([lindex $segment 0]) }
            }
            incr level
        }
    }
    # Mirrored rows: a pair whose tracks overlap takes two levels between
    # vss shields; every other pair shares one level, and the left-edge rule
    # runs on the west halves only, so the east half is its mirror image.
    if {[lindex [split $channel .] 0] in $mirrored} {
        set order {}
        set crossing {}
        foreach net [lsort [array names span]] {
            if {![info exists span($net)]} continue
            set other [partner $net]
            lassign $span($net) a1 a2
            if {$other eq $net || ![info exists span($other)]} {
                set half [expr {max(-$a1, $a2, 0.25)}]
                lappend order [list $net [expr {-$half}] 0 ""]
                unset span($net)
                continue
            }
            lassign $span($other) b1 b2
            set x1 [expr {min($a1, -$b2)}]
            set x2 [expr {max($a2, -$b1)}]
            unset span($net) span($other)
            if {$x2 <= -0.45} {
                lappend order [list $net [expr {min($x1, $x2 - 0.5)}] $x2 $other]
            } elseif {$x1 >= 0.45} {
                lappend order [list $other [expr {min(-$x2, -$x1 - 0.5)}] [expr {-$x1}] $net]
            } else {
                lappend crossing [list $net $x1 $x2 $other]
            }
        }
        set reach $shield_east
        foreach entry $crossing {
            lassign $entry - x1 x2
            set reach [expr {max($reach, -$x1, $x2)}]
        }
        set index [lsearch -index 0 $order vss]
        if {[llength $crossing] && $index >= 0 && -[lindex $order $index 1] <= $reach} {
            set order [lreplace $order $index $index]
        }
        # The upper net of a pair has the longer Metal2 drops, so the order
        # alternates from one channel to the next to even them out.
        # Other nets that cross the axis get a second track on the far side
        # of the pairs, so that each pair sees them alike from both sides,
        # where a Metal4 column joins the two.
        if {[llength $crossing]} {
            foreach entry $order {
                lassign $entry net x1 x2 other
                if {$other ne "" || $net eq "vss"} continue
                set joined 0
                foreach column $columns {
                    lassign $column column_net x low high
                    if {$column_net eq $net && $index >= $low && $index <= $high && abs($x) <= -$x1} { set joined 1 }
                }
                if {!$joined} continue
                lappend list [list $net $x1 [expr {-$x1}] $level]
                incr level
            }
        }
        foreach entry $crossing {
            lassign $entry net x1 x2 other
            set pair_of($channel,$net) $other
            set pair_of($channel,$other) $net
            if {[incr crossings($net)] % 2 == 0} {
                lassign [list $other [expr {-$x2}] [expr {-$x1}] $net] net x1 x2 other
            }
            lappend list [list vss -$reach $reach $level]
            lappend list [list $net $x1 $x2 [expr {$level + 1}]]
            lappend list [list $other [expr {-$x2}] [expr {-$x1}] [expr {$level + 2}]]
            incr level 3
        }
        if {[llength $crossing]} {
            lappend list [list vss -$reach $reach $level]
            incr level
        }
        set base $level
        foreach entry [lsort -real -index 1 $order] {
            lassign $entry net x1 x2 other
            for {set k 0} {1} {incr k} {
                if {$k >= [llength $ends]} { lappend ends -1e9 }
                if {[lindex $ends $k] + $span_gap <= $x1} break
            }
            lset ends $k $x2
            if {$other eq ""} {
                lappend list [list $net $x1 [expr {-$x1}] [expr {$base + $k}]]
            } else {
                lappend list [list $net $x1 $x2 [expr {$base + $k}]]
                lappend list [list $other [expr {-$x2}] [expr {-$x1}] [expr {$base + $k}]]
            }
        }
        set tracks($channel) $list
        set levels($channel) [expr {$base + [llength $ends]}]
        continue
    }

    set base $level
    set order {}
    foreach net [array names span] {
        lassign $span($net) x1 x2
        if {$x2 - $x1 < 0.5} { set x2 [expr {$x1 + 0.5}] }
        lappend order [list $net $x1 $x2]
    }
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net x1 x2
        for {set k 0} {1} {incr k} {
            if {$k >= [llength $ends]} { lappend ends -1e9 }
            if {[lindex $ends $k] + $span_gap <= $x1} break
        }
        lset ends $k $x2
        lappend list [list $net $x1 $x2 [expr {$base + $k}]]
    }
    set tracks($channel) $list
    set levels($channel) [expr {$base + [llength $ends]}]
}

# ---------------------------------------------------------------- placement in y
# Each row from south to north: tie strip, terminal channel, diffusion,
# gate contacts, gate channel.
set y 0.0
foreach {row islands} $rows {
    set rail_y($row) $y
    set top_track [expr {$y + 0.8 + ($levels($row.t) - 1) * $track_pitch}]
    set track_base($row.t) [expr {$y + 0.8}]
    set bottom($row) [expr {$top_track + 0.9}]
    set widest 0
    foreach name $row_islands($row) { set widest [expr {max($widest, [lindex $device($name) 2])}] }
    set track_base($row.g) [expr {$bottom($row) + $widest + 0.55 + 0.7}]
    set y [expr {$track_base($row.g) + ($levels($row.g) - 1) * $track_pitch + 1.1}]
}
set north $y
proc track_y {channel level} {
    global track_base track_pitch
    expr {$track_base($channel) + $level * $track_pitch}
}
# Where the Metal2 drop of a pin ends: at its own track, or for a net of a
# crossing pair at the farther track of the two, so both nets of the pair
# carry the same length of Metal2.
proc drop_end {channel net x} {
    global pair_of
    set y [net_track $channel $net $x]
    if {![info exists pair_of($channel,$net)]} { return $y }
    set other [net_track $channel $pair_of($channel,$net) [expr {-$x}]]
    expr {[string match *.g $channel] ? max($y, $other) : min($y, $other)}
}

proc net_track {channel net x} {
    global tracks
    foreach entry $tracks($channel) {
        lassign $entry track_net x1 x2 level
        if {$track_net eq $net && $x >= $x1 - 0.001 && $x <= $x2 + 0.001} { return [track_y $channel $level] }
    }
    error "no track for $net at $x in $channel"
}

# ---------------------------------------------------------------- top cell
# A cell left by an earlier run would be loaded and drawn over
file delete -force comparator.mag
load comparator

# Devices: diffusion, gates with a contact above, a contact and Metal1
# strip on every terminal with one Via1 near its south end
foreach name [array names device] {
    lassign $device($name) row rail w l sequence x0
    set type [string index $rail 0]
    set y0 $bottom($row)
    set top [expr {$y0 + $w}]
    set x1 [island_end $name]
    rect ${type}diff $x0 $y0 $x1 $top
    set parts [parts $name]
    set rail_net [lindex [split $rail :] 1]
    foreach part $parts {
        lassign $part kind net x
        if {$kind eq "gate"} {
            set half [expr {max($l, 0.3) / 2}]
            rect poly [expr {$x - $l / 2}] [expr {$y0 - 0.18}] [expr {$x + $l / 2}] [expr {$top + 0.25}]
            rect poly [expr {$x - $half}] [expr {$top + 0.25}] [expr {$x + $half}] [expr {$top + 0.55}]
            rect pc [expr {$x - 0.08}] [expr {$top + 0.32}] [expr {$x + 0.08}] [expr {$top + 0.48}]
            rect m1 [expr {$x - 0.15}] [expr {$top + 0.25}] [expr {$x + 0.15}] [expr {$top + 0.55}]
            if {$net ne "dummy"} {
                via via1 $x [expr {$top + 0.4}]
                vline m2 $x [expr {$top + 0.4}] [drop_end $row.g $net $x]
                via via2 $x [net_track $row.g $net $x]
            }
        } else {
            rect ${type}diffc [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$top - 0.07}]
            rect m1 [expr {$x - 0.15}] [expr {$y0 - 0.05}] [expr {$x + 0.15}] [expr {max($top - 0.07, $y0 + 0.3)}]
            via via1 $x [expr {$y0 + 0.15}]
            if {$net eq $rail_net} {
                vline m2 $x [expr {$y0 + 0.15}] $rail_y($row)
                via via1 $x $rail_y($row)
            } else {
                vline m2 $x [expr {$y0 + 0.15}] [drop_end $row.t $net $x]
                via via2 $x [net_track $row.t $net $x]
            }
        }
    }

    # dummy gates join the terminal beyond them on Metal1
    foreach i [lsearch -all -index 1 $parts dummy] {
        set beyond [lindex $parts [expr {$i == 1 ? 0 : $i + 1}] 2]
        set gate_x [lindex $parts $i 2]
        rect m1 [expr {$beyond - 0.15}] [expr {$y0 - 0.05}] [expr {$beyond + 0.15}] [expr {$top + 0.55}]
        rect m1 $beyond [expr {$top + 0.25}] $gate_x [expr {$top + 0.55}]
    }
}

# Tie strips and n-wells, one a rail group, with the rise to its track
foreach {row islands} $rows {
    set y $rail_y($row)
    foreach group $groups($row) {
        lassign $group rail x0 x1 names
        lassign [split $rail :] type net
        set r0 [expr {$x0 - 0.8}]
        set r1 [expr {$x1 + 0.8}]
        set tie [expr {$type eq "n" ? "ptap" : "ntap"}]
        rect $tie $r0 [expr {$y - 0.25}] $r1 [expr {$y + 0.25}]
        rect m1 $r0 [expr {$y - 0.2}] $r1 [expr {$y + 0.2}]
        rect ${tie}c [expr {$r0 + 0.15}] [expr {$y - 0.08}] [expr {$r1 - 0.15}] [expr {$y + 0.08}]
        if {$type eq "p"} {
            set widest 0
            foreach name $names { set widest [expr {max($widest, [lindex $device($name) 2])}] }
            rect nwell [expr {$r0 - 0.35}] [expr {$y - 0.6}] [expr {$r1 + 0.35}] [expr {$bottom($row) + $widest + 0.4}]
        }
        foreach x [rail_pins $x0 $x1] {
            via via1 $x $y
            vline m2 $x $y [net_track $row.t $net $x]
            via via2 $x [net_track $row.t $net $x]
        }
    }
}

# Metal3 tracks
foreach channel $channels {
    foreach entry $tracks($channel) {
        lassign $entry net x1 x2 level
        hline m3 [track_y $channel $level] $x1 $x2
    }
}

# Metal4 columns, with a Via3 on every track of their net that they cross
foreach column $columns {
    lassign $column net x low high
    set ys {}
    for {set index $low} {$index <= $high} {incr index} {
        set channel [lindex $channels $index]
        foreach entry $tracks($channel) {
            lassign $entry track_net x1 x2 level
            if {$track_net ne $net || $x < $x1 - 0.001 || $x > $x2 + 0.001} continue
            set y [track_y $channel $level]
            via via3 $x $y
            lappend ys $y
        }
    }
    set ys [lsort -real $ys]
    vline m4 $x [lindex $ys 0] [lindex $ys end] 0.15
    set column_ys($net) [list [lindex $ys 0] [lindex $ys end]]
}

# top_a gets a column of its own that ends unconnected, the mirror image of
# top_b's branch down to the sampling clear, so that both plates see both
# controls alike
set x [expr {-($east - $vertical_pitch)}]
lassign $column_ys(top_b) y1 y2
vline m4 $x $y1 $y2 0.15
via via3 $x [net_track pair.g top_a $x]

# Plate crossover on the axis: plate_a climbs on Metal4 and plate_b drops
# on Metal2, over and under the middle vss shield
set low  [track_y pair.g 1]
set mid  [track_y pair.g 2]
set high [track_y pair.g 3]
set c $crossover
via via3 -$c $low
via via3 $c $high
rect m4 [expr {-$c - 0.15}] [expr {$low - 0.15}] [expr {-$c + 0.15}] [expr {$mid + 0.15}]
rect m4 [expr {-$c - 0.15}] [expr {$mid - 0.15}] [expr {$c + 0.15}]  [expr {$mid + 0.15}]
rect m4 [expr {$c - 0.15}]  [expr {$mid - 0.15}] [expr {$c + 0.15}]  [expr {$high + 0.15}]
via via2 -$c $high
via via2 $c $low
rect m2 [expr {-$c - 0.1}] [expr {$mid - 0.1}] [expr {-$c + 0.1}] [expr {$high + 0.15}]
rect m2 [expr {-$c - 0.1}] [expr {$mid - 0.1}] [expr {$c + 0.1}]  [expr {$mid + 0.1}]
rect m2 [expr {$c - 0.1}]  [expr {$low - 0.15}] [expr {$c + 0.1}] [expr {$mid + 0.1}]

# vss fences on Metal2 under the inner vss columns, from the top vss track
# under the pair to the top shield over it, tied to every vss track they
# cross, and joined under that shield. The pair's end fingers are plate_a's,
# and without the fences their gates would couple to both switches'
# controls. The strip under the top shield screens the plates from the tail
# row, whose well reaches farther east than west.
set fence [grid [expr {$east_switch - 2.3}]]
set gate_channel [track_y pair.g 0]
set top_shield [track_y pair.g 4]
foreach x [list -$fence $fence] {
    set ys {}
    foreach channel {pair.t pair.g} {
        foreach entry $tracks($channel) {
            lassign $entry net x1 x2 level
            if {$net eq "vss" && $x >= $x1 && $x <= $x2} { lappend ys [track_y $channel $level] }
        }
    }
    set ys [lsort -real $ys]
    foreach y $ys { if {$y < $gate_channel} { set start $y } }
    vline m2 $x $start $top_shield
    foreach y $ys { if {$y >= $start} { via via2 $x $y } }
}
rect m2 [expr {-$fence - 0.1}] [expr {$top_shield - 0.1}] [expr {$fence + 0.1}] [expr {$top_shield + 0.1}]

# ---------------------------------------------------------------- ports
# Labelled on the first track of each port's net, in the subcircuit's order
foreach net {plate_a plate_b vcm top_a top_b preamp_on strobe decision bias_p vdd vss} {
    foreach channel $channels {
        set entry [lsearch -inline -index 0 $tracks($channel) $net]
        if {$entry ne ""} break
    }
    lassign $entry - x1 - level
    pin $net m3 [expr {$x1 - 0.13}] [track_y $channel $level]
}

# ---------------------------------------------------------------- output
select top cell
puts "comparator: [box width] x [box height] um"
save comparator
gds write comparator.gds
quit -noprompt
