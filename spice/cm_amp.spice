* Electrode common-mode amplifier with a current output into the sink node.
* OUT sources current when CMS is below VMID and sinks it when above.
.subckt cm_amp VDD VSS IB CMS VMID OUT

* BIAS
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ 10 uA diode, W/L 8 so the tail can run at low VDSAT
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 5 uA tail, VDSAT about 0.1 V

* INPUT PAIR
* Strong inversion on purpose: the low gm keeps the loop crossover near
* 2 MHz with about 6 pF on the electrodes, under the PGA's bandwidth. The pair
* is lvt because a standard pair at VMID = 0.81 V left the tail 0.11 V into
* triode at ss, 1.62 V and -20 C.
XM1 d1 VMID tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ W/L 1 for a low gm
XM2 d2 CMS tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matches XM1

* MIRRORS, K = 1
* Unity mirrors keep the loop crossover near 1.5 MHz, under the pole that the
* string's distributed capacitance puts at the centre tap.
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 2.5 uA diode
XM4 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matches XM3
XM5 OUT d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ sources up to 5 uA
XM6 d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matches XM5
XM7 d3 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 2.5 uA diode
XM8 OUT d3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ sinks up to 5 uA
.ends cm_amp
