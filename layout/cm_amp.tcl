source [file join [file dirname [info script]] common.tcl]

start_cell cm_amp

# SPINES
set x_start [expr {[spines {VDD VSS IB CMS VMID OUT tail d1 d2 d3} 1.0 0.9] + 2.0}]

# BIAS MIRROR
# XMB is two 8/2 units either side of XMT, one 8/2 unit, so the tail keeps
# the schematic's finger width. Narrower units left the tail 5 mV closer
# to its VDSAT at ss_cold.
set bias_row {
    {xmb_dummy_left nfet_01v8 8 2 dummy dummy dummy}
    {xmb_1 nfet_01v8 8 2 IB IB VSS}
    {xmt nfet_01v8 8 2 tail IB VSS}
    {xmb_2 nfet_01v8 8 2 VSS IB IB}
    {xmb_dummy_right nfet_01v8 8 2 dummy dummy dummy}
}
lassign [lay_out $x_start 1.0 $bias_row] placed
set y_next [lindex [channel_row bias $placed VSS p 0.0] end]

# OUTPUT SINK MIRROR
# XM7 and XM8 are two 2/2 units each, ABBA.
set sink_units {
    7 {d3 d3 VSS}
    8 {OUT d3 VSS}
}
set sink_row [centroid_row xm78 nfet_01v8 2 2 {7 8} $sink_units]
lassign [lay_out $x_start 1.0 $sink_row] placed
set y_next [lindex [channel_row sink $placed VSS p $y_next] end]

# INPUT PAIR
# XM1 and XM2 are two 1/2 units each, ABBA, so both share one centroid.
set pair_units {
    1 {d1 VMID tail}
    2 {d2 CMS tail}
}
set pair_row [centroid_row xm12 nfet_01v8_lvt 1 2 {1 2} $pair_units]
lassign [lay_out $x_start 1.0 $pair_row] placed
set y_next [lindex [channel_row pair $placed VSS p $y_next] end]

# PMOS MIRRORS
# XM3 to XM6 are two 1/2 units each in one mirrored row, so the diodes and
# both outputs share one centroid.
set load_units {
    3 {d1 d1 VDD}
    5 {OUT d1 VDD}
    4 {d2 d2 VDD}
    6 {d3 d2 VDD}
}
set load_row [centroid_row xm36 pfet_01v8 1 2 {3 5 6 4} $load_units]
lassign [lay_out $x_start 1.4 $load_row] placed
channel_row load $placed VDD n $y_next

# TRACKS, SPINES AND PORTS
route_tracks
label_ports {VDD VSS IB CMS VMID OUT}
label_nets {tail}
finish_cell cm_amp true
