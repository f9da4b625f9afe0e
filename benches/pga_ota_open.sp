pga_ota open: open-loop gain and unity-gain frequency of one OTA as the PGA loads it
.include ../spice/pga_ota.spice

.param vdd=1.8

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Ibias ib 0 10u

* DEVICE UNDER TEST
* The output is held at mid-supply through a 1 GOhm feedback resistor,
* and the 1 F capacitor grounds the inverting input for every frequency
* measured, so the loop is open above a fraction of a nanohertz.
XDUT vdd 0 ib inp inn out pga_ota
Vinp inp mid dc 0 ac 1
Rfb out inn 1g
Cfb inn mid 1

* LOAD
* About 100 kOhm of string to the common mode, and the lead capacitor with
* the demodulator, comparator and wiring at the output.
Rstring out mid 100k
Cload out 0 2p

.control
set num_threads=1
save v(out)
op
ac dec 20 1 1g
let gain = vdb(out)
let dc_gain_db = gain[0]
meas ac ugf when vdb(out)=0 fall=1
if ugf > 0
  let ugf_mhz = ugf/1e6
  print dc_gain_db ugf_mhz
end
.endc
.end
