source [file join [file dirname [info script]] common.tcl]
start_cell pga_string

# STRING GEOMETRY
# One array of identical 5.73 um units drawn by the kit's generator, 16
# columns of 25 units for each half and a ring of dummy units. The P half
# lies left of the axis and the N half is its mirror image. From the centre
# tap at the top of the two middle columns each half runs as a serpentine
# outwards, so both halves see the same neighbours, and the last column
# keeps two spare dummy places at its far end.
set unit_l 3.19
set rows 25
set columns 16
set half_units 398
set pitch_x 6.21
set pitch_y 7.87
set array_columns [expr {2 * $columns + 2}]
set array_rows [expr {$rows + 2}]
set array_width [expr {($array_columns - 1) * $pitch_x + 5.73 + 1.13}]
set axis 130.0
set taps {10 TP4 TN4 25 TP3 TN3 63 TP2 TN2 158 TP1 TN1 398 OUTP OUTN}

# Unit pitch and the first unit's centre, 3.43 um and 4.24 um inside the
# array's fixed box, are the generator's for l = 3.19 um.
proc column_x {side column} {
    global axis pitch_x
    return [expr {$axis + $side * (3.105 + $column * $pitch_x)}]
}

proc row_y {row} {
    global y_array pitch_y
    return [expr {$y_array + 4.24 + $row * $pitch_y}]
}

# Column and row of unit k of a half, counted from the centre tap, and
# whether its inner head (towards the centre tap) is its top head.
proc unit_place {k} {
    global rows
    set column [expr {$k / $rows}]
    set position [expr {$k % $rows}]
    if {$column % 2 == 0} {
        return [list $column [expr {$rows - $position}] 1]
    }
    return [list $column [expr {1 + $position}] 0]
}

# SWITCHES AND LOGIC INPUTS
# The tap switches of each half in one row under it, in tap order from the
# axis outwards, mirrored; the logic inputs between them on the axis.
set n_devices {}
set p_devices {}
foreach step {0 1 2 3 4} tap {OUTP TP1 TP2 TP3 TP4} {
    lappend n_devices [list xsp${step}_n nfet_01v8_lvt 4 0.15 $tap ON$step FBP]
    lappend p_devices [list xsp${step}_p pfet_01v8_lvt 16 0.35 $tap OFF$step FBP]
}
foreach step {0 1 2 3 4} {
    lappend n_devices [list xl${step}_n1 nfet_01v8 1 0.15 OFF$step G$step VSS]
    lappend n_devices [list xl${step}_n2 nfet_01v8 1 0.15 VSS OFF$step ON$step]
    lappend p_devices [list xl${step}_p1 pfet_01v8 2 0.15 OFF$step G$step VDD]
    lappend p_devices [list xl${step}_p2 pfet_01v8 2 0.15 VDD OFF$step ON$step]
}
foreach step {4 3 2 1 0} tap {TN4 TN3 TN2 TN1 OUTN} {
    lappend n_devices [list xsn${step}_n nfet_01v8_lvt 4 0.15 FBN ON$step $tap]
    lappend p_devices [list xsn${step}_p pfet_01v8_lvt 16 0.35 FBN OFF$step $tap]
}

# Tracks shared by the two halves' nets, each on its own side of the axis.
set shared {FBP|FBN OUTP|OUTN TP1|TN1 TP2|TN2 TP3|TN3 TP4|TN4}
set selects {ON0 ON1 ON2 ON3 ON4 OFF0 OFF1 OFF2 OFF3 OFF4}
set gates {G0 G1 G2 G3 G4}

# SPINES
# The taps rise on spines over their own columns, FBP and FBN drop to the
# lead capacitors, and the select nets share spines right of the axis.
foreach {k p_tap n_tap} $taps {
    lassign [unit_place [expr {$k - 1}]] column
    if {$k % $rows == 0} {
        set column [expr {$column + 1}]
    }
    set spine_x($p_tap) [column_x -1 $column]
    set spine_x($n_tap) [column_x 1 $column]
}
set cap_offset 70.0
set spine_x(FBP) [expr {$axis - $cap_offset}]
set spine_x(FBN) [expr {$axis + $cap_offset}]
spines [list VDD VSS {*}$gates {*}$selects] [expr {$axis + 18.0}] 0.9

