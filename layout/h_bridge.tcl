source [file join [file dirname [info script]] common.tcl]

start_cell h_bridge

# SPINES
# The supply and logic inputs lie left of the block. Every other spine sits
# in a band about the axis, the A side's nets left of it and the B side's
# mirror images right of it. SRC and SNK share the axis, each in its own
# channel. on_a and on_b sit on the side of the switch they drive, so the
# switch rows' tracks are mirror images and only the logic rows' cross.
set x_band [expr {[spines {VDD VSS PH BYP} 1.0 0.9] + 1.0}]
set band_half 6.3
set axis [expr {$x_band + $band_half + 0.2 + 12.0}]
set spine_x(SRC) $axis
set spine_x(SNK) $axis
foreach {left right} {ELP ELN off_a off_b on_b on_a off_a_d off_b_d mid_a mid_b ph_i ph_b byp_b byp_i} offset {0.9 1.8 2.7 3.6 4.5 5.4 6.3} {
    set spine_x($left) [expr {$axis - $offset}]
    set spine_x($right) [expr {$axis + $offset}]
}
set start [expr {$band_half + 0.7}]

# SINK SWITCHES
# XS3 (ELP) and XS4 (ELN) are one 5/0.15 finger each, mirror images about
# the axis, with a dummy at each end. Two 2.5 um fingers each dropped 144 mV
# at ss_cold against the schematic's 130 mV, because the narrow devices'
# model bin is weaker.
set n_switches {
    {{xs3 nfet_01v8 5 0.15 ELP on_b SNK} {xs4 nfet_01v8 5 0.15 SNK on_a ELN}}
    {{xds3 nfet_01v8 5 0.15 dummy dummy dummy} {xds4 nfet_01v8 5 0.15 dummy dummy dummy}}
}
lassign [mirror_pairs $axis $start 1.0 $n_switches] placed
set y_next [lindex [channel_row n_switch $placed VSS p 0.0 {VSS SNK ELP|ELN} {on_b|on_a}] end]

# LOGIC
# The overlap generator of each side (NOR, delay and inverter) mirrored
# about the axis, the receivers outside them. The A side's NOR pfets run
# VDD, ph_i, off_b_d, byp_i from the outside in, so their series nodes join
# on metal 1.
set n_logic {
    {{xia_n nfet_01v8 0.42 0.15 VSS off_a on_a} {xib_n nfet_01v8 0.42 0.15 on_b off_b VSS}}
    {{xda_n2 nfet_01v8 0.42 0.5 VSS mid_a off_a_d} {xdb_n2 nfet_01v8 0.42 0.5 off_b_d mid_b VSS}}
    {{xda_n1 nfet_01v8 0.42 0.5 VSS off_a mid_a} {xdb_n1 nfet_01v8 0.42 0.5 mid_b off_b VSS}}
    {{xna_n1 nfet_01v8 0.42 0.15 VSS ph_i off_a} {xnb_n1 nfet_01v8 0.42 0.15 off_b ph_b VSS}}
    {{xna_n2 nfet_01v8 0.42 0.15 VSS off_b_d off_a} {xnb_n2 nfet_01v8 0.42 0.15 off_b off_a_d VSS}}
    {{xna_n3 nfet_01v8 0.42 0.15 VSS byp_i off_a} {xnb_n3 nfet_01v8 0.42 0.15 off_b byp_i VSS}}
    {{xiph2_n nfet_01v8 0.42 0.15 VSS ph_b ph_i} {xiph_n nfet_01v8 0.42 0.15 ph_b PH VSS}}
    {{xiby_n nfet_01v8 0.42 0.15 VSS BYP byp_b} {xiby2_n nfet_01v8 0.42 0.15 byp_i byp_b VSS}}
}
set p_logic {
    {{xia_p pfet_01v8 0.84 0.15 VDD off_a on_a} {xib_p pfet_01v8 0.84 0.15 on_b off_b VDD}}
    {{xda_p2 pfet_01v8 0.84 0.5 VDD mid_a off_a_d} {xdb_p2 pfet_01v8 0.84 0.5 off_b_d mid_b VDD}}
    {{xda_p1 pfet_01v8 0.84 0.5 VDD off_a mid_a} {xdb_p1 pfet_01v8 0.84 0.5 mid_b off_b VDD}}
    {{xda_c pfet_01v8 1.5 1.5 VDD mid_a VDD} {xdb_c pfet_01v8 1.5 1.5 VDD mid_b VDD}}
    {{xna_p3 pfet_01v8 1.68 0.15 ~pa2 byp_i off_a} {xnb_p3 pfet_01v8 1.68 0.15 off_b byp_i ~pb2}}
    {{xna_p2 pfet_01v8 1.68 0.15 ~pa1 off_b_d ~pa2} {xnb_p2 pfet_01v8 1.68 0.15 ~pb2 off_a_d ~pb1}}
    {{xna_p1 pfet_01v8 1.68 0.15 VDD ph_i ~pa1} {xnb_p1 pfet_01v8 1.68 0.15 ~pb1 ph_b VDD}}
    {{xiph2_p pfet_01v8 0.84 0.15 VDD ph_b ph_i} {xiph_p pfet_01v8 0.84 0.15 ph_b PH VDD}}
    {{xiby_p pfet_01v8 0.84 0.15 VDD BYP byp_b} {xiby2_p pfet_01v8 0.84 0.15 byp_i byp_b VDD}}
}
set logic_sd {VSS VDD on_a on_b off_a|off_b mid_a|mid_b off_a_d|off_b_d ph_i ph_b byp_b|byp_i}
set logic_gate {off_a|off_b mid_a|mid_b ph_i ph_b off_b_d off_a_d byp_i BYP|byp_b PH}
lassign [mirror_pairs $axis $start 1.0 $n_logic] placed
set y_next [lindex [channel_row n_logic $placed VSS p $y_next [lreplace $logic_sd 1 1] $logic_gate] end]
lassign [mirror_pairs $axis [expr {$start + 0.2}] 1.4 $p_logic] placed
set y_next [lindex [channel_row p_logic $placed VDD n $y_next [lreplace $logic_sd 0 0] $logic_gate] end]

# SOURCE SWITCHES
# XS1 (ELP) and XS2 (ELN) are four 5/0.35 lvt units each, mirror images
# about the axis, with a dummy at each end.
set p_switches {}
foreach unit {1 2 3 4} {
    lappend p_switches [list \
        [list xs1_$unit pfet_01v8_lvt 5 0.35 ELP off_a SRC] \
        [list xs2_$unit pfet_01v8_lvt 5 0.35 SRC off_b ELN]]
}
lappend p_switches {{xds1 pfet_01v8_lvt 5 0.35 dummy dummy dummy} {xds2 pfet_01v8_lvt 5 0.35 dummy dummy dummy}}
lassign [mirror_pairs $axis [expr {$start + 0.2}] 1.4 $p_switches] placed
channel_row p_switch $placed VDD n $y_next {VDD SRC ELP|ELN} {off_a|off_b}

# TRACKS, SPINES AND PORTS
route_tracks
label_ports {VDD VSS PH BYP SRC SNK ELP ELN}
finish_cell h_bridge true
