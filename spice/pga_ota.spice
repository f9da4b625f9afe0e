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
* keeps the pair at about 0.13 V of VSD over the whole input range. That
* drop is set so that the cascodes still keep 50 mV of saturation margin
* at ff_hot with the input 140 mV under mid-supply, where TAIL is lowest.
XM8 MIR CASC D1 TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=1 as=58 ad=58 ps=400.58 pd=400.58  $ L=1 for output resistance, W/L 200 for a small VSG
XM9 STG1 CASC D2 TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=1 as=58 ad=58 ps=400.58 pd=400.58  $ matches XM8
XM10 CASC CASC TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 as=0.348 ad=0.348 ps=2.98 pd=2.98  $ level shift, W/L sets the pair VSD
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
* VGS, and the freed headroom goes into source degeneration, which brings
* the load's effective gm to about a fifth of the pair's. Both together
* leave the loads about 7 nV/rtHz.
XM3 MIR MIR S3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ 200 um2 for flicker, moderate inversion for a small VGS
XM4 STG1 MIR S4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 as=11.6 ad=11.6 ps=80.58 pd=80.58  $ matches XM3
* Each degeneration resistor is two 1.41 um units in series, drawn ABBA.
XR3A S3 R3M VSS sky130_fd_pr__res_high_po_1p41 l=20.7  $ about 10 kOhm for both units, 0.18 V at 18 uA
XR3B R3M VSS VSS sky130_fd_pr__res_high_po_1p41 l=20.7  $ second unit of XR3
XR4A S4 R4M VSS sky130_fd_pr__res_high_po_1p41 l=20.7  $ matches XR3A
XR4B R4M VSS VSS sky130_fd_pr__res_high_po_1p41 l=20.7  $ matches XR3B

* SECOND STAGE
XM6 OUT STG1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 as=13.92 ad=13.92 ps=96.58 pd=96.58  $ wide for gm, 0.3 um so its gate adds little to STG1 and the pole of XRZ with that node stays damped

* COMPENSATION
* XRZ puts the zero just above the crossover instead of under it, so the gain
* falls through 0 dB once, at 20 dB a decade or more. The first stage already
* lags about 35 deg at the crossover, more than half of it in the degenerated
* mirror, so the zero cannot move higher: an XRZ short enough to keep the gain
* monotonic leaves the loop under 55 deg at ff_hot. The gain therefore still
* rises by up to 1.6 dB between 33 and 68 MHz, 2.6 dB under unity at ss_cold.
XRZ STG1 ZERO VSS sky130_fd_pr__res_high_po_1p41 l=19  $ about 4.7 kOhm
* Two units side by side beside the second stage, because the kit draws no
* plate over 30 um.
XCCA ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ about 1.15 pF, 2.3 pF for both, which with XRZ keeps 60 deg at ff_hot and 8 dB
XCCB ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ matches XCCA

.ends pga_ota
