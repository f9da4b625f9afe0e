* pga_noise: input-referred noise of the whole PGA at 32 dB, at 5 kHz
.include ../spice/bias.spice
.include ../spice/pga_ota.spice
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/demodulator.spice

.param vdd=1.8

* SUPPLY, GAIN SELECT
VDD vdd 0 {vdd}
Vmid mid 0 {vdd/2}
VG0 g0 0 0
VG1 g1 0 0
VG2 g2 0 0
VG3 g3 0 0
VG4 g4 0 {vdd}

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
* One floating source drives the two electrodes in antiphase, and two equal
* resistors to mid-supply set its common mode. Each electrode has the bench
* skin model at 1 kOhm: 200 Ohm in series with 800 Ohm || 12.5 nF (10 us),
* and 2 pF to ground. Every source resistor is noiseless (noisy=0), so the
* figure is the PGA's own.
Vsrc srcp srcn dc 0 ac 1
Rcmp srcp mid 100meg noisy=0
Rcmn srcn mid 100meg noisy=0
Rsp srcp skp 200 noisy=0
Rpp skp inp 800 noisy=0
Cpp skp inp 12.5n
Cep inp 0 2p
Rsn srcn skn 200 noisy=0
Rpn skn inn 800 noisy=0
Cpn skn inn 12.5n
Cen inn 0 2p

* DEVICE UNDER TEST
XDUT vdd 0 ib1 ib2 inp inn outp outn cms g0 g1 g2 g3 g4 pga
Ccms cms 0 50f  $ common-mode sense input

* NEXT STAGE
* The demodulator in its straight phase loads each output with 2 MOhm into
* its 30 pF filter.
XDEM vdd 0 vdd outp outn demp demn demodulator

.control
set num_threads=1

* GAIN
ac lin 1 5k 5k
let gain_db_5k = db(v(outp,outn))
echo "gain_db_5k = $&gain_db_5k"

* NOISE
* ngspice's meas does not read noise plots, so the two points of the spectrum
* around 5 kHz are interpolated on a log frequency scale.
noise v(outp,outn) Vsrc dec 20 10 100meg
setplot noise1
wrdata noise.dat inoise_spectrum
let f = real(frequency)
let n = length(f)
let k = 0
while k < n - 1
  if f[k + 1] ge 5k
    break
  end
  let k = k + 1
end
if k < n - 1
  let x = (log10(5k) - log10(f[k]))/(log10(f[k + 1]) - log10(f[k]))
  let y = (1 - x)*log10(inoise_spectrum[k]) + x*log10(inoise_spectrum[k + 1])
  let noise_nv_rthz = 1e9*10^y
  echo "noise_nv_rthz = $&noise_nv_rthz"
end
.endc
.end
