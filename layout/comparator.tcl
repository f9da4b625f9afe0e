source [file join [file dirname [info script]] common.tcl]
start_cell comparator

# SPINES
# Devices are wired with metal 1 stubs up and down to metal 2 tracks, and nets
# that leave a channel go on a vertical metal 3 spine. Most spines lie left of
# every block, in this order; the StrongARM core places its own.
set x_start [expr {[spines {VSS VDD IB STB OUT INP INN REFP REFN tail_a tail_b stb_b clk q q_b} 1.0 0.9] + 2.0}]

# LOGIC ROWS
# Strobe receiver, SR latch and output on the flanks, and the StrongARM core
# with its buffers mirrored about one axis in both rows. The core's paired
# nets, and the preamplifier outputs, have their own spines either side of the
# axis and share tracks, so that both nodes of a pair see the same wiring. In
# the gate channels the latch nodes cross the axis, so they lie between ground
# and supply tracks, and the clock is the outermost track. An imbalance of
# 2.5 fF on the latch nodes, with 1.4 fF more clock coupling on one
# preamplifier output, moves the trip point by about 1.8 mV.
set gap 1.2
set n_left {
    {xmi1 nfet_01v8 1 0.15 stb_b STB VSS}
    {xmi3 nfet_01v8 2 0.15 clk stb_b VSS}
    {xmqb1 nfet_01v8 1 0.15 q_b set VSS}
    {xmqb2 nfet_01v8 1 0.15 VSS q q_b}
    {xmo1 nfet_01v8 1 0.15 OUT q_b VSS}
}
set n_centre {xms0 nfet_01v8 1 0.5 sa_tail clk VSS}
set n_pairs {
    {{xms1 nfet_01v8 8 1 sa_a pre_p sa_tail} {xms2 nfet_01v8 8 1 sa_tail pre_n sa_b}}
    {{xms3 nfet_01v8 2 0.5 latch_a latch_b sa_a} {xms4 nfet_01v8 2 0.5 sa_b latch_a latch_b}}
    {{xmn1 nfet_01v8 1 0.15 set latch_a VSS} {xmn3 nfet_01v8 1 0.15 VSS latch_b reset}}
}
set n_right {
    {xmq1 nfet_01v8 1 0.15 q reset VSS}
    {xmq2 nfet_01v8 1 0.15 VSS q_b q}
}
set p_left {
    {xmi2 pfet_01v8 2 0.15 stb_b STB VDD}
    {xmi4 pfet_01v8 4 0.15 clk stb_b VDD}
    {xmqb3 pfet_01v8 2 0.15 q_b_mid set VDD}
    {xmqb4 pfet_01v8 2 0.15 q_b q q_b_mid}
    {xmo2 pfet_01v8 2 0.15 OUT q_b VDD}
}
set p_pairs {
    {{xms5 pfet_01v8 2 0.5 latch_a latch_b VDD} {xms6 pfet_01v8 2 0.5 VDD latch_a latch_b}}
    {{xms7 pfet_01v8 1 0.15 latch_a clk VDD} {xms8 pfet_01v8 1 0.15 VDD clk latch_b}}
    {{xms9 pfet_01v8 1 0.15 sa_a clk VDD} {xms10 pfet_01v8 1 0.15 VDD clk sa_b}}
    {{xmn2 pfet_01v8 2 0.15 set latch_a VDD} {xmn4 pfet_01v8 2 0.15 VDD latch_b reset}}
}
set p_right {
    {xmq3 pfet_01v8 2 0.15 q_mid reset VDD}
    {xmq4 pfet_01v8 2 0.15 q q_b q_mid}
}

lassign [lay_out $x_start $gap $n_left] n_placed n_left_end
lassign [lay_out $x_start $gap $p_left] p_placed p_left_end
set n_start [expr {[lindex $n_centre 3] / 2.0 + 0.29 + $gap}]
set p_start [expr {$gap / 2.0}]
set half_core [expr {max([lindex [mirror_pairs 0 $n_start $gap $n_pairs] 1], [lindex [mirror_pairs 0 $p_start $gap $p_pairs] 1])}]
set axis [expr {max($n_left_end, $p_left_end) + $gap + $half_core}]
lappend n_placed [concat $n_centre $axis]
lappend n_placed {*}[lindex [mirror_pairs $axis $n_start $gap $n_pairs] 0]
lappend p_placed {*}[lindex [mirror_pairs $axis $p_start $gap $p_pairs] 0]
lappend n_placed {*}[lindex [lay_out [expr {$axis + $half_core + $gap}] $gap $n_right] 0]
lappend p_placed {*}[lindex [lay_out [expr {$axis + $half_core + $gap}] $gap $p_right] 0]
foreach {left right offset} {sa_a sa_b 1.35 latch_a latch_b 0.45 set reset 2.25 pre_p pre_n 3.15} {
    set spine_x($left) [expr {$axis - $offset}]
    set spine_x($right) [expr {$axis + $offset}]
}

