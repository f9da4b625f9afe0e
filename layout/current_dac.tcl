source [file join [file dirname [info script]] common.tcl]
start_cell current_dac

# SPINES
# Every net that joins two channels, and every port, has a metal 3 spine
# left of the block.
set x_start [expr {[spines {
    VDD VSS IB MODE C0 C1 C2 SRC SNK pcas ngate
    mode_on mode_off c0_on c0_off c1_on c1_off c2_on c2_off
    a0_on a0_off a1_on a1_off a2_on a2_off
    nb_1 nb_3 n0_1 n0_3 n1_1 n1_3 n2_1 n2_3
} 1.0 0.9] + 2.0}]

# SELECTS, SINK SWITCHES AND CASCODE BIAS
# The input and AND gates, the sink switches and the cascode bias's nfet in
# one nfet row, and the gates' pfets with the cascode bias diode and the
# start-up device over it.
set gap 1.2
set n_devices {}
set p_devices {}
foreach {gate input on off} {
    lm MODE mode_on mode_off l0 C0 c0_on c0_off l1 C1 c1_on c1_off l2 C2 c2_on c2_off
} {
    lappend n_devices [list x${gate}_n1 nfet_01v8 0.42 0.15 $off $input VSS]
    lappend n_devices [list x${gate}_n2 nfet_01v8 0.42 0.15 $on $off VSS]
    lappend p_devices [list x${gate}_p1 pfet_01v8 0.84 0.15 $off $input VDD]
    lappend p_devices [list x${gate}_p2 pfet_01v8 0.84 0.15 $on $off VDD]
}
foreach bit {0 1 2} {
    lappend n_devices [list xa${bit}_n1 nfet_01v8 0.84 0.15 a${bit}_off C$bit a${bit}_mid]
    lappend n_devices [list xa${bit}_n2 nfet_01v8 0.84 0.15 a${bit}_mid MODE VSS]
    lappend n_devices [list xa${bit}_n3 nfet_01v8 0.42 0.15 a${bit}_on a${bit}_off VSS]
    lappend p_devices [list xa${bit}_p1 pfet_01v8 0.84 0.15 a${bit}_off C$bit VDD]
    lappend p_devices [list xa${bit}_p2 pfet_01v8 0.84 0.15 VDD MODE a${bit}_off]
    lappend p_devices [list xa${bit}_p3 pfet_01v8 0.84 0.15 a${bit}_on a${bit}_off VDD]
}
foreach {part select} {
    b_1 VDD b_3 mode_on 0_1 c0_on 0_3 a0_on 1_1 c1_on 1_3 a1_on 2_1 c2_on 2_3 a2_on
} {
    lappend n_devices [list xs$part nfet_01v8 2 0.15 SNK $select n$part]
}
lappend n_devices {xmb2 nfet_01v8 1 4 pcas ngate VSS}
lappend p_devices {xmb1 pfet_01v8_lvt 1 12 pcas pcas VDD} {xsu pfet_01v8 1 1 ngate IB pcas}

set y_n 10.0
lassign [row_nets $n_devices VSS] below above
channel logic_n_sd [expr {$y_n - 1.6}] -1 $below
channel logic_n_gate [expr {$y_n + 2 + 1.2}] 1 $above
lassign [lay_out $x_start $gap $n_devices] placed
lassign [device_row $y_n $placed logic_n_sd logic_n_gate VSS] x_low x_high
tap_row p [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] [expr {$y_n - 0.8}]

lassign [row_nets $p_devices VDD] below above
set y_p [expr {[channel_edge logic_n_gate] + 1.0 + 1.6 + [llength $below] * $track_pitch}]
channel logic_p_sd [expr {$y_p - 1.6}] -1 $below
channel logic_p_gate [expr {$y_p + 1 + 1.2}] 1 $above
lassign [lay_out $x_start $gap $p_devices] placed
lassign [device_row $y_p $placed logic_p_sd logic_p_gate VDD] x_low x_high
tap_row n [expr {$x_low - 0.5}] [expr {$x_high + 0.5}] [expr {$y_p - 0.8}]
rect nwell [expr {$x_low - 1.2}] [expr {$y_p - 1.3}] [expr {$x_high + 1.2}] [expr {$y_p + 1 + 0.6}]
set y_next [channel_edge logic_p_gate]

