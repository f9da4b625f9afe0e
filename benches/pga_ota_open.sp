pga_ota open: open-loop gain, gain-bandwidth and every unity-gain crossing of one OTA as the channel loads it
.include ../spice/pga_ota.spice
.include ../spice/pga_string.spice
.include ../spice/demodulator.spice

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
* The load the channel gives OUTP: the string's upper half to its centre
* tap, which the common-mode loop holds, and the lead capacitor to the
* inverting input, both at AC ground here. Every gain select is low, since
* any selected tap would short part of the string to that ground. Then the
* wires Cw3 (pga) and Cw4 (channel_core) and the demodulator's commutator
* in its straight phase.
XFB vdd 0 out mid mid mid mid 0 0 0 0 0 pga_string
Cw3 out 0 30f
Cw4 out 0 30f
XDEM vdd 0 vdd out mid demp demn demodulator

.control
set num_threads=1
save v(out)
op
ac dec 100 1 1g

let gain = vdb(out)
let phase = 180/pi*cph(v(out))
let freq = real(frequency)
let points = length(gain)
let dc_gain_db = gain[0]
print dc_gain_db

* GAIN-BANDWIDTH
* The input is 1 V, so |A(1 MHz)| x 1 MHz is the magnitude in MHz.
let gain_1mhz = 0
meas ac gain_1mhz find vm(out) at=1e6
if gain_1mhz > 0
  let gbw_mhz = gain_1mhz
  echo "gbw_mhz = $&gbw_mhz"
end

* UNITY-GAIN CROSSINGS
* Each crossing is interpolated in log frequency between the two points
* that straddle 0 dB, and its phase likewise. The slope is that of the
* straddling step.
let crossings = 0
let index = 1
while index < points
  let below = gain[index - 1]
  let above = gain[index]
  if (below > 0 & above <= 0) | (below <= 0 & above > 0)
    let crossings = crossings + 1
    let share = below/(below - above)
    let log_low = log10(freq[index - 1])
    let log_high = log10(freq[index])
    let cross_mhz = 10^(log_low + share*(log_high - log_low))/1e6
    let cross_phase = phase[index - 1] + share*(phase[index] - phase[index - 1])
    echo "crossing_{$&crossings}_mhz = $&cross_mhz"
    let cross_slope = (above - below)/(log_high - log_low)
    echo "crossing_{$&crossings}_phase_deg = $&cross_phase"
    echo "crossing_{$&crossings}_slope_db_dec = $&cross_slope"
  end
  let index = index + 1
end
echo "crossings = $&crossings"

* RISE AFTER THE FALL
* From the first point under +3 dB on, the largest rise of the gain above
* its running minimum, with the frequency and gain where it peaks. The
* figure is not printed when the gain never falls under +3 dB.
let fallen = 0
let index = 0
while index < points
  if fallen = 0
    if gain[index] < 3
      let fallen = 1
      let running_min = gain[index]
      let gain_rise_db = 0
      let rise_mhz = freq[index]/1e6
      let rise_level_db = gain[index]
    end
  else
    if gain[index] < running_min
      let running_min = gain[index]
    end
    if gain[index] - running_min > gain_rise_db
      let gain_rise_db = gain[index] - running_min
      let rise_mhz = freq[index]/1e6
      let rise_level_db = gain[index]
    end
  end
  let index = index + 1
end
if fallen = 1
  echo "gain_rise_db = $&gain_rise_db"
  if gain_rise_db > 0
    echo "gain_rise_mhz = $&rise_mhz"
    echo "gain_rise_level_db = $&rise_level_db"
  end
end
.endc
.end
