# ============================================================================
# capacitor_dac.tcl    common-centroid layout of both capacitor arrays
# ============================================================================

# ---------------------------------------------------------------- switch sizes
# W and L in um, from the table that spice/capacitor_dac_netlist.py reads
set table [open spice/capacitor_dac_switches.txt]
foreach line [split [read $table] \n] {
    set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
    if {[llength $fields] == 0} continue
    if {[llength $fields] != 3} { error "capacitor_dac_switches.txt: bad line '$line'" }
    lassign $fields device w l
    set size($device) [list [expr {double($w)}] [expr {double($l)}]]
}
close $table

# ---------------------------------------------------------------- geometry (um)
set column_pitch    4.2     ;# unit columns of one array
set boundary_pitch  7.2     ;# across an A|B boundary, around a vss shield
set row_pitch       4.0
set line_pitch      0.42    ;# Metal3 bottom-plate lines under a column
set channel_pitch   0.6     ;# Metal3 tracks of the bottom-plate channel
set slot_pitch      1.5     ;# one switch a slot
set frame_margin    1.4     ;# vss frame outside the dummy ring
set bus_offset      6.0     ;# plate buses beyond the dummy rows, kept far
                            ;# from the other array's end units
set balance         9.1     ;# extra width of the plate_b bus
set strap           1.64    ;# TopMetal1 over a column of top plates
set pad             1.1     ;# half of the TopMetal1 pad under a TopVia2

# Metal3 tracks of the switch row, from its south edge
array set track_y {
    down  1.0   up    1.7   mid   2.4   sample_b  3.1   sample_a  3.8
    vrefn 4.5   vrefp 5.2   vmid  5.9
    bus_b 10.2  bus_a 10.9  sense 11.6  bottom   12.3
    sample_a_b 18.6  sample_b_b 19.3  connect_a_b 20.0  connect_b_b 20.7
    short_b    21.4
}
set ptap_y      6.8
set nmos_y      8.5
set pmos_y     15.3
set ntap_y     17.3
set nwell_y    {13.6 17.9}
set channel_y  22.8
set array_y    38.2         ;# centre of the south dummy row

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

proc place {cell x y} {
    select clear
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
}

proc pin {name layer x y {port 1}} {
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
    if {$port} { port make }
}

