comparator trip points at VL and VH through the string and low-pass source impedances
.param vdd=1.8

.include ../spice/comparator.spice

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Ibias_low vdd ib_low 10u
Ibias_high vdd ib_high 10u

* THRESHOLD TAPS
* Thevenin equivalents of the 40-unit string: VLP and VLN sit 19 and 21 units
* from the rails (about 180 kOhm), VHP and VHN 16 and 24 (about 173 kOhm).
Vvlp vlp_src 0 {0.525*vdd}
Vvln vln_src 0 {0.475*vdd}
Vvhp vhp_src 0 {0.6*vdd}
Vvhn vhn_src 0 {0.4*vdd}
Rvlp vlp_src vlp 180k
Rvln vln_src vln 180k
Rvhp vhp_src vhp 173k
Rvhn vhn_src vhn 173k
Cvlp vlp 0 20f  $ string and wire capacitance
Cvln vln 0 20f
Cvhp vhp 0 20f
Cvhn vhn 0 20f

* DIFFERENTIAL RAMPS
* Each comparator has its own copy of the demodulator's low-pass, 2 MOhm a side
* and 30 pF across (120 us differential), so that both ramps run at once. The
* source starts 4 mV below the threshold and rises 12 mV in 250 us. The pins lag
* by up to 5 mV but are read directly, and move about 0.08 mV a strobe at the
* crossing.
.param vl={0.05*vdd} vh={0.2*vdd}
Vlp low_p_src 0 pwl(0 {vdd/2 + vl/2 - 2m} 10u {vdd/2 + vl/2 - 2m} 260u {vdd/2 + vl/2 + 4m})
Vln low_n_src 0 pwl(0 {vdd/2 - vl/2 + 2m} 10u {vdd/2 - vl/2 + 2m} 260u {vdd/2 - vl/2 - 4m})
Vhp high_p_src 0 pwl(0 {vdd/2 + vh/2 - 2m} 10u {vdd/2 + vh/2 - 2m} 260u {vdd/2 + vh/2 + 4m})
Vhn high_n_src 0 pwl(0 {vdd/2 - vh/2 + 2m} 10u {vdd/2 - vh/2 + 2m} 260u {vdd/2 - vh/2 - 4m})
Rlp low_p_src low_p 2meg
Rln low_n_src low_n 2meg
Rhp high_p_src high_p 2meg
Rhn high_n_src high_n 2meg
Clow low_p low_n 30p
Chigh high_p high_n 30p

* STROBE
Vstb stb_src 0 pulse(0 {vdd} 1u 2n 2n 1u 2u)
Rstb stb_src stb 1k

* COMPARATORS
Xlow vdd 0 ib_low low_p low_n vlp vln stb out_low comparator
Xhigh vdd 0 ib_high high_p high_n vhp vhn stb out_high comparator
Cout_low out_low 0 10f  $ logic input
Cout_high out_high 0 10f

.control
set num_threads=1
save v(low_p) v(low_n) v(high_p) v(high_n) v(vlp) v(vln) v(vhp) v(vhn) v(out_low) v(out_high) v(vdd)
tran 10n 270u

* FIRST RISING DECISION OF EACH COMPARATOR
* Inputs and thresholds are read at the pins 10 ns before the deciding strobe
* edge, ahead of the latch's kick, and the threshold is the ideal string ratio.
let supply = v(vdd)[0]
let half = supply/2
let vdiff_low = v(low_p) - v(low_n)
let vdiff_high = v(high_p) - v(high_n)
let t_low = -1
let t_high = -1
meas tran t_low when v(out_low)=half rise=1 td=9u
meas tran t_high when v(out_high)=half rise=1 td=9u
meas tran low_start find v(out_low) at=9u
meas tran high_start find v(out_high) at=9u

* Each output must be low after the first strobes, so that its next rise is the
* trip. The SR latch powers up undecided and may settle either way before that.
if t_low > 0 and t_high > 0 and low_start < 0.2*supply and high_start < 0.2*supply
  let edge_low = 1u + 2u*floor((t_low - 1u)/2u) - 10n
  let edge_high = 1u + 2u*floor((t_high - 1u)/2u) - 10n
  meas tran trip_low find vdiff_low at=edge_low
  meas tran trip_high find vdiff_high at=edge_high
  let trip_vl_error_mv = 1000*abs(trip_low - 0.05*supply)
  let trip_vh_error_mv = 1000*abs(trip_high - 0.2*supply)
  let trip_error_mv = trip_vl_error_mv
  if trip_vh_error_mv > trip_vl_error_mv
    let trip_error_mv = trip_vh_error_mv
  end
  print trip_vl_error_mv
  print trip_vh_error_mv
  print trip_error_mv
else
  echo "error: a comparator did not start low or never tripped"
end
.endc
.end
