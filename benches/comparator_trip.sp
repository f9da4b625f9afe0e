comparator trip points against the references block
.param vdd=1.8
.param vl={0.05*vdd} vh={0.2*vdd}
.param center=vl

.include ../spice/bias.spice
.include ../spice/references.spice
.include ../spice/comparator.spice

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref vdd vdd vdd ib_high ib_low 0 bias

* THRESHOLD STRING
Xref vdd 0 vmid vhp vhn vlp vln references
Cmid vmid 0 0.5p  $ common-mode amplifier gate

* DIFFERENTIAL RAMP
* 8 mV across one threshold in 500 us, 32 uV a strobe. The demodulator's
* 2 MOhm a side into 30 pF across delays the pins by about 120 us, so
* the ramp is read at the pins, never at the sources.
Vinp inp_src 0 pwl(0 {vdd/2 + center/2 - 2m} 20u {vdd/2 + center/2 - 2m} 520u {vdd/2 + center/2 + 2m})
Vinn inn_src 0 pwl(0 {vdd/2 - center/2 + 2m} 20u {vdd/2 - center/2 + 2m} 520u {vdd/2 - center/2 - 2m})
Rinp inp_src inp 2meg
Rinn inn_src inn 2meg
Cdiff inp inn 30p
Cinp inp 0 2.04p
Cinn inn 0 2.04p

* STROBE
* 2 us period instead of the channel's 100 us to keep the ramp short.
Vstb stb_src 0 pulse(0 {vdd} 1u 2n 2n 1u 2u)
Rstb stb_src stb 4k  $ logic driver

* COMPARATORS
Xlow vdd 0 ib_low inp inn vlp vln stb out_low comparator
Xhigh vdd 0 ib_high inp inn vhp vhn stb out_high comparator
Cout_low out_low 0 10f  $ logic input
Cout_high out_high 0 10f

.csparam vdd_v={vdd}

.control
set num_threads=1
save v(inp) v(inn) v(out_low) v(out_high) v(vdd)

* ONE RAMP A THRESHOLD
* Each ramp starts from its own operating point, so the low-pass is
* settled at the start. The comparator under test must be low after the
* first strobes, which settle the latch from its power-up state, and then
* rise once. Its input is read 10 ns before the deciding strobe edge,
* because the latch kicks the input nodes while it decides.
let trip_vl_error_mv = -1
let trip_vh_error_mv = -1
let pass = 0
while pass < 2
  if pass = 0
    let center = 0.05*vdd_v
  else
    let center = 0.2*vdd_v
  end
  alterparam center = $&center
  reset
  tran 10n 530u 0 250n
  let supply = v(vdd)[0]
  let half = supply/2
  let vdiff = v(inp) - v(inn)
  let out = v(out_high)
  if pass = 0
    let out = v(out_low)
  end
  let t_rise = -1
  meas tran out_start find out at=9u
  meas tran t_rise when out=half rise=1 td=9u
  if t_rise > 0 and out_start < 0.2*supply
    let edge = 1u + 2u*floor((t_rise - 1u)/2u) - 10n
    meas tran trip find vdiff at=edge
    if pass = 0
      let trip_vl_error_mv = 1000*abs(trip - center)
    else
      let trip_vh_error_mv = 1000*abs(trip - center)
    end
  end
  let pass = pass + 1
end

if trip_vl_error_mv ge 0 and trip_vh_error_mv ge 0
  print trip_vl_error_mv
  print trip_vh_error_mv
else
  echo "error: a comparator did not start low or never tripped"
end
.endc
.end
