# ============================================================================
# sensor_front.tcl    mirror array, steering switches, bias check, QS and QD
# ============================================================================

# ---------------------------------------------------------------- array order
# Positions from west to east. Unit 0 sits at the centroid of the sixteen
# units (their positions sum to zero about it), the reference beside it, and
# the bias check's copy in the east half. Each end carries a dummy.
set order {
    dummy u1 u2 u3 u4 u5 u6 u7 u8 u0 reference
    u9 u10 u11 u12 u13 u14 check u15 dummy
}

# ---------------------------------------------------------------- geometry (um)
set unit_pitch   6.0
set switch_y     7.0
set strap_y      5.0        ;# ntap strap of the array's well
set gate_y      -3.625      ;# Metal1 gate line along the array
set trunk_y     -4.4        ;# bias_p out to the enable devices

# Metal3 tracks north of the switches: controls first, then sense and dummy
# each between two vdd lines of the same length
array set track_y {
    high_b 8.6  high_d 9.3  enable_b 10.0
    vdd_1 10.7  sense 11.4  vdd_2 12.1  dummy 12.8  vdd_3 13.5
    enable 17.4  high 18.1  copy 18.8  nand 19.5
}

# Logic and the bias check's stack north of the tracks
set ptap_y      14.6
set nmos_y      16.2
set pmos_y      21.2
set ntap_y      23.0
set stack_x     75.5
set stack_y     {20.4 19.2 18.0 16.8 15.6}
set slot_x      119.5
set slot_pitch  1.5
set enable_x    131.0       ;# XMEN; XMPU's drain sits over its drain

# QS below QD, mirrored about the vdd line between sense and dummy
set npn_x      -13.2
set npn_y       {qs 8.0 qd 16.0}
set npn_tap     7.1         ;# collector-base bar, in the device's frame

# Guard ring of substrate ties
set ring {-17.6 -6.5 137.2 24.8}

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

proc place {cell x y {name ""}} {
    select clear
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    if {$name ne ""} { identify $name }
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
    port make
}

proc tap {type x1 x2 y} {
    rect $type $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${type}c [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
}

proc vtap {type x y1 y2} {
    rect $type [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect ${type}c [expr {$x - 0.08}] [expr {$y1 + 0.15}] [expr {$x + 0.08}] [expr {$y2 - 0.15}]
}

# Metal2 from a terminal onto a Metal3 track
proc wire {x from y} {
    vline m2 $x $from $y
    via via2 $x $y
}

# ---------------------------------------------------------------- kit devices
# One cell a device type, size and gate side, with the gate contact on
# Metal1 only. Terminal column, diffusion contact row and gate contact row
# are read back from the generated cell.
proc device {type w l side {extra {}}} {
    global shape
    set name [string map {. p} "sensor_front_${type}_${w}_${l}_$side"]
    if {![info exists shape($name)]} {
        load $name
        box values 0 0 0 0
        set top [expr {$side eq "top"}]
        sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w $w l $l topc $top botc [expr {!$top}] viagate 0 doports 0] $extra]
        box values -30 -30 30 30
        select area [string index $type 0]diffc
        lassign [select bbox] - y1 x2 y2
        box values -30 -30 30 30
        select area pc
        lassign [select bbox] - g1 - g2
        select clear
        set shape($name) [list [expr {$x2 - 0.08}] [expr {($y1 + $y2) / 2}] [expr {($g1 + $g2) / 2}]]
        save $name
        load sensor_front
    }
    return $name
}

