comparator offset, strobed binary search on one mismatch sample
.param vdd=1.8
.param vdiff=90m

.include ../spice/bias.spice
.include ../spice/comparator.spice

* SUPPLY AND BIAS
* The comparator takes its current from the bias block, whose unused
* outputs are tied to the far rail, where they stay saturated.
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref vdd vdd vdd ib 0 0 bias

* THRESHOLDS AT THE VL TAPS
* The Thevenin resistance of the references string at VLP and VLN is
* 21 x 19 / 40 of its 720 kOhm, about 180 kOhm.
Vrefp refp_src 0 {vdd/2 + 45m}
Vrefn refn_src 0 {vdd/2 - 45m}
Rrefp refp_src refp 180k
Rrefn refn_src refn 180k
Crefp refp 0 10f
Crefn refn 0 10f

* INPUTS
* Driven as the demodulator's low-pass drives them: 2 MOhm a side into
* 30 pF across, with the readout pins' 2 pF and wire load to ground.
Vinp inp_src 0 {vdd/2 + vdiff/2}
Vinn inn_src 0 {vdd/2 - vdiff/2}
Rinp inp_src inp 2meg
Rinn inn_src inn 2meg
Cdiff inp inn 30p
Cinp inp 0 2.04p
Cinn inn 0 2.04p

* STROBE
Vstb stb_src 0 pulse(0 {vdd} 2u 2n 2n 2u 10u)
Rstb stb_src stb 4k  $ logic driver

* DEVICE UNDER TEST
Xdut vdd 0 ib inp inn refp refn stb out comparator
Cout out 0 10f

.control
set num_threads=1
save v(out) v(vdd)

* BINARY SEARCH
* The trip point is the differential input where OUT flips after the strobe.
* This includes the latch offset divided by the preamplifier gain. Eight
* halvings of the 8 mV window leave 31 uV, a twentieth of the sigma. The
* window spans more than 5 sigma either side, and a sample outside it
* gives no figure and fails the row.
let low = 86m
let high = 94m
let step = 0
let seen_high = 0
let seen_low = 0
while step < 8
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 5n 4u
  let vout = v(out)[length(v(out)) - 1]
  let vsup = v(vdd)[0]
  if vout > 0.8*vsup
    let high = middle
    let seen_high = 1
  end
  if vout < 0.2*vsup
    let low = middle
    let seen_low = 1
  end
  if vout >= 0.2*vsup and vout <= 0.8*vsup
    echo "error: OUT at $&vout V is not a logic level"
    quit 1
  end
  let step = step + 1
end

* A search that never saw both decisions has no trip point in its window.
if seen_high and seen_low
  let offset_mv = 1000*((low + high)/2 - 90m)
  print offset_mv
else
  echo "error: no trip point between 86 and 94 mV"
end
.endc
.end
