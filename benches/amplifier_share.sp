* amplifier_share: readout error added by the PGA and the demodulator, driven by an ideal square current
.include ../spice/bias.spice
.include ../spice/pga_ota.spice
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/demodulator.spice

.param vdd=1.8 rload=1000 gain_db=32 iskin=5u  $ tissue code 0, as the search settles at 1 kOhm

* SUPPLY, GAIN SELECT
VDD vdd 0 {vdd}
Vmid mid 0 {vdd/2}
VG0 g0 0 {gain_db == 0 ? vdd : 0}
VG1 g1 0 {gain_db == 8 ? vdd : 0}
VG2 g2 0 {gain_db == 16 ? vdd : 0}
VG3 g3 0 {gain_db == 24 ? vdd : 0}
VG4 g4 0 {gain_db == 32 ? vdd : 0}

* BIAS
* The unused outputs sink into or source from 50 kOhm, which keeps them
* saturated at 1.62 V.
Iref vdd iref 10u
XBIAS vdd 0 iref ib1 ib2 ibn3 ibp1 ibp2 ibp3 bias
Rbn3 vdd ibn3 50k
Rbp1 ibp1 0 50k
Rbp2 ibp2 0 50k
Rbp3 ibp3 0 50k

* CHOPPING PHASE
* 5 kHz as from the search logic, starting high so that the operating
* point is already the settled straight phase.
Vph ph 0 pulse {vdd} 0 100u 100n 100n 99.9u 200u

* SKIN
* The injector is an ideal square current that follows PH, shaped as the
* channel bench's reference. The two 10 MOhm resistors set the electrode
* common mode and take 0.005 % of the current at 1 kOhm.
Bskin eln elp I = {iskin}*tanh(20*(v(ph) - {vdd/2}))
Rs elp skin_b {0.2*rload}
Rp skin_b eln {0.8*rload}
Cp skin_b eln {10u/(0.8*rload)}
Cep elp 0 2p
Cen eln 0 2p
Rcmp elp mid 10meg
Rcmn eln mid 10meg

* DEVICE UNDER TEST
XPGA vdd 0 ib1 ib2 elp eln amp_p amp_n cms g0 g1 g2 g3 g4 pga
XDEM vdd 0 ph amp_p amp_n outp outn demodulator
Ccms cms 0 20f  $ wire load
Cwp amp_p 0 30f  $ wire load
Cwn amp_n 0 30f  $ wire load
Coutp outp 0 2p  $ comparator inputs
Coutn outn 0 2p  $ comparator inputs

.csparam vdd_v={vdd}
.csparam gain_db_v={gain_db}

.control
set num_threads=1
save ph elp eln amp_p amp_n outp outn
tran 0.2u 2.6m 0 0.5u

* READOUT WINDOW
* Four whole chopping cycles, after twelve time constants of the
* demodulator's low-pass.
let half = vdd_v/2
meas tran t_start when v(ph)=half fall=8
meas tran t_end when v(ph)=half fall=12
let span = t_end - t_start
let chop_sign = 2*(v(ph) gt half) - 1
let gain_nominal = 10^(gain_db_v/20)

* DEMODULATED MEANS
* The electrodes and the PGA outputs demodulated ideally, and the
* demodulator output as it is.
let electrode_demod = (v(elp) - v(eln))*chop_sign
let amp_demod = (v(amp_p) - v(amp_n))*chop_sign
let out_diff = v(outp) - v(outn)
meas tran electrode_area integ electrode_demod from=t_start to=t_end
meas tran amp_area integ amp_demod from=t_start to=t_end
meas tran out_area integ out_diff from=t_start to=t_end
let pga_share_pct = 100*(amp_area/(gain_nominal*electrode_area) - 1)
let demodulator_share_pct = 100*(out_area/amp_area - 1)
let amplifier_share_pct = 100*(out_area/(gain_nominal*electrode_area) - 1)

* SETTLED GAIN
* The PGA gain just before a PH edge, where the skin voltage is flat.
let t_flat = t_end - 1u
let el_diff = v(elp) - v(eln)
let amp_diff = v(amp_p) - v(amp_n)
meas tran el_flat find el_diff at=t_flat
meas tran amp_flat find amp_diff at=t_flat
let settled_gain_error_pct = 100*(amp_flat/(gain_nominal*el_flat) - 1)
echo "pga_share_pct = $&pga_share_pct"
echo "demodulator_share_pct = $&demodulator_share_pct"
echo "settled_gain_error_pct = $&settled_gain_error_pct"
echo "amplifier_share_pct = $&amplifier_share_pct"
.endc
.end
