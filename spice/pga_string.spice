* Tapped res_high_po feedback string of the PGA, with its tap switches, logic inputs and lead capacitors.

* UNIT RESISTOR
* Every string section is a series chain of this one unit, so the gain ratios
* depend on unit counts alone. About 248 Ohm, 796 units in the string. The
* kit draws res_high_po only in fixed widths, and 5.73 um is the one that
* keeps 248 Ohm with at least 9.7 um2 (2.85 um needs 1.04 um, 3 um2).
.subckt pga_unit A B VSS
XR A B VSS sky130_fd_pr__res_high_po_5p73 l=3.19  $ about 248 Ohm (68 Ohm of heads, 56.5 Ohm/um), 200 kOhm in all, a light load; 18.3 um2 for gain matching
.ends pga_unit

.subckt pga_seg5 A B VSS
XU1 A N1 VSS pga_unit
XU2 N1 N2 VSS pga_unit
XU3 N2 N3 VSS pga_unit
XU4 N3 N4 VSS pga_unit
XU5 N4 B VSS pga_unit
.ends pga_seg5

.subckt pga_seg10 A B VSS
XS1 A N1 VSS pga_seg5
XS2 N1 B VSS pga_seg5
.ends pga_seg10

.subckt pga_seg15 A B VSS
XS1 A N1 VSS pga_seg5
XS2 N1 N2 VSS pga_seg5
XS3 N2 B VSS pga_seg5
.ends pga_seg15

.subckt pga_seg38 A B VSS
XS1 A N1 VSS pga_seg10
XS2 N1 N2 VSS pga_seg10
XS3 N2 N3 VSS pga_seg10
XS4 N3 N4 VSS pga_seg5
XU1 N4 N5 VSS pga_unit
XU2 N5 N6 VSS pga_unit
XU3 N6 B VSS pga_unit
.ends pga_seg38

.subckt pga_seg40 A B VSS
XS1 A N1 VSS pga_seg10
XS2 N1 N2 VSS pga_seg10
XS3 N2 N3 VSS pga_seg10
XS4 N3 B VSS pga_seg10
.ends pga_seg40

.subckt pga_seg95 A B VSS
XS1 A N1 VSS pga_seg40
XS2 N1 N2 VSS pga_seg40
XS3 N2 B VSS pga_seg15
.ends pga_seg95

.subckt pga_seg240 A B VSS
XS1 A N1 VSS pga_seg40
XS2 N1 N2 VSS pga_seg40
XS3 N2 N3 VSS pga_seg40
XS4 N3 N4 VSS pga_seg40
XS5 N4 N5 VSS pga_seg40
XS6 N5 B VSS pga_seg40
.ends pga_seg240

* TAP SWITCH
* Low-threshold devices: at ss, 1.62 V and -20 C the standard pair is barely
* on at mid-supply, and the lead capacitor current through it cost 3.5 % of
* gain at 32 dB.
.subckt pga_switch A B ON OFF VDD VSS
XMN A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ with XMP well under 1 kOhm at mid-supply
XMP A OFF B VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ shortest lvt pfet, width for hole mobility
.ends pga_switch

* LOGIC INPUT
.subckt pga_logic_in IN ON OFF VDD VSS
XMN1 OFF IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ minimum drive, static select
XMP1 OFF IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ balanced with XMN1
XMN2 ON OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ second phase for the switch nfets
XMP2 ON OFF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ balanced with XMN2
.ends pga_logic_in

* TAPPED STRING
* Everything of the pga except the two OTAs. The loop bench drives it alone,
* with both OTA outputs broken.
.subckt pga_string VDD VSS OUTP OUTN FBP FBN CMS G0 G1 G2 G3 G4

* string, OUTP to OUTN
XA1 OUTP TP1 VSS pga_seg240
XA2 TP1 TP2 VSS pga_seg95
XA3 TP2 TP3 VSS pga_seg38
XA4 TP3 TP4 VSS pga_seg15
XA5 TP4 CMS VSS pga_seg10
XB5 CMS TN4 VSS pga_seg10
XB4 TN4 TN3 VSS pga_seg15
XB3 TN3 TN2 VSS pga_seg38
XB2 TN2 TN1 VSS pga_seg95
XB1 TN1 OUTN VSS pga_seg240

* gain select
XL0 G0 ON0 OFF0 VDD VSS pga_logic_in
XL1 G1 ON1 OFF1 VDD VSS pga_logic_in
XL2 G2 ON2 OFF2 VDD VSS pga_logic_in
XL3 G3 ON3 OFF3 VDD VSS pga_logic_in
XL4 G4 ON4 OFF4 VDD VSS pga_logic_in

* tap switches, P side
XSP0 OUTP FBP ON0 OFF0 VDD VSS pga_switch
XSP1 TP1 FBP ON1 OFF1 VDD VSS pga_switch
XSP2 TP2 FBP ON2 OFF2 VDD VSS pga_switch
XSP3 TP3 FBP ON3 OFF3 VDD VSS pga_switch
XSP4 TP4 FBP ON4 OFF4 VDD VSS pga_switch

* tap switches, N side
XSN0 OUTN FBN ON0 OFF0 VDD VSS pga_switch
XSN1 TN1 FBN ON1 OFF1 VDD VSS pga_switch
XSN2 TN2 FBN ON2 OFF2 VDD VSS pga_switch
XSN3 TN3 FBN ON3 OFF3 VDD VSS pga_switch
XSN4 TN4 FBN ON4 OFF4 VDD VSS pga_switch

* lead capacitors
* The input pair puts about 0.5 pF on each inverting gate, which with tens of
* kOhm of string leaves a pole under the GBW in common mode. These capacitors
* carry the feedback past the string at high frequency. At 32 dB each one
* also makes a pole with the upper string, so it is kept as small as the
* margin at 8 dB allows.
XCP OUTP FBP sky130_fd_pr__cap_mim_m3_1 w=23 l=23  $ about 1.07 pF
XCN OUTN FBN sky130_fd_pr__cap_mim_m3_1 w=23 l=23  $ matches XCP

.ends pga_string
