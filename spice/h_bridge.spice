* Electrode chopper, make-before-break, bypassed while BYP is high.

* INVERTER
.subckt hb_inv IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice for hole mobility
.ends hb_inv

* DELAY
* Sets the overlap of the two switch pairs, about 1 ns. The load on mid is
* a pfet MOS capacitor to VDD, which stays inverted while mid rises to
* mid-supply, the edge that sets the overlap. At 1.5/1.5 it gives the
* overlap of the 10 fF ideal capacitor it replaces within 0.1 ns at every
* corner.
.subckt hb_delay IN OUT VDD VSS
XMN1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ long channel for delay
XMP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ long channel, twice for hole mobility
XMN2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ long channel for delay
XMP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ long channel, twice for hole mobility
XMC VDD mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ delay load, about 10 fF with mid below mid-supply
.ends hb_delay

* THREE-INPUT NOR
.subckt hb_nor3 A B C OUT VDD VSS
XMN1 OUT A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMN2 OUT B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMN3 OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMP1 p1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ three in series, four times the nfet
XMP2 p2 B p1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ matches XMP1
XMP3 OUT C p2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ matches XMP1
.ends hb_nor3

* BRIDGE
.subckt h_bridge VDD VSS PH BYP SRC SNK ELP ELN

* receivers
XIPH PH ph_b VDD VSS hb_inv
XIPH2 ph_b ph_i VDD VSS hb_inv
XIBY BYP byp_b VDD VSS hb_inv
XIBY2 byp_b byp_i VDD VSS hb_inv

* overlap generator
* off_a opens the PH-high pair, off_b the PH-low pair. Each can rise only
* after the other has fallen and its delay has passed, so the two are never
* high together and one pair is always closed. BYP holds both low.
XNA ph_i off_b_d byp_i off_a VDD VSS hb_nor3
XNB ph_b off_a_d byp_i off_b VDD VSS hb_nor3
XDA off_a off_a_d VDD VSS hb_delay
XDB off_b off_b_d VDD VSS hb_delay
XIA off_a on_a VDD VSS hb_inv
XIB off_b on_b VDD VSS hb_inv

* switches
* The source pair is lvt. A regular pfet with its source near 1 V has about
* 0.1 V of overdrive at ss_cold and dropped 0.32 V at load-mode full scale,
* which left the cascoded DAC units no compliance.
XS1 ELP off_a SRC VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ lvt minimum L, 0.11 V at 160 uA at ss_cold
XS2 ELN off_b SRC VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ matches XS1
XS3 ELP on_b SNK VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 0.13 V at 160 uA at ss_cold
XS4 ELN on_a SNK VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ matches XS3
.ends h_bridge
