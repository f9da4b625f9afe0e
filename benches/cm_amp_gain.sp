cm amp gain: output transconductance and input offset with the output held at mid-supply
.include ../spice/cm_amp.spice

.param vdd=1.8

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iib vdd ib 10u

* INPUTS AND OUTPUT
* CMS is swept 10 mV either side of VMID. OUT is held at mid-supply, so
* the current in Vout is the amplifier's output current.
Vvmid vmid 0 {vdd/2}
Vcms cms vmid 0
Vout out 0 {vdd/2}

Xdut vdd 0 ib cms vmid out cm_amp

.control
set num_threads=1
save i(vout) v(cms) v(vmid)
dc vcms -10m 10m 0.5m

* OUTPUT CURRENT
* Current out of OUT into the held node, positive when the amplifier
* sources. The sweep's middle point is CMS at VMID.
let iout = i(vout)
let dv = v(cms) - v(vmid)
let n = length(iout)
let mid = floor(n/2)

* TRANSCONDUCTANCE
* Slope over the central 4 mV, where the pair is linear.
let gm_us = 1e6*abs(iout[mid + 4] - iout[mid - 4])/(dv[mid + 4] - dv[mid - 4])

* INPUT OFFSET
* CMS less VMID where the output current crosses zero, interpolated
* between the sweep points around it. With no crossing inside the sweep
* the offset is printed as 1 V, so the row fails.
let offset_mv = 1000
let k = 0
while k lt n - 1
  if (iout[k]*iout[k + 1] le 0) and (iout[k] ne iout[k + 1])
    let offset_mv = 1000*(dv[k] - iout[k]*(dv[k + 1] - dv[k])/(iout[k + 1] - iout[k]))
  end
  let k = k + 1
end
let iout_ua = 1e6*iout[mid]
print gm_us offset_mv iout_ua
.endc
.end