# ROWS
set gap 1.2
set y_cap 1.0
set cap_size 23.4
set n_sd_nets [list VSS {*}$shared {*}$selects]
set y_n [expr {$y_cap + $cap_size + 3.0 + 1.6 + ([llength $n_sd_nets] - 1) * $track_pitch}]
channel n_sd [expr {$y_n - 1.6}] -1 $n_sd_nets
channel n_gate [expr {$y_n + 4 + 1.6}] 1 [list {*}$selects {*}$gates]
lassign [lay_out 0 $gap $n_devices] placed width
lassign [lay_out [expr {$axis - $width / 2.0}] $gap $n_devices] placed
lassign [device_row $y_n $placed n_sd n_gate VSS] x_low x_high
tap_rows p $x_low $x_high $y_n [expr {$y_n + 4 + 0.85}]

set p_sd_nets [list VDD {*}$shared {*}$selects]
set y_p [expr {[channel_edge n_gate] + 1.5 + 1.6 + ([llength $p_sd_nets] - 1) * $track_pitch}]
channel p_sd [expr {$y_p - 1.6}] -1 $p_sd_nets
channel p_gate [expr {$y_p + 16 + 1.6}] 1 [list VSS {*}$gates {*}$selects]
lassign [lay_out 0 $gap $p_devices] placed width
lassign [lay_out [expr {$axis - $width / 2.0}] $gap $p_devices] placed
lassign [device_row $y_p $placed p_sd p_gate VDD] x_low x_high
set p_top_tap [expr {$y_p + 16 + 0.85}]
tap_rows n $x_low $x_high $y_p $p_top_tap
rect nwell [expr {$x_low - 1.2}] [expr {$y_p - 1.3}] [expr {$x_high + 1.2}] [expr {$p_top_tap + 0.5}]

# RESISTOR ARRAY
# Placed from its lower left corner; the generator's guard ring lies on the
# array's fixed bounding box, and its well reaches 0.265 um beyond.
set y_array [expr {[channel_edge p_gate] + 3.0}]
set x_array [expr {$axis - $array_width / 2.0}]
box [q $x_array] [q $y_array] [q $x_array] [q $y_array]
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xr l $unit_l nx $array_columns m $array_rows guard 1
select cell xr
lassign [lmap value [box values] {expr {$value / 200.0}}] ax0 ay0 ax1 ay1
select clear
if {abs($ax0 + 0.265 - $x_array) > 0.003 || abs($ay0 + 0.265 - $y_array) > 0.003 || abs($ax1 - 0.265 - $x_array - $array_width) > 0.003} {
    error "array placed at $ax0 $ay0 $ax1 $ay1"
}

# Metal 1 over a unit's top (1) or bottom (0) head, as y limits.
proc head {row top} {
    set y [row_y $row]
    if {$top} {
        return [list [expr {$y + 1.545}] [expr {$y + 3.645}]]
    }
    return [list [expr {$y - 3.645}] [expr {$y - 1.545}]]
}

# STRING WIRING
foreach side {-1 1} {
    for {set k 1} {$k < $half_units} {incr k} {
        lassign [unit_place [expr {$k - 1}]] column_before row_before
        lassign [unit_place $k] column row inner_top
        set x [column_x $side $column]
        if {$column == $column_before} {
            set low [expr {min($row, $row_before)}]
            rect m1 [expr {$x - 2.845}] [expr {[row_y $low] + 1.545}] [expr {$x + 2.845}] [expr {[row_y [expr {$low + 1}]] - 1.545}]
        } else {
            set x_before [column_x $side $column_before]
            lassign [head $row $inner_top] y0 y1
            rect m1 [expr {min($x, $x_before) - 2.0}] $y0 [expr {max($x, $x_before) + 2.0}] $y1
        }
    }
}

# Centre tap across the axis.
lassign [head $rows 1] y0 y1
rect m1 [column_x -1 0] $y0 [column_x 1 0] $y1
set y_cms [expr {($y0 + $y1) / 2.0}]