# SINK ARRAY
# One row of 33 units in a ring of dummies, the turn-around diode XND at the
# centre. Each cell's units share its centroid with the centre; the single
# units of the base cell and bit 0 flank XND and their mode parts lean the
# other way, so the whole cells stay centred.
set sink_drain {ND ngate B1 nb_1 B3 nb_3 01 n0_1 03 n0_3 11 n1_1 13 n1_3 21 n2_1 23 n2_3}
set sink_rows {
    {23 13 B3 23 23 13 21 03 23 21 23 13 11 23 03 B1 ND 01 21 23 11 13 B3 23 23 B3 03 23 13 23 13 21 23}
}

proc sink_unit {name unit} {
    global sink_drain
    if {$unit eq "-"} {
        lassign [lrepeat 4 dummy] source gate mid drain
    } else {
        lassign [list VSS ngate ~$name [dict get $sink_drain $unit]] source gate mid drain
    }
    return [list \
        [list ${name}_m nfet_01v8 4 4 $source $gate $mid] \
        [list ${name}_c nfet_01v8_lvt 20 0.5 $mid $gate $drain]]
}

set y_next [lindex [unit_array xn $sink_rows sink_unit 20 VSS p 0.9 $y_next] end]

# SOURCE ARRAY
# Five by seven units in a ring of dummies. The reference units XPD flank
# the turn-around unit XPT at the centre, with XP01 above it and XPB1 (the
# tissue-mode CODE 0 unit) below. Every cell's units are centred on XPT,
# and so are the mode parts of bits 1 and 2; the base cell's and bit 0's
# lean a third of a pitch the other way from their single unit. A unit is
# its switch, its two mirror devices and its cascode.
set source_nets {
    B1 {SRC VSS} B3 {SRC mode_off} 01 {SRC c0_off} 03 {SRC a0_off}
    11 {SRC c1_off} 13 {SRC a1_off} 21 {SRC c2_off} 23 {SRC a2_off}
    D {IB VSS} T {ngate VSS}
}
set source_rows {
    {11 21 13 03 23}
    {23 B3 23 21 13}
    {23 23 01 23 B3}
    {13 D T D 23}
    {23 13 B1 13 23}
    {03 B3 23 03 21}
    {21 23 13 23 11}
}

proc source_unit {name unit} {
    global source_nets
    if {$unit eq "-"} {
        lassign [lrepeat 8 dummy] supply select switched gate stacked mid cascode drain
    } else {
        lassign [dict get $source_nets $unit] drain select
        lassign [list VDD ~${name}_s IB ~${name}_m ~${name}_mid pcas] supply switched gate stacked mid cascode
    }
    return [list \
        [list ${name}_s pfet_01v8 4 0.5 $supply $select $switched] \
        [list ${name}_m1 pfet_01v8_lvt 27 18 $switched $gate $stacked] \
        [list ${name}_m2 pfet_01v8_lvt 27 18 $stacked $gate $mid] \
        [list ${name}_c pfet_01v8_lvt 16 1 $mid $cascode $drain]]
}

lassign [unit_array xp $source_rows source_unit 27 VDD n 1.2 $y_next] x_low x_high y_bottom y_top
rect nwell [expr {$x_low - 1.2}] [expr {$y_bottom - 1.3}] [expr {$x_high + 1.2}] [expr {$y_top + 27 + 1.35}]

# TRACKS, SPINES AND PORTS
route_tracks
label_ports {VDD VSS IB MODE C0 C1 C2 SRC SNK}
finish_cell current_dac true
