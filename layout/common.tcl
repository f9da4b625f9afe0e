# CELL
# Each cell is drawn in a folder of its own under build/layout, because the
# kit's generators name their subcells per session and two cells' subcells
# could share a name. The GDS and LEF go to build/layout.
proc start_cell {name} {
    file mkdir build/layout/$name
    cd build/layout/$name
    foreach old [glob -nocomplain *.mag *.ext] {
        file delete $old
    }
    file delete -force ../$name.gds ../$name.lef ../$name.sim.spice
    drc off
    tech unlock *
    load $name -quiet
}

proc finish_cell {name {netlist false} {lump false}} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts [format "$name size: %.2f x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
    cellname delete (UNNAMED)
    writeall force
    gds write ../$name.gds
    lef write ../$name.lef -hide
    if {$netlist} {
        write_netlist $name $lump
    }
    quit -noprompt
}

# SIMULATION NETLIST
# Magic's extraction of the flattened cell with every capacitance, as
# signoff's own, but with parallel devices of one size merged into one
# device with m. In a block whose units each have their own nodes only the
# shorted dummies are parallel, so they become one device of each size,
# which ngspice evaluates once instead of once a dummy. The flattened cell
# also gives hundreds of capacitors of exactly 0 F, which kept ngspice's
# time step near 1 ns in the open-electrode run, so capacitors under 1 aF
# are left out. A merged device also gets mult=m, the kit's count of
# parallel devices in its mismatch term, so its random spread is that of
# one device of the whole width, as in the schematic, rather than that of
# one finger. Written after the GDS and LEF, to build/layout/NAME.sim.spice.
#
# With lump set, every capacitor on a node that is not a port is moved to
# VSS at its full value on each of its nodes that is not a supply. A
# coupling capacitor between two unit nodes of a long chain makes fill-in
# in ngspice's matrix, and the string's 1,900 of them tripled the time of
# each run; to ground, the coupling is counted at least as heavily as a
# quiet neighbour gives it. Couplings between two ports are kept.
proc write_netlist {name {lump false}} {
    cellname rename $name ${name}_drawn
    flatten $name
    load $name
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0.001
    ext2spice merge conservative
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o ../$name.sim.spice
    set file [open ../$name.sim.spice r]
    set text [read $file]
    close $file
    regsub -all -line {( M=([0-9]+))$} $text {\1 mult=\2} text
    if {$lump} {
        set text [lump_to_ground $text]
    }
    set file [open ../$name.sim.spice w]
    puts -nonewline $file $text
    close $file
}

# Magic writes each node's capacitance to the substrate with a trailing
# FLOATING comment; those already end on VSS and are kept as written.
proc lump_to_ground {text} {
    regexp -line {^\.subckt \S+ (.*)$} $text -> ports
    set kept {}
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^C\S+ (\S+) (\S+) (\S+)$} $line -> node_a node_b value]} {
            if {[string match .ends* $line]} {
                foreach node [lsort [array names lumped]] {
                    lappend kept "CL[incr count] $node VSS $lumped($node)f"
                }
            }
            lappend kept $line
            continue
        }
        if {$node_a in $ports && $node_b in $ports} {
            lappend kept $line
            continue
        }
        set femto [expr {[string map {f e-15 p e-12 a e-18} $value] * 1e15}]
        foreach node [list $node_a $node_b] {
            if {$node ni {VSS VDD}} {
                set lumped($node) [expr {[info exists lumped($node)] ? $lumped($node) + $femto : $femto}]
            }
        }
    }
    return [join $kept \n]
}

