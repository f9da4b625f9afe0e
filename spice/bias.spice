* IREF mirror tree: three sinking outputs for PMOS-tailed blocks, three sourcing outputs for NMOS-tailed blocks
.subckt bias VDD VSS IREF IBN1 IBN2 IBN3 IBP1 IBP2 IBP3

* REFERENCE
* Each NMOS branch is a mirror device under an lvt cascode that shares its
* gate. The cascode runs in weak inversion and leaves the mirror device 30
* to 50 mV above its VDSAT, the same in the diode and in every output.
* A mirror device is two 30/15 halves in series, which act as one 30/30
* device. The kit's models end at L = 20 um, and at a fixed W/L and
* current the mismatch falls only with L, so the length is made in series.
XMN0U n0 IREF n0m VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ 30/30 in all for matching, 0.25 V VDSAT at 10 uA
XMN0L n0m IREF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ lower half of XMN0, in triode
XMC0 IREF IREF n0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ W/L 80 for a low VGS

* SINKING OUTPUTS
XMN1U n1 IREF n1m VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ 1:1, first OTA
XMN1L n1m IREF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ lower half of XMN1, in triode
XMC1 IBN1 IREF n1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ matches XMC0
XMN2U n2 IREF n2m VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ 1:1, second OTA
XMN2L n2m IREF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ lower half of XMN2, in triode
XMC2 IBN2 IREF n2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ matches XMC0
XMN3U n3 IREF n3m VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ 1:1, current DAC reference
XMN3L n3m IREF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ lower half of XMN3, in triode
XMC3 IBN3 IREF n3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ matches XMC0

* PMOS TURN-AROUND
* The regular-threshold mirror is wide, so its gate, 0.42 V at ss and
* 1.62 V, still leaves the cascoded NMOS feed saturated. Its lvt cascode
* shares the gate and is narrow, which leaves 0.16 to 0.21 V across the
* mirror device.
XMN4U n4 IREF n4m VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ 1:1 into the PMOS diode
XMN4L n4m IREF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58  $ lower half of XMN4, in triode
XMC4 pg IREF n4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ matches XMC0
XMP0 p0 pg VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58  $ W/L 25, VSG near threshold at 10 uA
XPC0 pg pg p0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ W/L 2, VSG 0.16 to 0.21 V below the mirror's

* SOURCING OUTPUTS
XMP1 p1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58  $ 1:1, VH comparator
XPC1 IBP1 pg p1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matches XPC0
XMP2 p2 pg VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58  $ 1:1, VL comparator
XPC2 IBP2 pg p2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matches XPC0
XMP3 p3 pg VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=2 as=14.5 ad=14.5 ps=100.58 pd=100.58  $ 1:1, common-mode amplifier
XPC3 IBP3 pg p3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matches XPC0

.ends bias