# Extent of each Metal3 track, grown as wires land on it
proc reach {net x y} {
    global span track
    set track($net) $y
    if {[info exists span($net)]} {
        set span($net) [list [expr {min([lindex $span($net) 0], $x)}] [expr {max([lindex $span($net) 1], $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# ---------------------------------------------------------------- kit devices
load capacitor_dac_unit
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 2 l 2 doports 0}]
save capacitor_dac_unit

# One cell a device type, size and gate side; the gate contact is Metal1
# only, so that the gate leaves sideways to its own Metal2 column. The
# generator moves the contacts of narrow devices, so each cell's terminal
# column, diffusion contact row and gate contact row are read back from it.
proc device {type w l side} {
    global shape
    set name [string map {. p} "capacitor_dac_${type}_${w}_${l}_$side"]
    if {![info exists shape($name)]} {
        load $name
        box values 0 0 0 0
        set top [expr {$side eq "top"}]
        sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w $w l $l topc $top botc [expr {!$top}] viagate 0 doports 0]]
        box values -5 -5 5 5
        select area [string index $type 0]diffc
        lassign [select bbox] - y1 x2 y2
        box values -5 -5 5 5
        select area pc
        lassign [select bbox] - g1 - g2
        select clear
        set shape($name) [list [expr {$x2 - 0.08}] [expr {($y1 + $y2) / 2}] [expr {($g1 + $g2) / 2}]]
        save $name
        load capacitor_dac
    }
    return $name
}

# ---------------------------------------------------------------- placement rule
# Bit of the unit at one array's column (0 to 15) and row (0 to 31). Units
# pair off through the centre. The pair index interleaves column and row
# bits, and its trailing zeros give the bit: bit 8 takes every other pair,
# bit 7 every fourth, and so on, down to the centre pair of bits 0 and 9.
proc unit_bit {column row} {
    set flipped [expr {$row < 16}]
    if {$flipped} {
        set column [expr {15 - $column}]
        set row    [expr {31 - $row}]
    }
    set x [expr {($column + 8) % 16}]
    set y [expr {$row - 16}]
    set index 0
    for {set b 0} {$b < 4} {incr b} {
        set index [expr {$index | ((($x >> $b) & 1) << (2 * $b)) | ((($y >> $b) & 1) << (2 * $b + 1))}]
    }
    if {$index == 0} { return [expr {$flipped ? 9 : 0}] }
    set bit 8
    for {} {($index & 1) == 0} {set index [expr {$index >> 1}]} { incr bit -1 }
    return $bit
}

# Columns run A B B A, so both arrays share one centre
proc column_array {column} { expr {$column % 4 == 0 || $column % 4 == 3 ? "a" : "b"} }
proc local_column {column} { expr {2 * ($column / 4) + ($column % 4 >= 2)} }

# ---------------------------------------------------------------- top cell
load capacitor_dac

set x -2.4
for {set column -1} {$column <= 32} {incr column} {
    set x [expr {$x + ($column % 2 && $column < 32 ? $boundary_pitch : $column_pitch)}]
    set column_x($column) $x
}
for {set row -1} {$row <= 32} {incr row} {
    set row_y($row) [expr {$array_y + ($row + 1) * $row_pitch}]
}
set west  $column_x(-1)
set east  $column_x(32)
set south $row_y(-1)
set north $row_y(32)

# ---------------------------------------------------------------- arrays
for {set column -1} {$column <= 32} {incr column} {
    for {set row -1} {$row <= 32} {incr row} {
        place capacitor_dac_unit $column_x($column) $row_y($row)
    }
}

# Top plates: one TopMetal1 strap a column
for {set column 0} {$column < 32} {incr column} {
    set x $column_x($column)
    rect m6 [expr {$x - $strap / 2}] $row_y(0) [expr {$x + $strap / 2}] $row_y(31)
}

# Bottom plates: a Metal3 line a bit under each column, from its last unit
# down to the south dummy row, where it hops to Metal4 for the channel
set hop $row_y(-1)
set channel_track 0
foreach array {a b} {
    for {set bit 0} {$bit <= 9} {incr bit} {
        set channel($array$bit) [expr {$channel_y + $channel_track * $channel_pitch}]
        incr channel_track
    }
    incr channel_track
}
set spots {}
for {set column 0} {$column < 32} {incr column} {
    set array [column_array $column]
    set bits {}
    for {set row 0} {$row < 32} {incr row} {
        set bit [unit_bit [local_column $column] $row]
        lappend rows($bit) $row
        if {$bit ni $bits} { lappend bits $bit }
    }
    set bits [lsort -integer -decreasing $bits]
    set count [llength $bits]
    foreach bit $bits {
        set x [expr {$column_x($column) + ([lsearch $bits $bit] - ($count - 1) / 2.0) * $line_pitch}]
        foreach row $rows($bit) { lappend spots $x $row_y($row) }
        vline m3 $x $hop $row_y([lindex $rows($bit) end])
        via via3 $x $hop
        vline m4 $x $channel($array$bit) $hop
        via via3 $x $channel($array$bit)
        reach bottom_$array$bit $x $channel($array$bit)
    }
    array unset rows
}

# Metal4 shield on vss over the lines, tied to the dummy plates. Each unit
# rises from its line through a hole in the shield to its own plate, so no
# line is seen by a top plate anywhere in the array.
rect m4 [expr {$west - 1.6}] [expr {$hop + 0.4}] [expr {$east + 1.6}] [expr {$north + 1.6}]
foreach {x y} $spots {
    box values [grid [expr {$x - 0.44}]] [grid [expr {$y - 0.44}]] [grid [expr {$x + 0.44}]] [grid [expr {$y + 0.44}]]
    erase m4
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
    via via4 $x $y
}
foreach column {-1 32} {
    for {set row 0} {$row <= 32} {incr row} { via via4 $column_x($column) $row_y($row) }
}

# Dummy ring: both plates on a vss frame of Metal5 and TopMetal1
set outer [expr {1.6 + $frame_margin}]
set depth [expr {$bus_offset + 1.8}]
foreach layer {m5 m6} inner {1.6 0.82} {
    rect $layer [expr {$west - $outer}] [expr {$south - $depth}] [expr {$east + $outer}] [expr {$south + $inner}]
    rect $layer [expr {$west - $outer}] [expr {$north - $inner}] [expr {$east + $outer}] [expr {$north + $depth + $balance}]
    rect $layer [expr {$west - $outer}] $south [expr {$west + $inner}] $north
    rect $layer [expr {$east - $inner}] $south [expr {$east + $outer}] $north
}
set frame_via [expr {1.6 + $frame_margin / 2}]
foreach x [list [expr {$west - $frame_via}] [expr {$east + $frame_via}]] {
    foreach y [list [expr {$south - $frame_via}] [expr {$north + $frame_via}]] {
        via via5 $x $y 0.31
    }
}

# The frame's Metal5 also covers the channel, which would otherwise lie
# open to the plate_a bus above the south frame.
rect m5 [expr {$west - $outer}] [expr {$channel_y - 0.6}] [expr {$east + $outer}] [expr {$south - $depth}]

# Shields on vss between A and B: TopMetal1 between their straps, and
# Metal5 between their bottom plates. Units of the same bit face each other
# across every boundary, and their plates would otherwise couple the bottom
# nets of A and B.
for {set column 1} {$column < 32} {incr column 2} {
    set x [expr {($column_x([expr {$column - 1}]) + $column_x($column)) / 2}]
    rect m6 [expr {$x - $strap / 2}] $south [expr {$x + $strap / 2}] $north
    rect m5 [expr {$x - 1.4}] $south [expr {$x + 1.4}] $north
    rect m3 [expr {$x - 0.5}] [expr {$row_y(0) - 0.5}] [expr {$x + 0.5}] [expr {$row_y(31) + 0.5}]
    for {set row 0} {$row < 32} {incr row 4} { via via3 $x $row_y($row) }
}

# Metal3 on vss between the channel tracks of A and of B, tied up to the
# Metal5 over the channel at both ends
set y [expr {$channel_y + 10 * $channel_pitch}]
hline m3 $y $west $east 0.1
foreach x [list $west $east] {
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 $x $y
    via via4 $x $y
}

# Plate buses: TopMetal2 over the vss frame, plate_a's on the south side
# and plate_b's on the north, so that neither crosses the other. Each column
# pair of an array joins on a TopMetal1 pad at both end rows and steps up
# through one TopVia2 onto its bus. The pad at the far end carries no via.
# It is there so that the end units of every column see the same metal at
# both ends, which would otherwise set bit 7 apart from bit 8.
array set plate {a {0 -1} b {31 1}}
for {set column 0} {$column < 32} {} {
    set last  [expr {$column == 0 || $column == 31 ? $column : $column + 1}]
    set array [column_array $column]
    lassign $plate($array) row side
    set x [expr {($column_x($column) + $column_x($last)) / 2}]
    foreach end {0 31} {
        set y $row_y($end)
        rect m6 [expr {$column_x($column) - $pad}] [expr {$y - $pad}] [expr {$column_x($last) + $pad}] [expr {$y + $pad}]
    }
    set y $row_y($row)
    set bus [expr {$y + $side * ($row_pitch + $bus_offset)}]
    via via6 $x $y 0.95
    rect m7 [expr {$x - 1.0}] [expr {$y - $side}] [expr {$x + 1.0}] $bus
    reach plate_$array $x $bus
    set column [expr {$last + 1}]
}

# Both edge columns belong to A and see the dummy ring, so plate_a has more
# capacitance to vss than plate_b. The plate_b bus is widened outward over
# the frame until both arrays scale their bottom plates alike, because the
# difference offsets each conversion by several LSB.
foreach array {a b} {
    lassign $span(plate_$array) x1 x2
    set outward [expr {$array eq "b" ? 1.0 + $balance : 1.0}]
    rect m7 [expr {$x1 - 1.0}] [expr {$track(plate_$array) - 1.0}] [expr {$x2 + 1.0}] [expr {$track(plate_$array) + $outward}]
    pin plate_$array m7 [expr {$x1 - 0.5}] $track(plate_$array)
}

# ---------------------------------------------------------------- switch row
# Slots from west to east: bits 8 to 0 and 9, each with array A's slice and
# then B's, then the bus switches, the short and the control inverters.
set slots {}
foreach bit {8 7 6 5 4 3 2 1 0 9} {
    foreach array {a b} {
        foreach path [expr {$bit == 8 ? {0 1} : {0}}] {
            foreach kind [expr {$bit == 9 ? {sample mid} : {sample mid up down}}] {
                lappend slots [list $kind $array $bit $path]
            }
        }
    }
}
lappend slots {connect a} {connect b} {short} \
    {inverter sample_a} {inverter sample_b} {inverter connect_a} {inverter connect_b} {inverter short}
set row_west [expr {($west + $east - [llength $slots] * $slot_pitch) / 2}]
set row_east [expr {$row_west + [llength $slots] * $slot_pitch}]

# A device, with its gate contact led sideways on Metal1 to a Metal2 column
# 0.75 um east. Returns the columns of drain and source, the gate column,
# the diffusion's y and the gate's y. The lead sits 0.02 um beyond the
# contact to keep 0.18 um from the diffusion contacts, and the Metal1 of
# those contacts grows away from the gate where the device is too narrow
# for Metal1's area.
proc transistor {device side x y} {
    global shape size
    set type [lindex [split $device _] end]
    lassign $size($device) w l
    set name [device $type $w $l $side]
    place $name $x $y
    lassign $shape($name) terminal diffusion gate
    set sign      [expr {$side eq "top" ? -1 : 1}]
    set diffusion [expr {$y + $diffusion}]
    set gate      [expr {$y + $gate - $sign * 0.02}]
    rect m1 $x [expr {$gate - 0.105}] [expr {$x + 0.9}] [expr {$gate + 0.105}]
    via via1 [expr {$x + 0.75}] $gate
    if {$w < 0.5} {
        foreach column [list -$terminal $terminal] {
            rect m1 [expr {$x + $column - 0.15}] [expr {$diffusion - $sign * 0.105}] \
                    [expr {$x + $column + 0.15}] [expr {$diffusion + $sign * 0.35}]
        }
    }
    return [list [expr {$x - $terminal}] [expr {$x + $terminal}] [expr {$x + 0.75}] $diffusion $gate]
}

# Metal2 from a terminal onto a Metal3 track
proc wire {x from net y} {
    vline m2 $x $from $y
    via via2 $x $y
    reach $net $x $y
}

# Transmission gate between two Metal3 tracks, NMOS below and PMOS above,
# with its two gates on the control track and its complement's
proc pass_gate {switch x left_net left_track right_net right_track control control_y} {
    global nmos_y pmos_y track_y
    lassign [transistor ${switch}_nmos bottom $x $nmos_y] left right gate n_y n_gate
    lassign [transistor ${switch}_pmos top $x $pmos_y] - - - p_y p_gate
    vline m2 $left $n_y $p_y
    vline m2 $right $n_y $p_y
    via via2 $left $track_y($left_track)
    reach $left_net $left $track_y($left_track)
    via via2 $right $track_y($right_track)
    reach $right_net $right $track_y($right_track)
    wire $gate $n_gate $control $control_y
    wire $gate $p_gate ${control}_b $track_y(${control}_b)
    return [list $left $gate]
}

# Levels of the local control tracks
array set level {connect_a mid connect_b up short down}

set x [expr {$row_west + $slot_pitch / 2}]
foreach slot $slots {
    lassign $slot kind array bit path
    switch -- $kind {
        sample {
            lassign [pass_gate sample $x slice_$array$bit bottom bus_$array bus_$array \
                sample_$array $track_y(sample_$array)] left
            if {![info exists drop(sample_$array)]} { set drop(sample_$array) $left }
        }
        mid - up - down {
            lassign [transistor reference_nmos bottom $x $nmos_y] left right gate n_y n_gate
            set reference [dict get {a {mid vmid up vrefp down vrefn} b {mid vmid up vrefn down vrefp}} $array $kind]
            wire $right $n_y $reference $track_y($reference)
            wire $gate $n_gate $kind$bit $track_y($kind)
            if {$array eq "a" && $path == 0} { set drop($kind$bit) $left }
            if {$kind eq "mid" && $path == 0} {
                wire $left $n_y bottom_$array$bit $channel($array$bit)
            }
            wire $left $n_y slice_$array$bit $track_y(bottom)
        }
        connect {
            lassign [pass_gate bus $x sense sense bus_$array bus_$array \
                connect_$array $track_y($level(connect_$array))] - gate
            set drop(connect_$array) $gate
        }
        short {
            lassign [pass_gate short $x bus_a bus_a bus_b bus_b short $track_y($level(short))] left
            set drop(short) $left
        }
        inverter {
            set control $array
            lassign [transistor inverter_nmos bottom $x $nmos_y] left right gate n_y n_gate
            lassign [transistor inverter_pmos bottom $x $pmos_y] - - - p_y p_gate
            wire $left $n_y ${control}_b $track_y(${control}_b)
            vline m2 $right $n_y $ptap_y
            via via1 $right $ptap_y
            vline m2 $right $p_y $ntap_y
            via via1 $right $ntap_y
            set y [expr {[info exists level($control)] ? $track_y($level($control)) : $track_y($control)}]
            wire $gate $p_gate $control $y
        }
    }
    set x [expr {$x + $slot_pitch}]
}

# ---------------------------------------------------------------- tracks and supplies
foreach net [array names drop] { reach $net $drop($net) $track($net) }
foreach net [array names span] {
    lassign $span($net) x1 x2
    if {$net in {vmid vrefp vrefn sense}} { set x2 [expr {$row_east + 0.5}] }
    if {$net ni {plate_a plate_b}} { hline m3 $track($net) $x1 $x2 }
}

# Substrate and well ties
set strap_x [expr {$west - 1.6 - $frame_margin / 2}]
foreach {tie contact y x1} [list ptap ptapc $ptap_y [expr {$strap_x - 0.5}] ntap ntapc $ntap_y [expr {$row_west - 0.5}]] {
    set x2 [expr {$row_east + 0.5}]
    rect $tie $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
}
rect nwell [expr {$row_west - 1.0}] [lindex $nwell_y 0] [expr {$row_east + 1.0}] [lindex $nwell_y 1]

# vss from the substrate ties up to the frame of the dummy ring
foreach layer {m2 m3 m4} { rect $layer [expr {$strap_x - 0.3}] [expr {$ptap_y - 0.3}] [expr {$strap_x + 0.3}] [expr {$ptap_y + 0.3}] }
foreach type {via1 via2 via3 via4} { via $type $strap_x $ptap_y }
rect m5 [expr {$strap_x - 0.5}] [expr {$ptap_y - 0.3}] [expr {$strap_x + 0.5}] $south

# ---------------------------------------------------------------- pins and labels
foreach net [array names drop] {
    vline m2 $drop($net) 0.15 $track($net)
    via via2 $drop($net) $track($net)
    pin $net m2 $drop($net) 0.1
}
foreach net {vmid vrefp vrefn sense} { pin $net m3 $row_east $track($net) }
pin vss m1 $row_east $ptap_y
pin vdd m1 $row_east $ntap_y
foreach net [array names track -regexp {^(bus_.|bottom_..)$}] {
    pin $net m3 [expr {[lindex $span($net) 0] - 0.1}] $track($net) 0
}

# ---------------------------------------------------------------- output
select top cell
puts "capacitor_dac: [box width] x [box height] um"
save capacitor_dac
gds write capacitor_dac.gds
quit -noprompt
