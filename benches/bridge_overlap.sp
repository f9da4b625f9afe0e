bridge overlap: make-before-break overlap, gap and switch drop of the H-bridge at full-scale current
.include ../spice/h_bridge.spice

.param vdd=1.8 rskin=1.5k

* SUPPLY
Vsupply vdd 0 {vdd}

* CHOPPING CLOCK
* 5 kHz with 2 ns edges, PH rising at 10 us and falling at 110 us.
Vph ph 0 pulse 0 {vdd} 10u 2n 2n 99.998u 200u
Vbyp byp 0 0

* DAC CURRENTS
* Load-mode full scale, 160 uA, in and out of the bridge.
Isrc vdd src 160u
Isnk snk 0 160u

* SKIN
* 1.5 kOhm puts 240 mV across the skin at full scale, the electrodes
* 120 mV either side of mid-supply, at the DAC's compliance extreme. The
* centre is held at mid-supply as the common-mode loop holds it.
Rp elp skin_m {rskin/2}
Rn skin_m eln {rskin/2}
Vcm skin_m 0 {vdd/2}

Xdut vdd 0 ph byp src snk elp eln h_bridge

.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(ph) v(src) v(snk) v(elp) v(eln) v(xdut.off_a) v(xdut.off_b) v(xdut.on_a) v(xdut.on_b)
tran 2n 115u

* PAIR CONDUCTION
* A pair conducts while its pfet's gate is below mid-supply and its nfet's
* gate above.
let a_on = (v(xdut.off_a) lt vhalf)*(v(xdut.on_a) gt vhalf)
let b_on = (v(xdut.off_b) lt vhalf)*(v(xdut.on_b) gt vhalf)
let both = a_on*b_on
let neither = (1 - a_on)*(1 - b_on)

* OVERLAP AND GAP
* Time that both pairs conduct about each PH edge, and time that neither
* does over the whole run.
meas tran overlap_rise integ both from=5u to=60u
meas tran overlap_fall integ both from=60u to=115u
meas tran gap integ neither from=1u to=115u
let overlap_ns = 1e9*min(overlap_rise, overlap_fall)
let gap_ns = 1e9*gap

* SWITCH DROP
* Each switch's drop in the middle of its phase, the worst of the four.
meas tran src_elp find v(src) at=100u
meas tran elp_at_a find v(elp) at=100u
meas tran eln_at_a find v(eln) at=100u
meas tran snk_at_a find v(snk) at=100u
meas tran src_eln find v(src) at=5u
meas tran eln_at_b find v(eln) at=5u
meas tran elp_at_b find v(elp) at=5u
meas tran snk_at_b find v(snk) at=5u
let drop_s1_mv = 1000*(src_elp - elp_at_a)
let drop_s4_mv = 1000*(eln_at_a - snk_at_a)
let drop_s2_mv = 1000*(src_eln - eln_at_b)
let drop_s3_mv = 1000*(elp_at_b - snk_at_b)
let switch_drop_mv = max(max(drop_s1_mv, drop_s2_mv), max(drop_s3_mv, drop_s4_mv))
let overlap_rise_ns = 1e9*overlap_rise
let overlap_fall_ns = 1e9*overlap_fall
print overlap_rise_ns overlap_fall_ns
print drop_s1_mv drop_s2_mv drop_s3_mv drop_s4_mv
print overlap_ns gap_ns switch_drop_mv
.endc
.end
