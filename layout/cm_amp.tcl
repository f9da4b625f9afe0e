source [file join [file dirname [info script]] common.tcl]

start_cell cm_amp

# SPINES
set x_start [expr {[spines {VDD VSS IB CMS VMID OUT tail tail2 d1 d2 d3} 1.0 0.9] + 2.0}]

# DEGENERATION CHANNEL
# Under every row, so its tracks cross no other channel on the way from
# the spines to the resistors.
channel res 3.4 -1 {VSS tail tail2}

# BIAS MIRROR
# XMB is four 8/2 units and each tail one, mirrored about the row's centre,
# so both tails share the diodes' centroid. Narrower units left the tail
# 5 mV closer to its VDSAT at ss_cold.
set bias_row {
    {xmb_dummy_left nfet_01v8 8 2 dummy dummy dummy}
    {xmb_1 nfet_01v8 8 2 IB IB VSS}
    {xmt nfet_01v8 8 2 tail IB VSS}
    {xmb_2 nfet_01v8 8 2 IB IB VSS}
    {xmb_3 nfet_01v8 8 2 VSS IB IB}
    {xmt2 nfet_01v8 8 2 VSS IB tail2}
    {xmb_4 nfet_01v8 8 2 VSS IB IB}
    {xmb_dummy_right nfet_01v8 8 2 dummy dummy dummy}
}
lassign [lay_out $x_start 1.0 $bias_row] placed x_right
set x_widest $x_right
set y_next [lindex [channel_row bias $placed VSS p 4.0] end]

# OUTPUT SINK MIRROR
# XM7 and XM8 are two 4/4 units each, ABBA.
set sink_units {
    7 {d3 d3 VSS}
    8 {OUT d3 VSS}
}
set sink_row [centroid_row xm78 nfet_01v8 4 4 {7 8} $sink_units]
lassign [lay_out $x_start 1.0 $sink_row] placed x_right
set x_widest [expr {max($x_widest, $x_right)}]
set y_next [lindex [channel_row sink $placed VSS p $y_next] end]

# INPUT PAIR
# XM1 and XM2 are two 1/2 units each, ABBA, so both share one centroid.
set pair_units {
    1 {d1 VMID tail}
    2 {d2 CMS tail2}
}
set pair_row [centroid_row xm12 nfet_01v8_lvt 1 2 {1 2} $pair_units]
lassign [lay_out $x_start 1.0 $pair_row] placed x_right
set x_widest [expr {max($x_widest, $x_right)}]
set y_next [lindex [channel_row pair $placed VSS p $y_next] end]

# PMOS MIRRORS
# XM3 to XM6 are two 2/4 units each in one mirrored row, so the diodes and
# both outputs share one centroid.
set load_units {
    3 {d1 d1 VDD}
    5 {OUT d1 VDD}
    4 {d2 d2 VDD}
    6 {d3 d2 VDD}
}
set load_row [centroid_row xm36 pfet_01v8 2 4 {3 5 6 4} $load_units]
lassign [lay_out $x_start 1.4 $load_row] placed x_right
set x_widest [expr {max($x_widest, $x_right)}]
channel_row load $placed VDD n $y_next

# DEGENERATION
# Four 22 um units of the 0.35 um generator in series from tail to tail2,
# upright beside the bias rows between two grounded dummies. The joins
# alternate between the top and bottom heads on metal 1.
set resistor_pitch 1.4
set resistor_length 22
set y_res 4.5
set pad_low [expr {$y_res + 1.08}]
set pad_high [expr {$y_res + $resistor_length + 3.08}]
set x_res [expr {$x_widest + 3.0}]
set resistors {dummy tail rd2 rd2 tail2 dummy}
set position 0
foreach low_net $resistors {
    set x0 [expr {$x_res + $position * $resistor_pitch}]
    set centre($position) [expr {$x0 + 0.175}]
    box [q $x0] [q $y_res] [q $x0] [q $y_res]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrd$position l $resistor_length guard 0
    if {$low_net eq "dummy"} {
        rect m1 [expr {$centre($position) - 0.115}] $pad_low [expr {$centre($position) + 0.115}] $pad_high
        stub res VSS $centre($position) $pad_low
    } elseif {$low_net ne "rd2"} {
        stub res $low_net $centre($position) $pad_low
    }
    incr position
}
foreach {left right y} [list 1 2 $pad_high 2 3 $pad_low 3 4 $pad_high] {
    rect m1 [expr {$centre($left) - 0.115}] [expr {$y - 0.115}] [expr {$centre($right) + 0.115}] [expr {$y + 0.115}]
}

# TRACKS, SPINES AND PORTS
route_tracks
label_ports {VDD VSS IB CMS VMID OUT}
label_nets {tail tail2}
finish_cell cm_amp true
