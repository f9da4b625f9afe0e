comparator preamplifier noise at the VL trip point
.param vdd=1.8

.include ../spice/bias.spice
.include ../spice/comparator.spice

* SUPPLY
Vsupply vdd 0 {vdd}
Vrefp refp_src 0 {vdd/2 + 45m}
Vrefn refn_src 0 {vdd/2 - 45m}
Vinp inp_src 0 dc {vdd/2 + 45m} ac 1
Vinn inn_src 0 {vdd/2 - 45m}

* STROBE LOW
* The latch sits in precharge, so only the continuous-time preamplifier is seen.
Vstb stb 0 0

* COMPARATOR COPY
* Each copy has its own bias block and the real source impedances: about
* 180 kOhm from the references string at VLP and VLN, and the demodulator's
* 2 MOhm a side into 30 pF across at the inputs. In the copy that gives the
* row the sources are noiseless, so that the figure is the comparator's own.
* The other copy keeps their noise, which the channel budget carries.
.subckt noise_copy vdd refp_src refn_src inp_src inn_src stb noisy=0
Iref vdd iref 10u
Xbias vdd 0 iref vdd vdd vdd ib 0 0 bias
Rrefp refp_src refp 180k noisy={noisy}
Rrefn refn_src refn 180k noisy={noisy}
Crefp refp 0 10f
Crefn refn 0 10f
Rinp inp_src inp 2meg noisy={noisy}
Rinn inn_src inn 2meg noisy={noisy}
Cdiff inp inn 30p
Cinp inp 0 2.04p
Cinn inn 0 2.04p
Xcmp vdd 0 ib inp inn refp refn stb out comparator
Cout out 0 10f
.ends noise_copy

Xdut vdd refp_src refn_src inp_src inn_src stb noise_copy noisy=0
Xsrc vdd refp_src refn_src inp_src inn_src stb noise_copy noisy=1

.control
set num_threads=1

* PREAMPLIFIER NOISE
* ngspice has no periodic noise analysis, so this is an estimate. The output
* noise from 1 Hz up is integrated through the preamplifier's own pole and
* divided by its low-frequency gain from the input pins.
noise v(xdut.xcmp.pre_p, xdut.xcmp.pre_n) Vinp dec 20 1 1g
setplot noise1
let gain_low = onoise_spectrum[0]/inoise_spectrum[0]
let preamp_gain_db = 20*log10(gain_low)
setplot noise2
let noise_mv_rms = 1000*onoise_total/noise1.gain_low
print noise1.preamp_gain_db
print noise_mv_rms

* WITH SOURCE NOISE
noise v(xsrc.xcmp.pre_p, xsrc.xcmp.pre_n) Vinp dec 20 1 1g
setplot noise3
let gain_low = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise4
let noise_with_sources_mv_rms = 1000*onoise_total/noise3.gain_low
print noise_with_sources_mv_rms
.endc
.end
