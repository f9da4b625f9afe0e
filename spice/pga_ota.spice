* Two-stage Miller OTA for the PGA, lvt PMOS input pair in weak inversion.
.subckt pga_ota VDD VSS IB INP INN OUT

* BIAS MIRROR
XM0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58  $ 10 uA diode, low VDSAT so the tail can use the same density
XM5 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=1 as=52.2 ad=52.2 ps=360.58 pd=360.58  $ 36 uA tail, more of the budget in the first stage for noise and GBW
XM7 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=290 l=1 as=84.1 ad=84.1 ps=580.58 pd=580.58  $ 58 uA second-stage load, the rest of the 94 uA

* INPUT PAIR
* The n-well is tied to TAIL to remove the body effect, because the pair must
* take a 0.95 V input at ss and 1.62 V.
XM1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 as=145 ad=145 ps=1000.58 pd=1000.58  $ W/L 1000 for weak inversion, 250 um2 for flicker
XM2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 as=145 ad=145 ps=1000.58 pd=1000.58  $ matches XM1

* TRACKING CASCODE
* The lvt pair alone gives a gain near 7 (gds about 46 uS at 17 uA), so it
* is cascoded. The cascode gate follows TAIL one lvt diode drop down, which
* keeps the pair's VSD fixed over the input range: 0.16 to 0.18 V with the
* input 140 mV under mid-supply, where TAIL is lowest (schematic operating
* points at the three corners). That drop is set so that the cascodes
* still keep 50 mV of saturation margin there at ff_hot (56 mV).
XM8 MIR CASC D1 TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.58 pd=200.58  $ L=1 for output resistance; W/L 100, since its gate on D1 over its 1/gm is a pole of the signal path, and halving it won about 3 deg at ff_hot and 0 dB
XM9 STG1 CASC D2 TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=1 as=29 ad=29 ps=200.58 pd=200.58  $ matches XM8
XM10 CASC CASC TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 as=0.174 ad=0.174 ps=1.78 pd=1.78  $ level shift, W/L sets the pair VSD; half of the old 1.2 with the cascodes halved
* The cascode gate current comes from IB, not from the load mirror. Taken
* from MIR it stopped with the input at VDD, both cascodes shut off and the
* amplifier stayed latched with its output high at ss and -20 C.
XM11 CASC NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ about 1.2 uA
XM12 NB IB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58  $ 1.2 uA, 6/50 of the IB diode
XM13 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=10 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ matches XM11

* MIRROR LOAD
* A plain nfet_01v8 mirror set about 41 nV/rtHz of the input noise, because
* its gm was 0.55 times the pair's and its flicker coefficient is eight times
* the lvt pfet's. The lvt nfet has a third of that coefficient and a lower
* VGS, and the freed headroom goes into source degeneration. The mirror's
* gate capacitance over its effective gm is a pole-zero pair in the signal
* path: at 40/5 it sat near 5 MHz and made the open-loop gain rise again
* above the crossover, so the devices are short. At 8/1 their VGS took the
* headroom of the cascode on MIR, and the follower's gain at 0 dB rose to
* 1.003 (1.010 at 0.2 V of swing, ff_hot) against 1.0007 with 40/5; 16/1
* with less degeneration brings it to 1.0001.
XM3 MIR MIR S3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ W/L 16 for a small VGS, 16 um2 so the mirror's pole lies far above the crossover
XM4 STG1 MIR S4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ matches XM3
* Each degeneration resistor is two 1.41 um units in series, drawn ABBA.
XR3A S3 R3M VSS sky130_fd_pr__res_high_po_1p41 l=14  $ about 7 kOhm for both units, 0.12 V at 18 uA, which leaves the cascode on MIR its headroom
XR3B R3M VSS VSS sky130_fd_pr__res_high_po_1p41 l=14  $ second unit of XR3
XR4A S4 R4M VSS sky130_fd_pr__res_high_po_1p41 l=14  $ matches XR3A
XR4B R4M VSS VSS sky130_fd_pr__res_high_po_1p41 l=14  $ matches XR3B

* SECOND STAGE
XM6 OUT STG1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 as=13.92 ad=13.92 ps=96.58 pd=96.58  $ wide for gm, 0.3 um so its gate adds little to STG1 and the pole of XRZ with that node stays damped

* COMPENSATION
* The gain must fall through 0 dB once, at 20 dB a decade or more, and the
* loop at 0 dB keep 55 deg within 3 dB of its crossing at ff_hot. XRZ puts
* its zero well above the crossover: a longer XRZ wins margin at ff_hot but
* flattens the gain through 0 dB at ss_cold, where the resistor is highest
* and the other poles lie highest. The Miller capacitance lowers the
* crossover until both hold.
XRZ STG1 ZERO VSS sky130_fd_pr__res_high_po_1p41 l=5.2  $ about 1.5 kOhm, over 1/gm of XM6, so the zero is in the left half-plane and high
* Two units side by side beside the second stage, because the kit draws no
* plate over 30 um.
XCCA ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ about 1.6 pF, 3.1 pF for both, for a 12.6 MHz gain-bandwidth at ss_cold
XCCB ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ matches XCCA

.ends pga_ota
