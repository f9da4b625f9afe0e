* pga_ota_dc: tail saturation margin of the PGA amplifiers with the electrodes at 0.95 V
.include ../spice/bias.spice
.include ../spice/pga_ota.spice
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/demodulator.spice

.param vdd=1.8

* SUPPLY, GAIN SELECT
* At 0 dB each amplifier is a follower: its output closes on its inverting
* input through the tap switch.
VDD vdd 0 {vdd}
VG0 g0 0 {vdd}
VG1 g1 0 0
VG2 g2 0 0
VG3 g3 0 0
VG4 g4 0 0

* BIAS
* The unused outputs sink into or source from 50 kOhm, which keeps them
* saturated at 1.62 V.
Iref vdd iref 10u
XBIAS vdd 0 iref ib1 ib2 ibn3 ibp1 ibp2 ibp3 bias
Rbn3 vdd ibn3 50k
Rbp1 ibp1 0 50k
Rbp2 ibp2 0 50k
Rbp3 ibp3 0 50k

* ELECTRODES
* Both at the highest electrode level through 1 kOhm, with 2 pF to ground.
* The largest swing is 125 mV above mid-supply, so vdd/2 + 140 mV is 0.95 V
* at the slow corner.
Vin src 0 {vdd/2 + 0.14}
Rsp src inp 1k
Rsn src inn 1k
Cep inp 0 2p
Cen inn 0 2p

* DEVICE UNDER TEST
XDUT vdd 0 ib1 ib2 inp inn outp outn cms g0 g1 g2 g3 g4 pga
Ccms cms 0 50f  $ common-mode sense input

* NEXT STAGE
XDEM vdd 0 vdd outp outn demp demn demodulator

* TAIL REPLICA
* One 10/1 unit of the tail XM5, gate on IB1 and source on VDD like the tail,
* its drain set in the control block to the tail's node voltage. Its VDSAT
* is the tail's, read from its own operating point, so the bench needs no
* device name inside the amplifier, whose extracted netlist has none.
Vrep_d rep_d 0 0
XREP rep_d ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1

.control
set num_threads=1
op

* TAIL MARGIN
* VSD of the tail of the first amplifier from its nodes, and VSDsat from the
* replica at the same terminal voltages, after a second operating point.
let v_tail = v(xdut.xota1.tail)
alter vrep_d dc = $&v_tail
op
let vsd = v(vdd) - v(xdut.xota1.tail)
let vsdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat])
if vsdsat gt 0
  let tail_margin_mv = 1000*(vsd - vsdsat)
  echo "tail_margin_mv = $&tail_margin_mv"
end

* FOLLOWER ERROR
let follower_error_mv = 1000*(v(outp) - v(inp))
echo "follower_error_mv = $&follower_error_mv"
.endc
.end