# A small device with its gate contact led sideways on Metal1 to a Metal2
# column 0.75 um east (lead 1) or west (lead -1). Returns the west and east
# terminal columns, the gate column, the diffusion's y and the gate's y.
# The contacts of narrow devices grow their Metal1 away from the gate to
# meet Metal1's minimum area.
proc transistor {type w l side x y {lead 1} {name ""}} {
    global shape
    set cell [device $type $w $l $side]
    place $cell $x $y $name
    lassign $shape($cell) terminal diffusion gate
    set sign      [expr {$side eq "top" ? -1 : 1}]
    set diffusion [expr {$y + $diffusion}]
    set gate      [expr {$y + $gate - $sign * 0.02}]
    set column    [expr {$x + $lead * 0.75}]
    rect m1 $x [expr {$gate - 0.105}] [expr {$x + $lead * 0.9}] [expr {$gate + 0.105}]
    via via1 $column $gate
    if {$w < 0.5} {
        foreach offset [list -$terminal $terminal] {
            rect m1 [expr {$x + $offset - 0.15}] [expr {$diffusion - $sign * 0.105}] \
                    [expr {$x + $offset + 0.15}] [expr {$diffusion + $sign * 0.35}]
        }
    }
    return [list [expr {$x - $terminal}] [expr {$x + $terminal}] $column $diffusion $gate]
}

# ---------------------------------------------------------------- top cell
load sensor_front

# ---------------------------------------------------------------- QS and QD
gds readonly true
gds read sensor_front_npn.gds
load sensor_front
foreach {device y} $npn_y {
    place sensor_front_npn $npn_x $y [string toupper "x$device"]

    # Collector to base on Metal1, emitter on Metal2 out to the west ring
    rect m1 [expr {$npn_x + 6.45}] [expr {$y - 1.26}] [expr {$npn_x + $npn_tap + 0.2}] [expr {$y + 1.46}]
    via via1 [expr {$npn_x + $npn_tap}] [expr {$y + 0.1}]
    rect m2 [expr {[lindex $ring 0] - 0.2}] [expr {$y - 0.6}] [expr {$npn_x - 0.8}] [expr {$y + 0.6}]
    via via1 [lindex $ring 0] $y
}

# ---------------------------------------------------------------- mirror array
set unit_cell [device pmos 7 4.5 bottom]
lassign $shape($unit_cell) unit_terminal
set index 0
foreach role $order {
    set x [expr {$index * $unit_pitch}]
    set column($role) $x
    lappend columns $x
    place $unit_cell $x 0 [expr {[string match u* $role] ? "XU[string range $role 1 end]_M1" : ""}]
    set source [expr {$x - $unit_terminal}]
    set drain  [expr {$x + $unit_terminal}]

    # Sources and dummy drains up to the ntap strap
    vline m2 $source 3.4 $strap_y
    via via1 $source $strap_y
    switch -glob -- $role {
        dummy {
            vline m2 $drain 3.4 $strap_y
            via via1 $drain $strap_y
            rect m1 [expr {$source - 0.1}] [expr {$gate_y - 0.08}] [expr {$source + 0.1}] -3.2
            rect m1 [expr {$source - 0.1}] [expr {$gate_y - 0.08}] [expr {$x - 2.1}] [expr {$gate_y + 0.08}]
        }
        reference {
            rect m1 [expr {$drain - 0.1}] [expr {$gate_y - 0.08}] [expr {$drain + 0.1}] -3.2
        }
        check {
            wire $drain 3.4 $track_y(copy)
            set copy_column $drain
        }
        u* { lappend units $role $x }
    }
    incr index
}
set west [lindex $columns 0]
set east [lindex $columns end]

# Gate line over the unit gate contacts; the dummies keep their own
rect m1 [expr {$unit_pitch - 2.18}] [expr {$gate_y - 0.08}] [expr {$east - $unit_pitch + 2.18}] [expr {$gate_y + 0.08}]
set tie [expr {$east - $unit_pitch - 2.0}]
rect m1 [expr {$tie - 0.2}] [expr {$trunk_y - 0.2}] [expr {$tie + 0.2}] $gate_y
via via1 $tie $trunk_y

# ntap strap and the array's well
tap ntap [expr {$west - 2.6}] [expr {$east + 2.6}] $strap_y
rect nwell [expr {$west - 3.3}] -4.2 [expr {$east + 3.3}] 7.9

