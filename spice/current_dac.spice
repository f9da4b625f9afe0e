* Binary current DAC for the electrode drive, PMOS source and NMOS sink.
* A cell of weight w holds 4w identical units. C_b enables w of them and
* C_b with MODE the other 3w, so load mode is exactly four times tissue mode.
*
* Every unit is an instance of its own, so that each draws its own
* mismatch and the layout's units match these one to one.

* UNITS
* A source unit is a switch at VDD, an lvt mirror device and a cascode
* biased from C. At the source the switch has the whole supply as gate
* drive, and its drop is the same in the reference units, which keep
* theirs closed. An open switch leaves three devices in series between VDD
* and SRC, so the units' drains join SRC without a group switch, whose
* leakage at ff_hot and drop at ss_cold were both too large.
*
* Only the mirror's threshold mismatch counts. With its overdrive fixed by
* the headroom, the current sigma falls only as L grows, so the mirror is
* two devices in series at 18 um each, past the kit's longest model.
.subckt dac_punit D G C OFF VDD
XS s OFF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ regular for low leakage open, under 20 mV closed
XM1 m1 G s VDD sky130_fd_pr__pfet_01v8_lvt w=27 l=18 as=7.83 ad=7.83 ps=54.58 pd=54.58  $ with XM2 one 36 um device, 0.17 % sigma against the reference at ss_cold
XM2 mid G m1 VDD sky130_fd_pr__pfet_01v8_lvt w=27 l=18 as=7.83 ad=7.83 ps=54.58 pd=54.58  $ W/L 0.75 keeps VDSAT at 0.25 to 0.37 V, 27 um within reach of two tap rows
XC D C mid VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ W/L 16, VDSAT 0.10 to 0.13 V
.ends dac_punit

* A sink unit is a mirror device under an lvt cascode that shares its gate.
.subckt dac_nunit D G VSS
XM mid G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 5 uA at 0.16 to 0.22 V VDSAT
XC D G mid VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ W/L 40, weak inversion, leaves XM 0.22 to 0.26 V
.ends dac_nunit

* LOGIC INPUT
* ON follows IN, OFF is its complement.
.subckt dac_logic_in IN ON OFF VDD VSS
XMN1 OFF IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ static select, minimum size
XMP1 OFF IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice for hole mobility
XMN2 ON OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMP2 ON OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice for hole mobility
.ends dac_logic_in

* ON high when both A and B are high.
.subckt dac_and A B ON OFF VDD VSS
XMN1 OFF A mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ stacked pair, twice the width
XMN2 mid B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ matches XMN1
XMP1 OFF A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ single pull-up, minimum pfet
XMP2 OFF B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ matches XMP1
XMN3 ON OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMP3 ON OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice for hole mobility
.ends dac_and

* SINK SWITCHES
* Each switch carries at most 60 uA. The sink only has to match roughly,
* because the common-mode amplifier trims the sink node with a current.
.subckt dac_nswitch A B ON VSS
XM A ON B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ about 1.3 kOhm on at ss_cold, 80 mV at 60 uA
.ends dac_nswitch

* DAC
.subckt current_dac VDD VSS IB MODE C0 C1 C2 SRC SNK

* reference
* IB pulls 10 uA out of two units whose mirror gates sit at the cascode
* drain, so IB stays one lvt VSG below VDD, about 0.5 V at ss and 1.62 V.
* They are units like every other, so the CODE 0 current is half of IB.
XPD_1 IB IB pcas VSS VDD dac_punit
XPD_2 IB IB pcas VSS VDD dac_punit

* cascode bias
* The diode is an lvt device of low W/L, so the cascode gate follows the
* units' threshold and leaves their mirror devices 44 to 65 mV above VDSAT
* with SRC at the tissue-mode compliance extreme.
XMB1 pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ W/L 1/12, 44 mV over VDSAT on the mirror stack and 168 mV on the cascode at ss_cold
XMB2 pcas ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ a quarter of a sink unit, about 1.2 uA

* turn-around, one source unit into one sink unit
XPT ngate IB pcas VSS VDD dac_punit

* start-up
* The cascode bias is a loop with a zero-current state: pcas near VDD turns
* every cascode off, IB falls to 0 V and ngate is left to leakage, which at
* ss_cold after a supply ramp held the DAC dead for 6.7 ms. XSU then sees
* pcas over IB by a whole threshold and feeds ngate, and XMB2 pulls pcas
* down. In operation IB sits 0.12 to 0.17 V above pcas, and 0.04 to 0.27 V
* under ngate, so XSU is off with either end as its source.
XSU ngate IB pcas VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ regular threshold for little leakage, small, it only has to beat leakage
XND ngate ngate VSS dac_nunit

* selects
XLM MODE mode_on mode_off VDD VSS dac_logic_in
XL0 C0 c0_on c0_off VDD VSS dac_logic_in
XL1 C1 c1_on c1_off VDD VSS dac_logic_in
XL2 C2 c2_on c2_off VDD VSS dac_logic_in
XA0 C0 MODE a0_on a0_off VDD VSS dac_and
XA1 C1 MODE a1_on a1_off VDD VSS dac_and
XA2 C2 MODE a2_on a2_off VDD VSS dac_and