# DUMMIES
# Every dummy unit is shorted by metal 1 over its length, and the ring of
# dummies is tied to the guard ring and ground.
set x_left [column_x -1 $columns]
set x_right [column_x 1 $columns]
foreach x [list $x_left $x_right] {
    rect m1 [expr {$x - 2.845}] [expr {[row_y 0] - 3.645}] [expr {$x + 2.845}] [expr {[row_y [expr {$rows + 1}]] + 3.645}]
}
foreach row [list 0 [expr {$rows + 1}]] {
    rect m1 [expr {$x_left - 2.845}] [expr {[row_y $row] - 3.645}] [expr {$x_right + 2.845}] [expr {[row_y $row] + 3.645}]
}
lassign [unit_place [expr {$half_units - 1}]] last_column last_row
foreach side {-1 1} {
    set x [column_x $side $last_column]
    rect m1 [expr {$x - 2.845}] [expr {[row_y [expr {$last_row + 1}]] - 3.645}] [expr {$x + 2.845}] [expr {[row_y [expr {$rows + 1}]] + 3.645}]
}
rect m1 [expr {$x_left - 2.845}] [expr {$y_array - 0.145}] [expr {$x_right + 2.845}] [expr {[row_y 0] - 3.0}]
for {set column 0} {$column <= $columns} {incr column} {
    foreach side {-1 1} {
        mcon [column_x $side $column] $y_array
    }
}
foreach side {-1 1} {
    set x [expr {$axis + $side * 50.0}]
    stub p_gate VSS $x $y_array
}

# TAPS
# Each tap leaves its joint, or the outer head at a turn or at the string's
# end, on metal 3 straight down its column's spine.
foreach {k p_tap n_tap} $taps {
    lassign [unit_place [expr {$k - 1}]] column_before row_before inner_before
    foreach side {-1 1} net [list $p_tap $n_tap] {
        set x $spine_x($net)
        if {$k == $half_units || $k % $rows == 0} {
            lassign [head $row_before [expr {!$inner_before}]] y0 y1
            set y [expr {($y0 + $y1) / 2.0}]
        } else {
            lassign [unit_place $k] column row
            set y [expr {([row_y $row] + [row_y $row_before]) / 2.0}]
        }
        via1 $x $y
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.9}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via2 $x [expr {$y - 0.6}]
        set tap_y($net) [expr {$y - 0.6}]
    }
}

# LEAD CAPACITORS
# Mirrored under the two halves, bottom plate (FBP, FBN) on the spine that
# drops into it, top plate (OUTP, OUTN) reached on metal 4 from the output's
# spine outside the plate.
foreach side {-1 1} name {xcp xcn} {
    set x_cap [expr {$axis + $side * $cap_offset}]
    box [q [expr {$x_cap - 12.43}]] [q $y_cap] [q [expr {$x_cap - 12.43}]] [q $y_cap]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 23 l 23
    if {$side == 1} {
        select cell $name
        sideways
        select clear
    }
}

# TRACKS, SPINES AND PORTS
route_tracks
foreach net [array names tap_y] {
    set x $spine_x($net)
    rect m3 [expr {$x - 0.2}] [track_y p_sd $net] [expr {$x + 0.2}] [expr {$tap_y($net) + 0.2}]
}
set y_mid [expr {$y_cap + $cap_size / 2.0}]
foreach side {-1 1} fb {FBP FBN} out {OUTP OUTN} {
    set x $spine_x($fb)
    rect m3 [expr {$x - 0.2}] [expr {$y_cap + $cap_size - 1.0}] [expr {$x + 0.2}] [track_y n_sd $fb]
    set x $spine_x($out)
    rect m3 [expr {$x - 0.3}] [expr {$y_mid - 0.6}] [expr {$x + 0.3}] [track_y n_sd $out]
    via3 $x $y_mid
    set x_plate [expr {$axis + $side * ($cap_offset - 5.0)}]
    rect m4 [expr {min($x, $x_plate) - 0.3}] [expr {$y_mid - 1.0}] [expr {max($x, $x_plate) + 0.3}] [expr {$y_mid + 1.0}]
}
via1 $axis $y_cms
rect m2 [expr {$axis - 0.2}] [expr {$y_cms - 0.2}] [expr {$axis + 0.2}] [expr {$y_cms + 0.9}]
via2 $axis [expr {$y_cms + 0.6}]
rect m3 [expr {$axis - 0.3}] [expr {$y_cms + 0.3}] [expr {$axis + 0.3}] [expr {$y_cms + 0.9}]
set spine_x(CMS) $axis
set label_y(CMS) [expr {$y_cms + 0.6}]
label_ports {VDD VSS OUTP OUTN FBP FBN CMS G0 G1 G2 G3 G4}
finish_cell pga_string true true
