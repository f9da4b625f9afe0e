source [file join [file dirname [info script]] common.tcl]

# SHARED CANDIDATES
# A device row from groups of devices, each group {x gap devices} laid out
# from its own left edge, with its source and drain channel below and its
# gate channel above, and tap rows under and over it. The row sits just
# above y_next. Returns the row's left and right diffusion edges, its y,
# its top tap and the top of its gate channel.
proc grouped_row {name groups tap_net kind height y_next} {
    global track_pitch
    set devices {}
    set placed {}
    foreach group $groups {
        lassign $group x gap group_devices
        lappend devices {*}$group_devices
        lappend placed {*}[lindex [lay_out $x $gap $group_devices] 0]
    }
    lassign [row_nets $devices $tap_net] below above
    set y [expr {$y_next + 1.0 + 1.6 + ([llength $below] - 1) * $track_pitch}]
    set top_tap [expr {$y + $height + 0.85}]
    channel ${name}_sd [expr {$y - 1.6}] -1 $below
    channel ${name}_gate [expr {$y + $height + 1.6}] 1 $above
    lassign [device_row $y $placed ${name}_sd ${name}_gate $tap_net $top_tap] x_low x_high
    tap_rows $kind $x_low $x_high $y $top_tap
    return [list $x_low $x_high $y $top_tap [channel_edge ${name}_gate]]
}

# Right edge of a group laid out from x.
proc group_end {x gap devices} {
    return [lindex [lay_out $x $gap $devices] 1]
}

start_cell pga_ota

# SPINES
set x_start [expr {[spines {VDD VSS IB INP INN OUT TAIL MIR STG1 CASC NB D1 D2 S3 S4 ZERO} 1.0 0.9] + 2.0}]

# NMOS ROW
# The mirror loads XM3 and XM4 are two 8/1 units each, ABBA between
# dummies. The standard-threshold devices follow 2 um clear of the lvt
# implant.
set load_units {
    a {MIR MIR S3}
    b {STG1 MIR S4}
}
set loads [centroid_row xm34 nfet_01v8_lvt 8 1 {a b} $load_units]
set second {
    {xm6_1 nfet_01v8 24 0.3 OUT STG1 VSS}
    {xm6_2 nfet_01v8 24 0.3 VSS STG1 OUT}
    {xm11 nfet_01v8 3 10 CASC NB VSS}
    {xm13 nfet_01v8 3 10 VSS NB NB}
}
set second_start [expr {[group_end $x_start 0.62 $loads] + 2.0}]
lassign [grouped_row n [list [list $x_start 0.62 $loads] [list $second_start 0.62 $second]] VSS p 24 0.0] \
    n_low n_high y_n n_top n_next

# MILLER CAPACITOR
# Two units right of the second stage, side by side, so the second stage
# sees the same plate and routing on either. Each top plate (metal 4) is
# ZERO, so the bottom plate's substrate capacitance falls on the output. The
# top plate drops through via 3 below the bottom plate, clear of the MIM
# layer.
channel cap [expr {$n_next + 1.0}] 1 {OUT ZERO}
set cap_next [channel_edge cap]
set y_cap [expr {$cap_next + 4.0}]
set x_cap [expr {[group_end $second_start 0.62 $second] + 4.0}]
set cap_side 28
set cap_pitch [expr {$cap_side + 1.86}]
foreach name {xcca xccb} {
    box [q $x_cap] [q $y_cap] [q $x_cap] [q $y_cap]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_side l $cap_side
    set plate_centre [expr {$x_cap + $cap_pitch / 2.0}]
    set x_top [expr {$plate_centre - 3.0}]
    set x_bottom [expr {$plate_centre + 5.0}]
    rect m4 [expr {$x_top - 0.4}] [expr {$y_cap - 2.2}] [expr {$x_top + 0.4}] [expr {$y_cap + 1.0}]
    via3 $x_top [expr {$y_cap - 1.8}]
    set track [track_y cap ZERO]
    rect m3 [expr {$x_top - 0.2}] [expr {$track - 0.19}] [expr {$x_top + 0.2}] [expr {$y_cap - 1.7}]
    via2 $x_top $track
    lappend pins(cap,ZERO) $x_top
    set track [track_y cap OUT]
    rect m3 [expr {$x_bottom - 0.2}] [expr {$track - 0.19}] [expr {$x_bottom + 0.2}] [expr {$y_cap + 0.5}]
    via2 $x_bottom $track
    lappend pins(cap,OUT) $x_bottom
    set x_cap [expr {$x_cap + $cap_pitch + 4.0}]
}