* source, base cell (one unit always, three with MODE)
XPB1 SRC IB pcas VSS VDD dac_punit
XPB3_1 SRC IB pcas mode_off VDD dac_punit
XPB3_2 SRC IB pcas mode_off VDD dac_punit
XPB3_3 SRC IB pcas mode_off VDD dac_punit

* source, bit 0
XP01 SRC IB pcas c0_off VDD dac_punit
XP03_1 SRC IB pcas a0_off VDD dac_punit
XP03_2 SRC IB pcas a0_off VDD dac_punit
XP03_3 SRC IB pcas a0_off VDD dac_punit

* source, bit 1
XP11_1 SRC IB pcas c1_off VDD dac_punit
XP11_2 SRC IB pcas c1_off VDD dac_punit
XP13_1 SRC IB pcas a1_off VDD dac_punit
XP13_2 SRC IB pcas a1_off VDD dac_punit
XP13_3 SRC IB pcas a1_off VDD dac_punit
XP13_4 SRC IB pcas a1_off VDD dac_punit
XP13_5 SRC IB pcas a1_off VDD dac_punit
XP13_6 SRC IB pcas a1_off VDD dac_punit

* source, bit 2
XP21_1 SRC IB pcas c2_off VDD dac_punit
XP21_2 SRC IB pcas c2_off VDD dac_punit
XP21_3 SRC IB pcas c2_off VDD dac_punit
XP21_4 SRC IB pcas c2_off VDD dac_punit
XP23_1 SRC IB pcas a2_off VDD dac_punit
XP23_2 SRC IB pcas a2_off VDD dac_punit
XP23_3 SRC IB pcas a2_off VDD dac_punit
XP23_4 SRC IB pcas a2_off VDD dac_punit
XP23_5 SRC IB pcas a2_off VDD dac_punit
XP23_6 SRC IB pcas a2_off VDD dac_punit
XP23_7 SRC IB pcas a2_off VDD dac_punit
XP23_8 SRC IB pcas a2_off VDD dac_punit
XP23_9 SRC IB pcas a2_off VDD dac_punit
XP23_10 SRC IB pcas a2_off VDD dac_punit
XP23_11 SRC IB pcas a2_off VDD dac_punit
XP23_12 SRC IB pcas a2_off VDD dac_punit

* sink, base cell
XNB1 nb_1 ngate VSS dac_nunit
XNB3_1 nb_3 ngate VSS dac_nunit
XNB3_2 nb_3 ngate VSS dac_nunit
XNB3_3 nb_3 ngate VSS dac_nunit
XSNB1 SNK nb_1 VDD VSS dac_nswitch
XSNB3 SNK nb_3 mode_on VSS dac_nswitch

* sink, bit 0
XN01 n0_1 ngate VSS dac_nunit
XN03_1 n0_3 ngate VSS dac_nunit
XN03_2 n0_3 ngate VSS dac_nunit
XN03_3 n0_3 ngate VSS dac_nunit
XSN01 SNK n0_1 c0_on VSS dac_nswitch
XSN03 SNK n0_3 a0_on VSS dac_nswitch

* sink, bit 1
XN11_1 n1_1 ngate VSS dac_nunit
XN11_2 n1_1 ngate VSS dac_nunit
XN13_1 n1_3 ngate VSS dac_nunit
XN13_2 n1_3 ngate VSS dac_nunit
XN13_3 n1_3 ngate VSS dac_nunit
XN13_4 n1_3 ngate VSS dac_nunit
XN13_5 n1_3 ngate VSS dac_nunit
XN13_6 n1_3 ngate VSS dac_nunit
XSN11 SNK n1_1 c1_on VSS dac_nswitch
XSN13 SNK n1_3 a1_on VSS dac_nswitch

* sink, bit 2
XN21_1 n2_1 ngate VSS dac_nunit
XN21_2 n2_1 ngate VSS dac_nunit
XN21_3 n2_1 ngate VSS dac_nunit
XN21_4 n2_1 ngate VSS dac_nunit
XN23_1 n2_3 ngate VSS dac_nunit
XN23_2 n2_3 ngate VSS dac_nunit
XN23_3 n2_3 ngate VSS dac_nunit
XN23_4 n2_3 ngate VSS dac_nunit
XN23_5 n2_3 ngate VSS dac_nunit
XN23_6 n2_3 ngate VSS dac_nunit
XN23_7 n2_3 ngate VSS dac_nunit
XN23_8 n2_3 ngate VSS dac_nunit
XN23_9 n2_3 ngate VSS dac_nunit
XN23_10 n2_3 ngate VSS dac_nunit
XN23_11 n2_3 ngate VSS dac_nunit
XN23_12 n2_3 ngate VSS dac_nunit
XSN21 SNK n2_1 c2_on VSS dac_nswitch
XSN23 SNK n2_3 a2_on VSS dac_nswitch

.ends current_dac
