* Window comparator slice: cross-coupled lvt preamplifier, StrongARM latch and NOR SR latch.
.subckt comparator VDD VSS IB INP INN REFP REFN STB OUT

* BIAS MIRROR
XMD1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ half of the 10 uA diode, VDSAT near 0.1 V
XMD2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ other half, repeated so each tail is one unit
XMTA tail_a IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ 5 uA tail, saturated within 0.17 V at ss
XMTB tail_b IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ matches XMTA

* INPUT PAIRS
* Pair A takes INP against REFP and pair B takes REFN against INN, with drains
* crossed so that each pair is balanced at its own trip point. Each device is
* drawn as eight 15 um fingers in two common-centroid rows, which LVS merges.
XMA1 pre_n INP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=2.5 as=34.8 ad=34.8 ps=240.58 pd=240.58  $ 300 um2 for offset, W/L 48 for weak inversion
XMA2 pre_p REFP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=2.5 as=34.8 ad=34.8 ps=240.58 pd=240.58  $ matches XMA1
XMB3 pre_n REFN tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=2.5 as=34.8 ad=34.8 ps=240.58 pd=240.58  $ matches XMA1
XMB4 pre_p INN tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=2.5 as=34.8 ad=34.8 ps=240.58 pd=240.58  $ matches XMA1

* LOADS
* Each load is eight 62.5 um units of the 1.41 um poly resistor in series,
* interleaved with the other load in the layout: about 118 kOhm, 0.6 V at 5 uA.
XRL1A VDD rl1_1 VSS sky130_fd_pr__res_high_po_1p41 l=62.5  $ 1.41 um wide for matching
XRL1B rl1_1 rl1_2 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL1C rl1_2 rl1_3 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL1D rl1_3 rl1_4 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL1E rl1_4 rl1_5 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL1F rl1_5 rl1_6 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL1G rl1_6 rl1_7 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL1H rl1_7 pre_n VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL2A VDD rl2_1 VSS sky130_fd_pr__res_high_po_1p41 l=62.5  $ matches XRL1
XRL2B rl2_1 rl2_2 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL2C rl2_2 rl2_3 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL2D rl2_3 rl2_4 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL2E rl2_4 rl2_5 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL2F rl2_5 rl2_6 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL2G rl2_6 rl2_7 VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XRL2H rl2_7 pre_p VSS sky130_fd_pr__res_high_po_1p41 l=62.5
XCL1 pre_n VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.5 pF, limits noise bandwidth and absorbs kickback
XCL2 pre_p VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ matches XCL1

* STROBE INPUT
XMI1 stb_b STB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ logic receiver
XMI2 stb_b STB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ logic receiver
XMI3 clk stb_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ drives the latch tail and precharge gates
XMI4 clk stb_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ drives the latch tail and precharge gates

* STRONGARM LATCH
XMS0 sa_tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ weak, so the input pair stays saturated while it integrates
XMS1 sa_a pre_p sa_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 8 um2 so its offset over the preamplifier gain stays small
XMS2 sa_b pre_n sa_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMS1
XMS3 latch_a latch_b sa_a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ cross-coupled, moderate size for matching
XMS4 latch_b latch_a sa_b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matches XMS3
XMS5 latch_a latch_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ cross-coupled, moderate size for matching
XMS6 latch_b latch_a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matches XMS5
XMS7 latch_a clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ precharge
XMS8 latch_b clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ precharge
XMS9 sa_a clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ precharge, clears memory on the inner nodes
XMS10 sa_b clk VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ precharge, clears memory on the inner nodes

* LATCH BUFFERS
* Each latch node drives one inverter. Driving the SR latch gates directly
* loaded the two nodes unequally according to the last decision, which showed
* up as a millivolt of input-referred hysteresis.
XMN1 set latch_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum, equal load on both latch nodes
XMN2 set latch_a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ minimum, equal load on both latch nodes
XMN3 reset latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ matches XMN1
XMN4 reset latch_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matches XMN2

* SR LATCH
* Both buffers are low while STB is low, which is the hold state of the NOR
* pair, so OUT keeps the last decision.
XMQB1 q_b set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum NOR
XMQB2 q_b q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum NOR
XMQB3 q_b_mid set VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ minimum NOR
XMQB4 q_b q q_b_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ minimum NOR
XMQ1 q reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum NOR
XMQ2 q q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum NOR
XMQ3 q_mid reset VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ minimum NOR
XMQ4 q q_b q_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ minimum NOR

* OUTPUT BUFFER
XMO1 OUT q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ drives about 10 fF
XMO2 OUT q_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ drives about 10 fF

.ends comparator
