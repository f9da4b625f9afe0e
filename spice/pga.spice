* Instrumentation front stage, two pga_ota around one pga_string.

* PGA
.subckt pga VDD VSS IB1 IB2 INP INN OUTP OUTN CMS G0 G1 G2 G3 G4
XOTA1 VDD VSS IB1 INP FBP OUTP pga_ota
XOTA2 VDD VSS IB2 INN FBN OUTN pga_ota
XFB VDD VSS OUTP OUTN FBP FBN CMS G0 G1 G2 G3 G4 pga_string

* WIRE LOADS
* The routes between the OTAs and the string lie in neither drawn leaf.
Cw1 FBP VSS 15f  $ string taps to the inverting input
Cw2 FBN VSS 15f  $ string taps to the inverting input
Cw3 OUTP VSS 30f  $ OTA output to the string's end
Cw4 OUTN VSS 30f  $ OTA output to the string's end
.ends pga
