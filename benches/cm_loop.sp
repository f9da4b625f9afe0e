* cm_loop: electrode common-mode loop gain, broken at the common-mode amplifier output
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

.param vdd=1.8 gain_db=16 code=0 mode=0 ph_state=1

* Skin at the low end of each mode's range (1 kOhm tissue, 100 Ohm load),
* where the electrodes are most tightly tied to the bridge and DAC nodes.
.param rskin={mode == 1 ? 100 : 1k}

* SUPPLY
* Each copy has its own 0.5 Ohm feed from this source. A shared feed would
* couple the two copies' injections through the supply.
Vsupply vdd_src 0 {vdd}

* LOGIC LEVELS
* PH is held in one state, BYP low: with PH high SRC drives ELP and SNK
* pulls on ELN, with PH low the other pair of bridge switches turns the
* current round.
Vph ph 0 {ph_state*vdd}
Vbyp byp 0 0
Vstb stb 0 0
Vmode mode 0 {mode*vdd}
Vc0 c0 0 {(code - 2*floor(code/2))*vdd}
Vc1 c1 0 {(floor(code/2) - 2*floor(code/4))*vdd}
Vc2 c2 0 {floor(code/4)*vdd}
Vg0 g0 0 {gain_db == 0 ? vdd : 0}
Vg1 g1 0 {gain_db == 8 ? vdd : 0}
Vg2 g2 0 {gain_db == 16 ? vdd : 0}
Vg3 g3 0 {gain_db == 24 ? vdd : 0}
Vg4 g4 0 {gain_db == 32 ? vdd : 0}

* CHANNEL COPY
* The channel core brings the common-mode amplifier output (OUT) out apart
* from the sink node (SNK).
.subckt cm_copy vdd_src ph byp stb mode c0 c1 c2 g0 g1 g2 g3 g4 ELP ELN OUT SNK

* supply and bias
Rsupply vdd_src vdd 0.5
Iref vdd iref 10u

* logic inputs
Rph ph ph_i 1k
Rbyp byp byp_i 1k
Rstb stb stb_i 1k
Rmode mode mode_i 1k
Rc0 c0 c0_i 1k
Rc1 c1 c1_i 1k
Rc2 c2 c2_i 1k
Rg0 g0 g0_i 1k
Rg1 g1 g1_i 1k
Rg2 g2 g2_i 1k
Rg3 g3 g3_i 1k
Rg4 g4 g4_i 1k

* channel
XCORE vdd 0 iref mode_i ELP ELN outp outn ph_i byp_i stb_i c0_i c1_i c2_i g0_i g1_i g2_i g3_i g4_i hi lo OUT SNK channel_core
Coutp outp 0 2p
Coutn outn 0 2p
Chi hi 0 20f
Clo lo 0 20f

* skin
Rs ELP skin_m {0.2*rskin}
Rp skin_m ELN {0.8*rskin}
Cp skin_m ELN {10u/(0.8*rskin)}
Cep ELP 0 2p
Cen ELN 0 2p
.ends cm_copy

* LOOP BREAK
* Tian's method in one copy and two AC runs: a series voltage source and a
* shunt current source, both between the amplifier output (a) and the sink
* node (b). Each run drives one of them, and the other is then a plain
* ammeter or an open circuit.
XV vdd_src ph byp stb mode c0 c1 c2 g0 g1 g2 g3 g4 elp eln av bv cm_copy
VV bv av dc 0 ac 1
II 0 av dc 0 ac 0

* TAIL REPLICA
* One half of the common-mode amplifier's split tail, 8/2 with its source
* on ground, its gate and drain copied from the tail's by ideal buffers, so
* it loads nothing.
* Its VDSAT is the tail's, read from the same operating point, and the
* bench needs no device name inside the amplifier, whose extracted netlist
* has none.
Erep_g rep_g 0 xv.xcore.ib_cm 0 1
Erep_d rep_d 0 xv.xcore.xcm.tail 0 1
XREP rep_d rep_g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2

.control
set num_threads=1

* OPERATING POINT
op
let midpoint_v = (v(elp) + v(eln))/2
let cms_v = v(xv.xcore.cms)
let out_ua = -1e6*i(vv)
echo "midpoint_v = $&midpoint_v"
echo "cms_v = $&cms_v"
echo "cm_out_ua = $&out_ua"

* TAIL MARGIN
* VDS of the common-mode amplifier's tail against the replica's VDSAT at the
* same terminal voltages.
let tail_vds = v(xv.xcore.xcm.tail)
let tail_vdsat = @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
if tail_vdsat gt 0
  let cm_tail_margin_mv = 1000*(tail_vds - tail_vdsat)
  echo "cm_tail_margin_mv = $&cm_tail_margin_mv"
end

* RETURN RATIO
* The voltage run gives the voltage ratio, the current run the current
* ratio through the series source.
save av bv i(vv)
ac dec 40 100 1g
let tv = -v(av)/v(bv)
set voltage_run = $curplot
alter @vv[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 100 1g
let ti = (1 + i(vv))/(-i(vv))
let tv = {$voltage_run}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* MARGIN
* The margin is read only when the loop regulates at 100 Hz, with gain above
* 0 dB and phase within 90 deg. Otherwise, or with no crossover, -180 deg is
* printed, so the row fails rather than reusing a value.
let pm = -180
let fc = 0
meas ac t100 find tdb at=100
meas ac ph100 find tph at=100
if (t100 > 0) and (abs(ph100) < 90)
  meas ac fc_hz when tdb=0 fall=last
  let fc = fc_hz
  meas ac ph_fc find tph at=fc_hz
  let pm = 180 + ph_fc
end
let fc_mhz = fc/1e6
let phase_margin_deg = pm
echo "loop_gain_100hz_db = $&t100"
echo "fc_mhz = $&fc_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* NEAR THE CROSSING
* The least margin where the loop gain lies within 3 dB of unity, over
* every analysis point in that band and its two edges.
if pm > -180
  let in_band = abs(tdb) le 3
  let margin = 180 + tph
  let near = vecmin(margin*in_band + 1000*(1 - in_band))
  meas ac ph_upper find tph when tdb=3 fall=last
  meas ac ph_lower find tph when tdb=-3 fall=last
  if 180 + ph_upper < near
    let near = 180 + ph_upper
  end
  if 180 + ph_lower < near
    let near = 180 + ph_lower
  end
  let phase_margin_near_deg = near
  echo "phase_margin_near_deg = $&phase_margin_near_deg"
end
.endc
.end