# ---------------------------------------------------------------- steering switches
# Sense switch west and dummy switch east of each unit's drain, mirrored, so
# that both lines see the same switch. The two sources meet on Metal2 over
# the unit's drain column.
foreach {role x} $units {
    set axis [expr {$x + $unit_terminal}]
    lassign [transistor pmos 0.3 0.13 top [expr {$axis - 0.9}] $switch_y -1] to_sense - sense_gate diffusion gate
    lassign [transistor pmos 0.3 0.13 top [expr {$axis + 0.9}] $switch_y  1] - to_dummy dummy_gate
    vline m2 $axis 3.4 $diffusion
    hline m2 $diffusion [expr {$axis - 0.6}] [expr {$axis + 0.6}] 0.1
    lappend drains x$role $axis

    wire $to_sense $diffusion $track_y(sense)
    wire $to_dummy $diffusion $track_y(dummy)
    lappend reach(sense) $to_sense
    lappend reach(dummy) $to_dummy

    # Unit 0 always feeds QS while enabled; its dummy switch is held off
    if {$role eq "u0"} {
        wire $sense_gate $gate $track_y(enable_b)
        wire $dummy_gate $gate $track_y(vdd_1)
        lappend reach(enable_b) $sense_gate
    } else {
        wire $sense_gate $gate $track_y(high_b)
        wire $dummy_gate $gate $track_y(high_d)
        lappend reach(high_b) $sense_gate
        lappend reach(high_d) $dummy_gate
    }
}

# ---------------------------------------------------------------- sense and dummy
# Both lines and their vdd neighbours span the same length, from the
# diodes to the last switch.
set line_west [expr {$npn_x + $npn_tap}]
set line_east [expr {[lindex [lsort -real $reach(dummy)] end] + 0.2}]
foreach net {sense dummy vdd_1 vdd_2 vdd_3} {
    hline m3 $track_y($net) $line_west $line_east
}
foreach {device net} {qs sense qd dummy} {
    wire $line_west [expr {[dict get $npn_y $device] + 0.1}] $track_y($net)
}

# vdd lines down the west dummy's source column
set source [expr {$west - $unit_terminal}]
vline m2 $source $strap_y $track_y(vdd_3)
foreach net {vdd_1 vdd_2 vdd_3} { via via2 $source $track_y($net) }

# ---------------------------------------------------------------- bias check stack
# Five 0.15/50 um NMOS in series, folded: copy enters the top row at its
# west end, and vss leaves the bottom row at its east end. The gate contact
# covers only the middle of each gate, because the generator's full-length
# contact comes within 0.15 um of the narrow drain and source contacts.
set stack_cell [device nmos 0.15 50 top {polycov 4}]
lassign $shape($stack_cell) stack_terminal stack_diffusion stack_gate
set stack_gate [expr {$stack_gate + 0.02}]
set row 0
foreach y $stack_y {
    place $stack_cell $stack_x $y "XCHECK_MN[incr row]"
    rect m1 [expr {$stack_x - 0.5}] [expr {$y + $stack_gate - 0.105}] [expr {$stack_x + 0.5}] [expr {$y + $stack_gate + 0.105}]
    via via1 $stack_x [expr {$y + $stack_gate}]
    foreach x [list [expr {$stack_x - $stack_terminal}] [expr {$stack_x + $stack_terminal}]] {
        rect m1 [expr {$x - 0.15}] [expr {$y + $stack_diffusion + 0.105}] [expr {$x + 0.15}] [expr {$y + $stack_diffusion - 0.35}]
    }
}
vline m2 $stack_x [expr {[lindex $stack_y end] + $stack_gate}] [expr {[lindex $stack_y 0] + $stack_gate}]
via via2 $stack_x $track_y(enable)
lappend reach(enable) $stack_x
set stack_west [expr {$stack_x - $stack_terminal}]
set stack_east [expr {$stack_x + $stack_terminal}]
foreach {upper lower side} {0 1 east 1 2 west 2 3 east 3 4 west} {
    set x [expr {$side eq "east" ? $stack_east : $stack_west}]
    vline m2 $x [expr {[lindex $stack_y $upper] + $stack_diffusion}] [expr {[lindex $stack_y $lower] + $stack_diffusion}]
}
set y [expr {[lindex $stack_y 0] + $stack_diffusion}]
hline m2 $y [expr {$stack_west - 0.7}] $stack_west 0.1
wire [expr {$stack_west - 0.7}] $y $track_y(copy)
lappend reach(copy) [expr {$stack_west - 0.7}] $copy_column
vline m2 $stack_east [expr {[lindex $stack_y end] + $stack_diffusion}] $ptap_y
via via1 $stack_east $ptap_y