# RESISTORS
# XR3 and XR4 are two 14 um units of the 1.41 um generator each, ABBA
# between grounded dummies, so both share one centroid; XRZ follows. The
# lower ends of a pair join on metal 1, or on metal 2 across the other pair.
# The channel above clears both the resistors and the Miller plates.
set resistor_pitch 2.4
set rz_length 5.2
set degeneration_length 14
set resistors [list D $degeneration_length VSS A $degeneration_length S3 B $degeneration_length S4 B $degeneration_length VSS A $degeneration_length VSS D $degeneration_length VSS Z $rz_length ZERO]
set y_res [expr {$cap_next + 2.5}]
set pad_low [expr {$y_res + 1.08}]
channel res_low [expr {$cap_next + 1.0}] 1 {STG1}
set longest 0
foreach {kind length top_net} $resistors {
    set longest [expr {max($longest, $length)}]
}
set res_top [expr {max($y_res + $longest + 3.08, $y_cap + $cap_side + 2.0)}]
channel res_high [expr {$res_top + 2.2}] 1 {VSS S3 S4 ZERO}
set position 0
foreach {kind length top_net} $resistors {
    set x0 [expr {$x_start + $position * $resistor_pitch + ($kind eq "Z" ? 1.0 : 0.0)}]
    set centre($position) [expr {$x0 + 0.705}]
    set pad_high [expr {$y_res + $length + 3.08}]
    box [q $x0] [q $y_res] [q $x0] [q $y_res]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xr$position l $length guard 0
    if {$kind eq "D"} {
        rect m1 [expr {$centre($position) - 0.3}] $pad_low [expr {$centre($position) + 0.3}] $pad_high
    }
    stub res_high $top_net $centre($position) $pad_high
    incr position
}
rect m1 $centre(2) [expr {$pad_low - 0.5}] $centre(3) [expr {$pad_low + 0.5}]
foreach x [list $centre(1) $centre(4)] {
    via1 $x $pad_low
}
rect m2 [expr {$centre(1) - 0.25}] [expr {$pad_low - 0.15}] [expr {$centre(4) + 0.25}] [expr {$pad_low + 0.15}]
stub res_low STG1 $centre(6) $pad_low

# INPUT PAIR
# XM1 (A) and XM2 (B) are twenty 25/0.5 units each in one row, ABBA in the
# left half and mirrored in the right, so both share one centroid and every
# drain faces both ways equally. The cascodes XM8 and XM9 are four 25/1
# units each in the same pattern in the row above. Both wells are tied to
# TAIL, and their capacitance to the substrate loads the tail node, so the
# fingers are packed at the least gap that leaves room for the stubs and
# the channels between the rows stay outside the wells.
set pair_units {
    a {D1 INN TAIL}
    b {D2 INP TAIL}
}
set pair [centroid_row xm12 pfet_01v8_lvt 25 0.5 {a b b a a b b a a b b a a b b a a b b a} $pair_units]
lassign [grouped_row pair [list [list $x_start 0.62 $pair]] TAIL n 25 [channel_edge res_high]] \
    pair_low pair_high y_pair pair_top pair_next

set cascode_units {
    a {MIR CASC D1}
    b {STG1 CASC D2}
}
set cascodes [centroid_row xm89 pfet_01v8_lvt 25 1 {a b b a} $cascode_units]
lappend cascodes {xm10 pfet_01v8_lvt 0.6 1 CASC CASC TAIL}
lassign [grouped_row cascode [list [list $x_start 0.62 $cascodes]] TAIL n 25 $pair_next] \
    cascode_low cascode_high y_cascode cascode_top cascode_next
rect nwell [expr {$pair_low - 1.2}] [expr {$y_pair - 1.3}] [expr {$pair_high + 1.2}] [expr {$pair_top + 0.5}]
rect nwell [expr {$cascode_low - 1.2}] [expr {$y_cascode - 1.3}] [expr {$cascode_high + 1.2}] [expr {$cascode_top + 0.5}]

# PMOS MIRROR
# XM0, XM5 and XM7 are 10/1 units (5, 18 and 29), placed symmetrically
# about the diode, with a dummy at each end.
set mirror [list {xdp_left pfet_01v8 10 1 dummy dummy dummy}]
set unit 0
foreach {count name drain} {14 xm7 OUT 9 xm5 TAIL 5 xm0 IB 9 xm5 TAIL 15 xm7 OUT} {
    for {set index 0} {$index < $count} {incr index} {
        if {$unit % 2 == 0} {
            lappend mirror [list ${name}_$unit pfet_01v8 10 1 $drain IB VDD]
        } else {
            lappend mirror [list ${name}_$unit pfet_01v8 10 1 VDD IB $drain]
        }
        incr unit
    }
}
lappend mirror {xm12 pfet_01v8 6 1 NB IB VDD} {xdp_right pfet_01v8 10 1 dummy dummy dummy}
lassign [grouped_row p [list [list $x_start 1.0 $mirror]] VDD n 10 $cascode_next] \
    p_low p_high y_p p_top p_next
rect nwell [expr {$p_low - 1.2}] [expr {$y_p - 1.3}] [expr {$p_high + 1.2}] [expr {$p_top + 0.5}]

# TRACKS, SPINES AND PORTS
route_tracks
label_ports {VDD VSS IB INP INN OUT}
label_nets {TAIL}
finish_cell pga_ota true
