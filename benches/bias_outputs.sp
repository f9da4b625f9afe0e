bias outputs: each output current against IREF, held over the voltages its load gives it in the channel
.include ../spice/bias.spice

.param vdd=1.8

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Iref vdd iref 10u

* DEVICE UNDER TEST
XDUT vdd 0 iref ibn1 ibn2 ibn3 ibp1 ibp2 ibp3 bias

* OUTPUT LOADS
* One sweep (s from 0 to 1) moves every output over its range in the
* channel at all three corners, with about 20 mV to spare at each end. The
* sinking outputs feed PMOS diodes and sit 0.88 to 1.16 V below VDD (0.90
* to 1.14 V in the channel), the sourcing outputs feed NMOS diodes at 0.52
* to 0.70 V (0.54 to 0.68 V).
Vsweep s 0 0
Ebn1 hbn1 0 vol='vdd - 0.88 - 0.28*v(s)'
Ebn2 hbn2 0 vol='vdd - 0.88 - 0.28*v(s)'
Ebn3 hbn3 0 vol='vdd - 0.88 - 0.28*v(s)'
Ebp1 hbp1 0 vol='0.52 + 0.18*v(s)'
Ebp2 hbp2 0 vol='0.52 + 0.18*v(s)'
Ebp3 hbp3 0 vol='0.52 + 0.18*v(s)'
Vbn1 hbn1 ibn1 0
Vbn2 hbn2 ibn2 0
Vbn3 hbn3 ibn3 0
Vbp1 ibp1 hbp1 0
Vbp2 ibp2 hbp2 0
Vbp3 ibp3 hbp3 0

* SATURATION REPLICAS
* Extraction renumbers the block's devices, so the margins of IBN3's mirror
* device and cascode are read from copies of the same total size, set to
* the block's node voltages at the lowest output. The mirror device is two
* halves in series, and the upper one saturates.
Vrm_gate rm_gate 0 0.6
Vrm_drain rm_drain 0 0.3
Xrm_upper rm_drain rm_gate rm_mid 0 sky130_fd_pr__nfet_01v8 w=30 l=15
Xrm_lower rm_mid rm_gate 0 0 sky130_fd_pr__nfet_01v8 w=30 l=15
Vrc_drain rc_drain 0 0.5
Xrc rc_drain rm_gate rm_drain 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5

.control
set num_threads=1
save v(ibn1) v(ibn2) v(ibn3) v(ibp1) v(ibp2) v(ibp3) v(iref) v(xdut.n3) vbn1#branch vbn2#branch vbn3#branch vbp1#branch vbp2#branch vbp3#branch v(rm_drain) v(rm_mid) v(rc_drain) @m.xrm_upper.msky130_fd_pr__nfet_01v8[vdsat] @m.xrc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc vsweep 0 1 0.125

* ERRORS
let error_ibn1 = 100*(i(vbn1)/10u - 1)
let error_ibn2 = 100*(i(vbn2)/10u - 1)
let error_ibn3 = 100*(i(vbn3)/10u - 1)
let error_ibp1 = 100*(i(vbp1)/10u - 1)
let error_ibp2 = 100*(i(vbp2)/10u - 1)
let error_ibp3 = 100*(i(vbp3)/10u - 1)
let ibn1_error_pct = vecmax(abs(error_ibn1))
let ibn2_error_pct = vecmax(abs(error_ibn2))
let ibn3_worst_error_pct = vecmax(abs(error_ibn3))
let ibp1_error_pct = vecmax(abs(error_ibp1))
let ibp2_error_pct = vecmax(abs(error_ibp2))
let ibp3_error_pct = vecmax(abs(error_ibp3))
let worst_error_pct = vecmax(abs(error_ibn1))
foreach output ibn2 ibn3 ibp1 ibp2 ibp3
  let worst_now = vecmax(abs(error_$output))
  if worst_now > worst_error_pct
    let worst_error_pct = worst_now
  end
end

* The mismatch figure is IBN3 at the middle of its range, signed.
let ibn3_error_pct = error_ibn3[4]
let low_gate = v(iref)[8]
let low_source = v(xdut.n3)[8]
let low_drain = v(ibn3)[8]
print ibn1_error_pct ibn2_error_pct ibn3_worst_error_pct ibp1_error_pct ibp2_error_pct ibp3_error_pct
print worst_error_pct ibn3_error_pct

* SATURATION MARGINS OF IBN3
alter vrm_gate dc = $&low_gate
alter vrm_drain dc = $&low_source
alter vrc_drain dc = $&low_drain
op
let ibn3_mirror_margin_mv = 1000*(v(rm_drain) - v(rm_mid) - @m.xrm_upper.msky130_fd_pr__nfet_01v8[vdsat])
let ibn3_cascode_margin_mv = 1000*(v(rc_drain) - v(rm_drain) - @m.xrc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print ibn3_mirror_margin_mv ibn3_cascode_margin_mv
.endc
.end
