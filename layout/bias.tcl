source [file join [file dirname [info script]] common.tcl]

start_cell bias

# NMOS MIRROR UNITS
# Every mirror device is four 15/15 units, a parallel pair of upper units
# (drain to the cascode) in series with a pair of lower units (source to
# ground). Each half of the row holds one upper and one lower unit of every
# device. The diode (0) and the DAC reference (3) sit side by
# side.
set n_unit 15
set n_half {u1 u4 u0 u3 u2 l2 l3 l0 l4 l1}
set n_units {}
foreach index {0 1 2 3 4} {
    dict set n_units u$index [list n$index IREF n${index}m]
    dict set n_units l$index [list n${index}m IREF VSS]
}
set n_mirror [centroid_row xmn nfet_01v8 $n_unit $n_unit $n_half $n_units]

# NMOS CASCODES
# Each is four 10 um fingers, beside the mirror row past the spines.
set n_cascodes {}
foreach index {0 1 2 3 4} drain {IREF IBN1 IBN2 IBN3 pg} {
    foreach finger {1 2 3 4} {
        lappend n_cascodes [list xmc${index}_$finger nfet_01v8_lvt 10 0.5 n$index IREF $drain]
    }
}

# PMOS MIRROR UNITS
# Every mirror device is four 12.5/2 units in parallel, in the same
# mirrored pattern.
set p_unit 12.5
set p_half {1 2 0 3 3 0 2 1}
set p_units {}
foreach index {0 1 2 3} {
    dict set p_units $index [list p$index pg VDD]
}
set p_mirror [centroid_row xmp pfet_01v8 $p_unit 2 $p_half $p_units]

# PMOS CASCODES
set p_cascodes {}
foreach index {0 1 2 3} drain {pg IBP1 IBP2 IBP3} {
    lappend p_cascodes [list xpc$index pfet_01v8_lvt 4 2 p$index pg $drain]
}

# PLACEMENT
# The NMOS row runs from the left edge, the spines follow it, and the NMOS
# cascodes follow the spines. The PMOS row and its cascodes sit above the
# NMOS row and end at the spines.
set x_start 1.0
lassign [lay_out $x_start 1.0 $n_mirror] n_mirror_placed n_mirror_end
set x_spines [expr {$n_mirror_end + 2.0}]
set n_cascode_start [expr {[spines {VSS VDD IREF IBN1 IBN2 IBN3 IBP1 IBP2 IBP3 pg} $x_spines 0.9] + 1.2}]
lassign [lay_out $n_cascode_start 0.62 $n_cascodes] n_cascodes_placed

lassign [lay_out 0 1.0 $p_mirror] placed p_mirror_width
lassign [lay_out 0 1.0 $p_cascodes] placed p_cascodes_width
set p_start [expr {$x_spines - 2.0 - $p_mirror_width - 2.0 - $p_cascodes_width}]
lassign [lay_out $p_start 1.0 $p_mirror] p_mirror_placed p_mirror_end
lassign [lay_out [expr {$p_mirror_end + 2.0}] 1.0 $p_cascodes] p_cascodes_placed

# ROWS
# A mirror row and its cascodes share one channel below and one gate track
# above, with tap rows under and over them. Returns the row's left and right
# edges and its top tap.
proc mirror_row {name y sd_nets gate height tap_net kind mirror cascodes} {
    channel ${name}_sd [expr {$y - 1.6}] -1 $sd_nets
    channel ${name}_gate [expr {$y + $height + 1.6}] 1 [list $gate]
    set top_tap [expr {$y + $height + 0.85}]
    lassign [device_row $y $mirror ${name}_sd ${name}_gate $tap_net $top_tap] x_low
    lassign [device_row $y $cascodes ${name}_sd ${name}_gate $tap_net $top_tap] x_cascode_low x_high
    tap_rows $kind $x_low $x_high $y $top_tap
    return [list $x_low $x_high $top_tap]
}

# The middle nets stay under the NMOS mirror row, so each shares its track
# with a cascode drain, which only runs from the spines to the right.
set n_sd_nets {VSS n0m|IREF n1m|IBN1 n2m|IBN2 n3m|IBN3 n4m|pg n0 n1 n2 n3 n4}
set y_n [expr {1.0 + 1.6 + ([llength $n_sd_nets] - 1) * $track_pitch}]
mirror_row n $y_n $n_sd_nets IREF $n_unit VSS p $n_mirror_placed $n_cascodes_placed

set p_sd_nets {VDD p0 p1 p2 p3 pg IBP1 IBP2 IBP3}
set y_p [expr {[channel_edge n_gate] + 1.0 + 1.6 + ([llength $p_sd_nets] - 1) * $track_pitch}]
lassign [mirror_row p $y_p $p_sd_nets pg $p_unit VDD n $p_mirror_placed $p_cascodes_placed] x_low x_high p_top_tap
rect nwell [expr {$x_low - 1.2}] [expr {$y_p - 1.3}] [expr {$x_high + 1.2}] [expr {$p_top_tap + 0.5}]

# TRACKS, SPINES AND PORTS
route_tracks
label_ports {VDD VSS IREF IBN1 IBN2 IBN3 IBP1 IBP2 IBP3}
finish_cell bias