set y_n 10.0
channel n_sd [expr {$y_n - 1.6}] -1 {VSS stb_b clk sa_tail sa_a|sa_b latch_a|latch_b set|reset q_b q OUT}
channel n_gate [expr {$y_n + 8 + 1.2}] 1 {STB stb_b pre_p|pre_n set|reset VSS latch_a latch_b VDD q q_b clk}
lassign [device_row $y_n $n_placed n_sd n_gate VSS] x_low x_high
tap_row p [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] [expr {$y_n - 0.8}]

# Shields span the whole core.
foreach channel {n_gate p_gate} {
    foreach net {VSS VDD} {
        lappend pins($channel,$net) [expr {$axis + $half_core}]
    }
}

set y_p [expr {[channel_edge n_gate] + 1.0 + 1.6 + 10 * $track_pitch}]
channel p_sd [expr {$y_p - 1.6}] -1 {VDD stb_b clk sa_a|sa_b latch_a|latch_b set|reset q_b_mid q_b q_mid q OUT}
channel p_gate [expr {$y_p + 4 + 1.2}] 1 {STB stb_b set|reset VSS latch_a latch_b VDD q q_b clk}
lassign [device_row $y_p $p_placed p_sd p_gate VDD] x_low x_high
tap_row n [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] [expr {$y_p - 0.8}]
rect nwell [expr {$x_low - 1.2}] [expr {$y_p - 1.3}] [expr {$x_high + 1.2}] [expr {$y_p + 4 + 0.6}]

# BIAS MIRROR
# Diodes outside, tails inside, a dummy at each end. Each 20 um finger has a
# tap row above and below, because no diffusion may be 15 um from a tap.
set y_bias [expr {[channel_edge p_gate] + 1.0 + 1.6 + 3 * $track_pitch}]
set bias_devices {
    {xdb1 nfet_01v8 20 2 dummy dummy dummy}
    {xmd1 nfet_01v8 20 2 IB IB VSS}
    {xmta nfet_01v8 20 2 tail_a IB VSS}
    {xmtb nfet_01v8 20 2 VSS IB tail_b}
    {xmd2 nfet_01v8 20 2 VSS IB IB}
    {xdb2 nfet_01v8 20 2 dummy dummy dummy}
}
channel bias_sd [expr {$y_bias - 1.6}] -1 {VSS IB tail_a tail_b}
channel bias_gate [expr {$y_bias + 20 + 1.6}] 1 {IB}
set top_tap [expr {$y_bias + 20 + 0.85}]
lassign [lay_out $x_start 1.0 $bias_devices] placed
lassign [device_row $y_bias $placed bias_sd bias_gate VSS $top_tap] x_low x_high
tap_row p [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] [expr {$y_bias - 0.8}]
tap_row p [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] $top_tap

# INPUT PAIRS
# Pair A (XMA1 on INP, XMA2 on REFP) and pair B (XMB3 on REFN, XMB4 on INN),
# eight 15 um units each, in two rows. Every device has four units in each row,
# placed mirror-symmetrically, so all four share one centroid. The drain faces
# outwards on both halves of a row.
set unit_nets {
    a1 {pre_n INP tail_a}
    a2 {pre_p REFP tail_a}
    b3 {pre_n REFN tail_b}
    b4 {pre_p INN tail_b}
}
set input_rows {
    {a1 a2 b3 b4 b4 b3 a2 a1 a1 a2 b3 b4 b4 b3 a2 a1}
    {a2 a1 b4 b3 b3 b4 a1 a2 a2 a1 b4 b3 b3 b4 a1 a2}
}
set y_input [expr {[channel_edge bias_gate] + 1.0 + 1.6 + 4 * $track_pitch}]
set row 0
foreach pattern $input_rows {
    incr row
    set devices [list [list xdi${row}l nfet_01v8_lvt 15 2.5 dummy dummy dummy]]
    set position 0
    foreach unit $pattern {
        lassign [dict get $unit_nets $unit] drain gate source
        if {$position < 8} {
            lappend devices [list xm${unit}_${row}_$position nfet_01v8_lvt 15 2.5 $drain $gate $source]
        } else {
            lappend devices [list xm${unit}_${row}_$position nfet_01v8_lvt 15 2.5 $source $gate $drain]
        }
        incr position
    }
    lappend devices [list xdi${row}r nfet_01v8_lvt 15 2.5 dummy dummy dummy]
    channel input${row}_sd [expr {$y_input - 1.6}] -1 {VSS tail_a pre_n pre_p tail_b}
    channel input${row}_gate [expr {$y_input + 15 + 1.6}] 1 {INP REFP REFN INN}
    set top_tap [expr {$y_input + 15 + 0.85}]
    lassign [lay_out $x_start 0.62 $devices] placed
    lassign [device_row $y_input $placed input${row}_sd input${row}_gate VSS $top_tap] x_low x_high
    tap_row p [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] [expr {$y_input - 0.8}]
    tap_row p [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] $top_tap
    set y_input [expr {[channel_edge input${row}_gate] + 1.0 + 1.6 + 4 * $track_pitch}]
}