# ---------------------------------------------------------------- logic row
# Inverters for enable_b, high_b and high_d, then the check's NAND and
# output inverter. NMOS gates face up and PMOS gates down, onto the tracks
# between the rows.
set slots {
    {inverter enable   enable_b  0.5 1.0}
    {inverter high     high_b    0.5 1.0}
    {inverter high_b   high_d    0.5 1.0}
    {nand_copy}
    {nand_enable}
    {inverter nand     bias_ok   0.3 0.6}
}
set x $slot_x
foreach slot $slots {
    lassign $slot kind input output nmos pmos
    switch -- $kind {
        inverter {
            lassign [transistor nmos $nmos 0.13 top $x $nmos_y] left right gate n_y n_gate
            lassign [transistor pmos $pmos 0.13 bottom $x $pmos_y] - - - p_y p_gate
            vline m2 $right $n_y $ptap_y
            via via1 $right $ptap_y
            vline m2 $right $p_y $ntap_y
            via via1 $right $ntap_y
            vline m2 $left $n_y $p_y
            if {[info exists track_y($output)] && $track_y($output) < $nmos_y} {
                wire $left $n_y $track_y($output)
                lappend reach($output) $left
            } else {
                set output_column $left
            }
            vline m2 $gate $n_gate $p_gate
            if {$track_y($input) < $nmos_y} {
                wire $gate $p_gate $track_y($input)
            } else {
                via via2 $gate $track_y($input)
            }
            lappend reach($input) $gate
        }
        nand_copy {
            lassign [transistor nmos 0.3 0.13 top $x $nmos_y] left stack_node gate n_y n_gate
            lassign [transistor pmos 0.3 0.13 bottom $x $pmos_y] - right - p_y p_gate
            vline m2 $right $p_y $ntap_y
            via via1 $right $ntap_y
            vline m2 $left $n_y $p_y
            via via2 $left $track_y(nand)
            lappend reach(nand) $left
            vline m2 $gate $n_gate $p_gate
            via via2 $gate $track_y(copy)
            lappend reach(copy) $gate
        }
        nand_enable {
            lassign [transistor nmos 0.3 0.13 top $x $nmos_y] left right gate n_y n_gate
            lassign [transistor pmos 0.3 0.13 bottom $x $pmos_y] p_left p_right - p_y p_gate
            set jog [expr {$n_y - 0.6}]
            vline m2 $stack_node $n_y $jog
            vline m2 $left $n_y $jog
            hline m2 $jog $stack_node $left 0.1
            vline m2 $right $n_y $ptap_y
            via via1 $right $ptap_y
            vline m2 $p_right $p_y $ntap_y
            via via1 $p_right $ntap_y
            wire $p_left $p_y $track_y(nand)
            vline m2 $gate $n_gate $p_gate
            via via2 $gate $track_y(enable)
            lappend reach(enable) $gate
        }
    }
    set x [expr {$x + $slot_pitch}]
}
set logic_east [expr {$x - $slot_pitch + 0.8}]
lappend reach(high) [expr {$x - $slot_pitch}]

