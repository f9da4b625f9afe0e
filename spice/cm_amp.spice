* Electrode common-mode amplifier with a current output into the sink node.
* OUT sources current when CMS is below VMID and sinks it when above.
.subckt cm_amp VDD VSS IB CMS VMID OUT

* BIAS
* The tail is split in two, one under each side of the pair, so that the
* degeneration between them carries no current at balance and costs the
* tails no headroom.
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58  $ 10 uA diode, W/L 16
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 2.5 uA, W/L 8 at half the current lowers VDSAT by a third: one 5 uA tail of 8/2 left 52 mV over VDSAT at ss_cold drawn
XMT2 tail2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMT

* DEGENERATION
* The string's distributed capacitance delays the centre tap that the
* loop senses, by about 36 deg at 0.85 MHz at 0 dB, where no lead
* capacitor bypasses the string. The degeneration halves the pair's gm
* and so the loop's crossover, to about 0.35 MHz, while the whole 5 uA
* can still be steered to OUT, as the sink's mismatch needs at the top
* codes. Four 22 um units of 0.35 um high_po, about 86 kOhm at tt, 2/gm
* of the pair.
XRD1 tail rd1 VSS sky130_fd_pr__res_high_po_0p35 l=22  $ about 21 kOhm, narrow for a short unit
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po_0p35 l=22  $ as XRD1
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po_0p35 l=22  $ as XRD1
XRD4 rd3 tail2 VSS sky130_fd_pr__res_high_po_0p35 l=22  $ as XRD1

* INPUT PAIR
* Strong inversion on purpose, for a low gm. The pair is lvt because a
* standard pair at VMID = 0.81 V left the tail 0.11 V into triode at ss,
* 1.62 V and -20 C.
XM1 d1 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ W/L 1 for a low gm
XM2 d2 CMS tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matches XM1

* MIRRORS, K = 1
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 2.5 uA diode
XM4 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matches XM3
XM5 OUT d1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ sources up to 5 uA
XM6 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matches XM5
XM7 d3 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 2.5 uA diode
XM8 OUT d3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ sinks up to 5 uA
.ends cm_amp