# LOAD RESISTORS
# XRL1 (A) and XRL2 (B) as eight 62.5 um units of the 1.41 um generator each,
# interleaved ABBA so both share one centroid, with a grounded dummy at each
# end. Neighbouring units of a chain join on metal 1; jumps over the other
# chain's units are on metal 2.
set unit_length 62.5
set resistor_pitch 2.4
set pattern {D A B B A A B B A A B B A A B B A D}
set y_res [expr {[channel_edge input2_gate] + 2.0}]
set pad_low [expr {$y_res + 1.08}]
set pad_high [expr {$y_res + $unit_length + 3.08}]
channel res [expr {$pad_high + 2.2}] 1 {VSS VDD pre_n pre_p}
set position 0
foreach kind $pattern {
    set x0 [expr {$x_start + $position * $resistor_pitch}]
    set centre($position) [expr {$x0 + 0.705}]
    box [q $x0] [q $y_res] [q $x0] [q $y_res]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xr$position l $unit_length guard 0
    if {$kind eq "D"} {
        rect m1 [expr {$centre($position) - 0.3}] $pad_low [expr {$centre($position) + 0.3}] $pad_high
        stub res VSS $centre($position) $pad_high
    }
    incr position
}

proc join_m1 {left right y} {
    global centre
    rect m1 $centre($left) [expr {$y - 0.5}] $centre($right) [expr {$y + 0.5}]
}

proc join_m2 {left right y} {
    global centre
    via1 $centre($left) $y
    via1 $centre($right) $y
    rect m2 [expr {$centre($left) - 0.25}] [expr {$y - 0.15}] [expr {$centre($right) + 0.25}] [expr {$y + 0.15}]
}

foreach {left right} {1 4 5 8 9 12 13 16} {
    join_m2 $left $right $pad_low
}
foreach {left right} {4 5 8 9 12 13} {
    join_m1 $left $right $pad_high
}
foreach {left right} {2 3 6 7 10 11 14 15} {
    join_m1 $left $right $pad_low
}
foreach {left right} {3 6 7 10 11 14} {
    join_m2 $left $right $pad_high
}
stub res VDD $centre(1) $pad_high
stub res VDD $centre(2) $pad_high
stub res pre_p $centre(15) $pad_high
stub res pre_n $centre(16) $pad_high

# LOAD CAPACITORS
# Side by side over the resistors, mirror images of each other. The top plate
# (metal 4) drops through via 3 below the bottom plate, 1.34 um clear of the
# MIM layer (capm.11); the bottom plate (metal 3) runs straight down to the
# ground track.
set cap_width 17.86
set cap_gap 4.0
set y_cap [expr {[channel_edge res] + 4.0}]
set array_centre [expr {($centre(0) + $centre(17)) / 2.0}]
foreach {name net side} {xcl1 pre_n -1 xcl2 pre_p 1} {
    if {$side < 0} {
        set x0 [expr {$array_centre - $cap_gap / 2.0 - $cap_width}]
    } else {
        set x0 [expr {$array_centre + $cap_gap / 2.0}]
    }
    box [q $x0] [q $y_cap] [q $x0] [q $y_cap]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 16 l 16
    if {$side > 0} {
        select cell $name
        sideways
        select clear
    }
    set plate_centre [expr {$x0 + $cap_width / 2.0}]
    set x_top [expr {$plate_centre + $side * 3.0}]
    set x_bottom [expr {$plate_centre - $side * 5.0}]
    rect m4 [expr {$x_top - 0.4}] [expr {$y_cap - 2.2}] [expr {$x_top + 0.4}] [expr {$y_cap + 1.0}]
    via3 $x_top [expr {$y_cap - 1.8}]
    set track [track_y res $net]
    rect m3 [expr {$x_top - 0.2}] [expr {$track - 0.19}] [expr {$x_top + 0.2}] [expr {$y_cap - 1.7}]
    via2 $x_top $track
    lappend pins(res,$net) $x_top
    set track [track_y res VSS]
    rect m3 [expr {$x_bottom - 0.2}] [expr {$track - 0.19}] [expr {$x_bottom + 0.2}] [expr {$y_cap + 0.5}]
    via2 $x_bottom $track
    lappend pins(res,VSS) $x_bottom
}

# TRACKS, SPINES AND PORTS
route_tracks
label_ports {VDD VSS IB INP INN REFP REFN STB OUT}
finish_cell comparator
