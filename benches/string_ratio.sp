* string_ratio: tap ratio of the PGA string at each gain step against its unit-count ratio
.include ../spice/pga_string.spice

.param vdd=1.8 step=0

* SUPPLY, GAIN SELECT
VDD vdd 0 {vdd}
VG0 g0 0 {step == 0 ? vdd : 0}
VG1 g1 0 {step == 1 ? vdd : 0}
VG2 g2 0 {step == 2 ? vdd : 0}
VG3 g3 0 {step == 3 ? vdd : 0}
VG4 g4 0 {step == 4 ? vdd : 0}

* OUTPUTS
* Driven as the OTAs drive them, 100 mV either side of mid-supply at DC and
* in antiphase for the AC run.
Voutp outp 0 dc {vdd/2 + 0.1} ac 0.5
Voutn outn 0 dc {vdd/2 - 0.1} ac 0.5 180

* INVERTING GATES
* Each tap output carries one OTA input device, its source and well held at
* the pair's tail, which loads the tap with the whole gate capacitance.
Vtail tail 0 {vdd/2 + 0.35}
Vdrain drain 0 0.4
XGP drain fbp tail tail sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 as=145 ad=145 ps=1000.58 pd=1000.58
XGN drain fbn tail tail sky130_fd_pr__pfet_01v8_lvt w=500 l=0.5 as=145 ad=145 ps=1000.58 pd=1000.58

* DEVICE UNDER TEST
XDUT vdd 0 outp outn fbp fbn cms g0 g1 g2 g3 g4 pga_string

.control
set num_threads=1
save outp outn fbp fbn

* Results are kept in the const plot, which every analysis can reach.
setplot const
let inner = vector(5)
let inner[0] = 796
let inner[1] = 316
let inner[2] = 126
let inner[3] = 50
let inner[4] = 20
let dc_errors = vector(5)
let ac_errors = vector(5)
let worst_error_pct = 0
foreach index 0 1 2 3 4
  alterparam step = $index
  reset
  op
  let dc_errors[$index] = 100*((v(fbp) - v(fbn))/(v(outp) - v(outn))/(inner[$index]/796) - 1)
  ac lin 1 5k 5k
  let ac_errors[$index] = 100*(mag(v(fbp) - v(fbn))/mag(v(outp) - v(outn))/(inner[$index]/796) - 1)
  let dc_error = dc_errors[$index]
  let ac_error = ac_errors[$index]
  echo "dc_error_pct_step$index = $&dc_error"
  echo "ac_error_pct_step$index = $&ac_error"
  if abs(dc_error) > worst_error_pct
    let worst_error_pct = abs(dc_error)
  end
  if abs(ac_error) > worst_error_pct
    let worst_error_pct = abs(ac_error)
  end
end
echo "worst_error_pct = $&worst_error_pct"
.endc
.end