# ---------------------------------------------------------------- enable devices
# XMEN below XMPU, both drains on one Metal2 column that carries bias_p
# down the east edge, clear of every switching line, and back west under
# the array to the gate line. Both gates lead west to the enable track.
lassign [transistor nmos 2 0.13 top $enable_x $nmos_y -1 XMEN] bias_column ibias_column gate n_y n_gate
set pull_up [device pmos 0.3 4 bottom]
lassign $shape($pull_up) pull_terminal pull_diffusion pull_gate
set pull_x [expr {$bias_column + $pull_terminal}]
place $pull_up $pull_x $pmos_y XMPU
set pull_gate [expr {$pmos_y + $pull_gate - 0.02}]
rect m1 [expr {$gate - 0.15}] [expr {$pull_gate - 0.105}] [expr {$pull_x + 1.5}] [expr {$pull_gate + 0.105}]
via via1 $gate $pull_gate
vline m2 $gate $n_gate $pull_gate
via via2 $gate $track_y(enable)
lappend reach(enable) $gate
foreach offset {-1 1} {
    rect m1 [expr {$pull_x + $offset * $pull_terminal - 0.15}] [expr {$pmos_y + $pull_diffusion - 0.105}] \
            [expr {$pull_x + $offset * $pull_terminal + 0.15}] [expr {$pmos_y + $pull_diffusion + 0.35}]
}
set pull_vdd [expr {$pull_x + $pull_terminal}]
vline m2 $pull_vdd [expr {$pmos_y + 0.1}] $ntap_y
via via1 $pull_vdd $ntap_y

vline m2 $bias_column $trunk_y [expr {$pmos_y + 0.1}]
hline m2 $trunk_y $tie $bias_column 0.1
vline m2 $ibias_column [expr {[lindex $ring 1] + 0.5}] $n_y

# ---------------------------------------------------------------- tracks
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    hline m3 $track_y($net) [lindex $xs 0] [lindex $xs end]
}

# ---------------------------------------------------------------- ties and ring
tap ptap [expr {$stack_west - 2.0}] [expr {$logic_east + 0.3}] $ptap_y
tap ntap [expr {$slot_x - 0.9}] [expr {$pull_vdd + 0.6}] $ntap_y
rect nwell [expr {$slot_x - 1.3}] [expr {$pmos_y - 1.2}] [expr {$pull_vdd + 1.0}] [expr {$ntap_y + 0.6}]

lassign $ring ring_west ring_south ring_east ring_north
foreach y [list $ring_south $ring_north] {
    tap ptap [expr {$ring_west - 0.25}] [expr {$ring_east + 0.25}] $y
}
foreach x [list $ring_west $ring_east] {
    vtap ptap $x [expr {$ring_south - 0.25}] [expr {$ring_north + 0.25}]
}

# The logic's ptap strip up to the ring, and the logic's ntap strip down
# the east dummy's drain column to the array's strap
set x [expr {$stack_west - 1.6}]
vline m2 $x $ptap_y $ring_north
via via1 $x $ptap_y
via via1 $x $ring_north
set x [expr {$east + $unit_terminal}]
vline m2 $x $strap_y $ntap_y
via via1 $x $ntap_y
rect m1 [expr {$x - 0.2}] [expr {$ntap_y - 0.2}] [expr {$slot_x - 0.8}] [expr {$ntap_y + 0.2}]

# ---------------------------------------------------------------- pins
pin vss     m1 $ring_west $ring_south
pin vdd     m1 [expr {$west - 1.5}] $strap_y
pin ibias   m2 $ibias_column [expr {$ring_south + 0.5}]
pin bias_p  m2 [expr {($tie + $bias_column) / 2}] $trunk_y
pin sense   m3 $line_east $track_y(sense)
pin enable  m3 [lindex [lsort -real $reach(enable)] end] $track_y(enable)
pin high    m3 [lindex [lsort -real $reach(high)] end] $track_y(high)
pin bias_ok m2 $output_column [expr {($nmos_y + $pmos_y) / 2}]

# Unit drains carry their schematic names, so that benches can probe them
foreach {unit x} $drains {
    box values [grid [expr {$x - 0.05}]] 5.95 [grid [expr {$x + 0.05}]] 6.05
    label $unit.drain c m2
}

# ---------------------------------------------------------------- output
select top cell
puts "sensor_front: [box width] x [box height] um"
save sensor_front
gds write sensor_front.gds
quit -noprompt