# UNITS AND VIAS
proc q {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [q $x0] [q $y0] [q $x1] [q $y1]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    box [q [expr {$x - 0.14}]] [q [expr {$y - 0.14}]] [q [expr {$x + 0.14}]] [q [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box [q [expr {$x - 0.16}]] [q [expr {$y - 0.16}]] [q [expr {$x + 0.16}]] [q [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Metal 1 to local interconnect, on a vertical metal 1 stub.
proc mcon {x y} {
    rect li [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    box [q [expr {$x - 0.085}]] [q [expr {$y - 0.085}]] [q [expr {$x + 0.085}]] [q [expr {$y + 0.085}]]
    sky130::mcon_draw vert
}

# Substrate (p) or well (n) tap row, drawn as the kit's guard rings are.
proc tap_row {kind x0 x1 y} {
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect ${kind}sc [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect ${kind}sd $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# CHANNELS
# Horizontal metal 2 tracks at a 0.7 um pitch, counted away from their row. An
# entry "a|b" is one track shared by two nets on opposite sides of an axis.
set track_pitch 0.7

proc channel {name y direction nets} {
    global channels
    set channels($name) [list $y $direction $nets]
}

proc track_y {name net} {
    global channels track_pitch
    lassign $channels($name) y direction nets
    set index 0
    foreach entry $nets {
        if {$net in [split $entry |]} {
            break
        }
        incr index
    }
    if {$index == [llength $nets]} {
        error "net $net has no track in channel $name"
    }
    return [expr {$y + $direction * $index * $track_pitch}]
}

proc channel_edge {name} {
    global channels track_pitch
    lassign $channels($name) y direction nets
    return [expr {$y + $direction * ([llength $nets] - 1) * $track_pitch}]
}

# A vertical metal 1 stub from a device terminal to its track. It ends on the
# terminal side at y, so that a gate stub stays clear of the drain and source.
proc stub {name net x y} {
    global pins
    set track [track_y $name $net]
    if {$track < $y} {
        rect m1 [expr {$x - 0.115}] [expr {$track - 0.16}] [expr {$x + 0.115}] $y
    } else {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$track + 0.16}]
    }
    via1 $x $track
    lappend pins($name,$net) $x
}

# TRANSISTORS
# One finger each, gate contact on top. x is the gate centre and y the bottom
# of the diffusion. The generator centres its cell on the device, so the
# placement is checked against the instance's bounding box.
proc transistor {name type w l x y} {
    set pmos [string match pfet* $type]
    set half [expr {$l / 2.0 + ($pmos ? 0.47 : 0.29)}]
    set below [expr {$pmos ? 0.31 : 0.13}]
    set x0 [expr {$x - $half}]
    set y0 [expr {$y - $below}]
    box [q $x0] [q $y0] [q $x0] [q $y0]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 topc 1 botc 0
    select cell $name
    set placed [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    if {abs([lindex $placed 0] - $x0) > 0.003 || abs([lindex $placed 2] - $x0 - 2 * $half) > 0.003} {
        error "$name placed at $placed, expected left edge $x0"
    }
    set side [expr {$l / 2.0 + 0.145}]
    set pad [expr {$y + $w + ($pmos ? 0.32 : 0.275)}]
    return [list [expr {$x - $side}] $pad [expr {$x + $side}]]
}

# DEVICE ROWS
# A row of transistors, each entry {name type w l left gate right x} with x
# the gate centre. A net named "dummy" ties the whole device to the row's tap
# net, and a source or drain net that starts with "~" is local to the row:
# its terminals are joined by a metal 1 strap just under the diffusion
# instead of a track. Returns the row's left and right diffusion edges.
proc device_row {y devices below above tap_net {top_tap ""}} {
    set tap_y [expr {$y - 0.8}]
    set edges {}
    foreach device $devices {
        lassign $device name type w l left gate right x
        set half [expr {$l / 2.0 + ([string match pfet* $type] ? 0.47 : 0.29)}]
        lappend edges [expr {$x - $half}] [expr {$x + $half}]
        lassign [transistor $name $type $w $l $x $y] x_left pad x_right
        if {$gate eq "dummy"} {
            rect m1 [expr {$x_left - 0.115}] [expr {$y + $w - 0.5}] [expr {$x_right + 0.115}] [expr {$pad + 0.115}]
            stub $below $tap_net $x_left [expr {$y + 0.1}]
            mcon $x_left $tap_y
            if {$top_tap ne ""} {
                rect m1 [expr {$x_right - 0.115}] $pad [expr {$x_right + 0.115}] [expr {$top_tap + 0.2}]
                mcon $x_right $top_tap
            }
            continue
        }
        foreach {net x_net} [list $left $x_left $right $x_right] {
            if {[string index $net 0] eq "~"} {
                lappend straps($net) $x_net
                continue
            }
            stub $below $net $x_net [expr {$y + 0.1}]
            if {$net eq $tap_net} {
                mcon $x_net $tap_y
            }
        }
        stub $above $gate $x $pad
    }
    foreach net [array names straps] {
        foreach x_net $straps($net) {
            rect m1 [expr {$x_net - 0.115}] [expr {$y - 0.45}] [expr {$x_net + 0.115}] [expr {$y + 0.1}]
        }
        rect m1 [expr {[tcl::mathfunc::min {*}$straps($net)] - 0.115}] [expr {$y - 0.45}] \
            [expr {[tcl::mathfunc::max {*}$straps($net)] + 0.115}] [expr {$y - 0.17}]
    }
    return [list [tcl::mathfunc::min {*}$edges] [tcl::mathfunc::max {*}$edges]]
}

# Tap rows below a device row at y and above it at top_tap.
proc tap_rows {kind x_low x_high y top_tap} {
    tap_row $kind [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] [expr {$y - 0.8}]
    tap_row $kind [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] $top_tap
}

# Track lists for a row of devices entered as device_row takes them: the
# source and drain nets with the tap net first, and the gate nets.
proc row_nets {devices tap_net} {
    set below [list $tap_net]
    set above {}
    foreach device $devices {
        lassign $device name type w l left gate right
        if {$gate eq "dummy"} {
            continue
        }
        foreach net [list $left $right] {
            if {[string index $net 0] ne "~" && $net ni $below} {
                lappend below $net
            }
        }
        if {$gate ni $above} {
            lappend above $gate
        }
    }
    return [list $below $above]
}

# Left to right from the left diffusion edge x; returns the placed devices
# and the right edge.
proc lay_out {x gap devices} {
    set placed {}
    foreach device $devices {
        set half [expr {[lindex $device 3] / 2.0 + 0.29}]
        lappend placed [concat $device [expr {$x + $half}]]
        set x [expr {$x + 2 * $half + $gap}]
    }
    return [list $placed [expr {$x - $gap}]]
}

# Pairs outwards from the axis, the first pair's inner edges start from the
# axis; returns the placed devices and the outer offset.
proc mirror_pairs {axis start gap pairs} {
    set placed {}
    set offset $start
    foreach pair $pairs {
        lassign $pair left right
        set half [expr {[lindex $right 3] / 2.0 + 0.29}]
        set offset [expr {$offset + $half}]
        lappend placed [concat $left [expr {$axis - $offset}]] [concat $right [expr {$axis + $offset}]]
        set offset [expr {$offset + $half + $gap}]
    }
    return [list $placed [expr {$offset - $gap}]]
}

# COMMON-CENTROID ROWS AND UNIT ARRAYS
# A common-centroid row of identical units from a pattern of keys, where the
# dictionary units gives each key's {left gate right} nets. The pattern is
# given for the left half, and the right half is its mirror image with every
# unit flipped, so every key has its centroid and its drain orientations
# balanced about the row's centre. A dummy of the same size closes each end.
proc centroid_row {prefix type w l half_pattern units} {
    set devices [list [list ${prefix}_dummy_left $type $w $l dummy dummy dummy]]
    set position 0
    foreach side {left right} {
        if {$side eq "right"} {
            set half_pattern [lreverse $half_pattern]
        }
        foreach key $half_pattern {
            lassign [dict get $units $key] left gate right
            if {$side eq "right"} {
                lassign [list $right $left] left right
            }
            lappend devices [list ${prefix}_${key}_$position $type $w $l $left $gate $right]
            incr position
        }
    }
    lappend devices [list ${prefix}_dummy_right $type $w $l dummy dummy dummy]
    return $devices
}

# An array of units in a ring of dummy units, its rows given as seen, top
# row first, and drawn upwards from above y_next. unit_devices is called
# with a unit's name and its label ("-" for a dummy) and returns the unit's
# devices, the tallest height um wide. Every row has a tap row under and
# over it, so no diffusion up to 28 um tall is 15 um from a tap. Returns the
# array's left and right diffusion edges, the bottom and top rows' y and the
# top of its last channel.
proc unit_array {prefix rows unit_devices height tap_net kind gap y_next} {
    global track_pitch x_start
    set ring [lrepeat [expr {[llength [lindex $rows 0]] + 2}] -]
    set patterns [list $ring]
    foreach pattern [lreverse $rows] {
        lappend patterns [list - {*}$pattern -]
    }
    lappend patterns $ring
    set row 0
    foreach pattern $patterns {
        set devices {}
        set column 0
        foreach unit $pattern {
            lappend devices {*}[{*}$unit_devices ${prefix}_${row}_$column $unit]
            incr column
        }
        lassign [row_nets $devices $tap_net] below above
        set y [expr {$y_next + 1.0 + 1.6 + [llength $below] * $track_pitch}]
        if {$row == 0} {
            set y_bottom $y
        }
        set top_tap [expr {$y + $height + 0.85}]
        channel ${prefix}${row}_sd [expr {$y - 1.6}] -1 $below
        channel ${prefix}${row}_gate [expr {$y + $height + 1.6}] 1 $above
        lassign [lay_out $x_start $gap $devices] placed
        lassign [device_row $y $placed ${prefix}${row}_sd ${prefix}${row}_gate $tap_net $top_tap] x_low x_high
        tap_rows $kind $x_low $x_high $y $top_tap
        set y_next [expr {[llength $above] > 0 ? [channel_edge ${prefix}${row}_gate] : $top_tap}]
        incr row
    }
    return [list $x_low $x_high $y_bottom $y $y_next]
}

# SPINES
# Nets that leave a channel go on a vertical metal 3 spine at spine_x(net).
proc spines {nets x pitch} {
    global spine_x
    foreach net $nets {
        set spine_x($net) $x
        set x [expr {$x + $pitch}]
    }
    return $x
}

# Draws every channel's metal 2 tracks from the stubs collected in pins, and
# the metal 3 spines that join them.
proc route_tracks {} {
    global pins spine_x spine_y label_y
    foreach key [lsort [array names pins]] {
        lassign [split $key ,] name net
        set y [track_y $name $net]
        set xs $pins($key)
        if {[info exists spine_x($net)]} {
            lappend xs $spine_x($net)
            via2 $spine_x($net) $y
            lappend spine_y($net) $y
        } elseif {[incr local($net)] > 1} {
            error "net $net leaves its channel but has no spine"
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
    }
    foreach net [lsort [array names spine_x]] {
        if {![info exists spine_y($net)]} {
            error "spine $net has no track"
        }
        set x $spine_x($net)
        set low [expr {[tcl::mathfunc::min {*}$spine_y($net)] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.3}]
        rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        set label_y($net) [expr {($low + $high) / 2.0}]
    }
}

# PORTS
# Labelled on their spines, numbered in the schematic's order.
proc label_ports {nets} {
    global spine_x label_y
    set index 0
    foreach net $nets {
        incr index
        set x $spine_x($net)
        box [q [expr {$x - 0.2}]] [q [expr {$label_y($net) - 0.2}]] [q [expr {$x + 0.2}]] [q [expr {$label_y($net) + 0.2}]]
        label $net c m3
        port make $index
    }
}

# Internal nets named on their spines, without a port, so that a bench can
# read their voltages in the block's extracted netlist.
proc label_nets {nets} {
    global spine_x label_y
    foreach net $nets {
        set x $spine_x($net)
        box [q [expr {$x - 0.2}]] [q [expr {$label_y($net) - 0.2}]] [q [expr {$x + 0.2}]] [q [expr {$label_y($net) + 0.2}]]
        label $net c m3
    }
}

# CHANNEL ROWS
# A row of placed devices with its source and drain channel below and its
# gate channel above, a tap row under it and, for pfets, its n-well, drawn
# upwards from above y_next. The track lists default to row_nets. Returns
# the row's left and right diffusion edges, its y and the top of its gate
# channel.
proc channel_row {name placed tap_net kind y_next {below {}} {above {}}} {
    global track_pitch
    lassign [row_nets $placed $tap_net] below_nets above_nets
    if {$below eq ""} {
        set below $below_nets
    }
    if {$above eq ""} {
        set above $above_nets
    }
    set height [tcl::mathfunc::max {*}[lmap device $placed {lindex $device 2}]]
    set y [expr {$y_next + 1.0 + 1.6 + ([llength $below] - 1) * $track_pitch}]
    channel ${name}_sd [expr {$y - 1.6}] -1 $below
    channel ${name}_gate [expr {$y + $height + 1.2}] 1 $above
    lassign [device_row $y $placed ${name}_sd ${name}_gate $tap_net] x_low x_high
    tap_row $kind [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] [expr {$y - 0.8}]
    if {$kind eq "n"} {
        rect nwell [expr {$x_low - 1.2}] [expr {$y - 1.3}] [expr {$x_high + 1.2}] [expr {$y + $height + 0.6}]
    }
    return [list $x_low $x_high $y [channel_edge ${name}_gate]]
}
