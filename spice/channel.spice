* Skin impedance channel, analog top.
.subckt channel VDD VSS IREF MODE ELP ELN OUTP OUTN PH BYP STB C0 C1 C2 G0 G1 G2 G3 G4 HI LO
XCORE VDD VSS IREF MODE ELP ELN OUTP OUTN PH BYP STB C0 C1 C2 G0 G1 G2 G3 G4 HI LO snk snk channel_core
.ends channel

* CORE
* The common-mode amplifier output (CMOUT) is a port of its own, apart from
* the sink node, so that the loop bench can break it.
.subckt channel_core VDD VSS IREF MODE ELP ELN OUTP OUTN PH BYP STB C0 C1 C2 G0 G1 G2 G3 G4 HI LO CMOUT SNK

* BIAS
XBIAS VDD VSS IREF ib_ota1 ib_ota2 ib_dac ib_cmph ib_cmpl ib_cm bias

* INJECTOR
XDAC VDD VSS ib_dac MODE C0 C1 C2 src SNK current_dac
XHB VDD VSS PH BYP src SNK ELP ELN h_bridge
XCM VDD VSS ib_cm cms vmid CMOUT cm_amp

* AMPLIFIER AND DEMODULATOR
XPGA VDD VSS ib_ota1 ib_ota2 ELP ELN amp_p amp_n cms G0 G1 G2 G3 G4 pga
XDEM VDD VSS PH amp_p amp_n OUTP OUTN demodulator

* WINDOW COMPARATOR
XREF VDD VSS vmid vhp vhn vlp vln references
XCMPH VDD VSS ib_cmph OUTP OUTN vhp vhn STB HI comparator
XCMPL VDD VSS ib_cmpl OUTP OUTN vlp vln STB LO comparator

* WIRE LOADS
Cw1 src VSS 30f  $ DAC to bridge
Cw2 SNK VSS 30f  $ DAC to bridge
Cw3 cms VSS 20f  $ centre tap to the common-mode amplifier
Cw4 amp_p VSS 30f  $ amplifier to demodulator
Cw5 amp_n VSS 30f  $ amplifier to demodulator
Cw6 OUTP VSS 40f  $ to both comparators
Cw7 OUTN VSS 40f  $ to both comparators
Cw8 ELP VSS 50f  $ bridge to the pad
Cw9 ELN VSS 50f  $ bridge to the pad
Cw10 CMOUT VSS 20f  $ common-mode amplifier to the sink node
.ends channel_core
