* cm_startup: electrode common-mode recovery with both electrodes started at one rail
.include ../spice/bias.spice
.include ../spice/current_dac.spice
.include ../spice/h_bridge.spice
.include ../spice/cm_amp.spice
.include ../spice/pga_ota.spice
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/demodulator.spice
.include ../spice/references.spice
.include ../spice/comparator.spice
.include ../spice/channel.spice

.param vdd=1.8 start=0

* SUPPLY AND REFERENCE
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.5
Iref vdd iref 10u

* CHOPPING CLOCK
Vph ph_src 0 pulse 0 {vdd} 100u 100n 100n 99.9u 200u
Rph ph_src ph 1k
Cph ph 0 20f

* STATIC SELECTS
* Code 0 in tissue mode at 0 dB, where the DAC and the PGA load the
* electrodes least.
Vlow low 0 0
Vhigh high 0 {vdd}
Rbyp low byp 1k
Rstb low stb 1k
Rmode low mode 1k
Rc0 low c0 1k
Rc1 low c1 1k
Rc2 low c2 1k
Rg0 high g0 1k
Rg1 low g1 1k
Rg2 low g2 1k
Rg3 low g3 1k
Rg4 low g4 1k

* CHANNEL
Xdut vdd 0 iref mode elp eln outp outn ph byp stb c0 c1 c2 g0 g1 g2 g3 g4 hi lo channel
Coutp outp 0 2p
Coutn outn 0 2p
Chi hi 0 20f
Clo lo 0 20f

* SKIN
* Middle of the tissue range, 7.07 kOhm.
Rs elp skin_m 1414
Rp skin_m eln 5657
Cp skin_m eln 1.768n
Cep elp 0 2p
Cen eln 0 2p

* START
* The amplifier outputs are set with the electrodes. With its inputs at a
* rail the OTA output can only sit at that rail, and without these the
* operating point fails at ss and falls back to a transient start that has
* already left the rail.
.ic v(elp)={start*vdd} v(eln)={start*vdd} v(xdut.xcore.amp_p)={start*vdd} v(xdut.xcore.amp_n)={start*vdd}

.control
set num_threads=1
save vdd_src elp eln ph xdut.xcore.cms xdut.snk
tran 0.1u 1m 0 0.5u

* SETTLING
* Printed only when the midpoint ends inside the window and was outside at
* the start, so the crossing below always exists.
let half = v(vdd_src)[0]/2
let error = abs((v(elp) + v(eln))/2 - half)
let last = length(error) - 1
let error_start = error[0]
let error_end = error[last]
let error_end_mv = 1e3*error_end
echo "error_end_mv = $&error_end_mv"
if (error_end < 10m) and (error_start > 10m)
  meas tran t_out when error=10m cross=last
  let settle_us = 1e6*t_out
  echo "settle_us = $&settle_us"
end
.endc
.end
