* WHOLE-CHANNEL RUN
* The including deck sets vdd, mode, rload, the reset release trst, the
* longest run tstop, vos, precharge (1 holds the filter at full scale until
* reset is released) and hold_dwells (dwells that the run goes on after LOCK).

* SUPPLY AND REFERENCE
* VDD and IREF rise together from zero over tramp, as at power-up, and the
* transient starts from the all-zero state. A DC operating point would land
* in the live state of every bias loop and hide a loop that starts dead.
* Reset is released at trst, at least 50 us after the ramp.
.param tramp=50u
Vsupply vdd_src 0 pwl 0 0 {tramp} {vdd}
Rsupply vdd_src vdd 0.5
Iref vdd iref pwl 0 0 {tramp} 10u

* CLOCK, RESET AND MODE
Vclk clk_src 0 pulse 0 {vdd} 25u 100n 100n 24.9u 50u
Vrstn rstn_src 0 pwl 0 0 {trst} 0 {trst + 100n} {vdd}
Vmode mode_src 0 {mode*vdd}
Rclk clk_src clk 1k
Rrstn rstn_src rstn 1k
Rmode mode_src mode 1k
Cclk clk 0 20f
Crstn rstn 0 20f
Cmode mode 0 50f

* SEARCH LOGIC
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/search_cosim.vvp"]
.model to_bit adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_volt dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Abridge_in [lo hi mode rstn clk] [lo_d hi_d mode_d rstn_d clk_d] to_bit
Alogic [lo_d hi_d mode_d rstn_d clk_d]
+ [dac_mode_d under_d over_d lock_d gain2_d gain1_d gain0_d g4_d g3_d g2_d g1_d g0_d
+  c2_d c1_d c0_d byp_d stb_d ph_d] logic
Abridge_out [dac_mode_d under_d over_d lock_d gain2_d gain1_d gain0_d g4_d g3_d g2_d g1_d g0_d
+  c2_d c1_d c0_d byp_d stb_d ph_d]
+ [dac_mode_cell under over lock gain2 gain1 gain0 g4_cell g3_cell g2_cell g1_cell g0_cell
+  c2_cell c1_cell c0_cell byp_cell stb_cell ph_cell] to_volt

* LOGIC DRIVERS
* Each logic output reaches the channel through the output resistance of a
* sky130_fd_sc_hd__buf_1, 2.0 kOhm pulling down and 5.7 kOhm pulling up at tt
* in the linear region, taken here as 4 kOhm.
Rg4 g4_cell g4 4k
Rg3 g3_cell g3 4k
Rg2 g2_cell g2 4k
Rg1 g1_cell g1 4k
Rg0 g0_cell g0 4k
Rc2 c2_cell c2 4k
Rc1 c1_cell c1 4k
Rc0 c0_cell c0 4k
Rbyp byp_cell byp 4k
Rstb stb_cell stb 4k
Rph ph_cell ph 4k
Rdac_mode dac_mode_cell dac_mode 4k

* CHANNEL
* The MODE pin reaches the current DAC only through the logic's dac_mode.
Xdut vdd 0 iref dac_mode elp eln outp outn ph byp stb c0 c1 c2 g0 g1 g2 g3 g4 hi lo channel
Coutp outp 0 2p
Coutn outn 0 2p

* FILTER PRECHARGE
* With precharge=1, OUTP follows VDD up the ramp and OUTN is held at
* ground, each through 100 Ohm, until reset is released. That is the
* largest differential output, from which the filter then falls freely.
* With precharge=0 both sources carry no current. ngspice's .if stopped
* with a fatal error on this deck, so precharge scales the hold instead.
Vprecharge precharge_on 0 pwl 0 {precharge} {trst} {precharge} {trst + 100n} 0
Bprecharge_p outp 0 I = 10m*v(precharge_on)*(v(outp) - v(vdd))
Bprecharge_n outn 0 I = 10m*v(precharge_on)*v(outn)

* SKIN
* vos in series with the skin adds a DC differential voltage at the amplifier
* input without changing the skin current, which is what an amplifier input
* offset does.
Vload elp skin_a {vos}
Rs skin_a skin_b {0.2*rload}
Rp skin_b eln {0.8*rload}
Cp skin_b eln {10u/(0.8*rload)}
Cep elp 0 2p
Cen eln 0 2p

* CURRENT SENSE
* The skin current's magnitude through a 5 us low-pass, in volts per uA,
* so that the bridge's switching spikes do not count as current.
Bsense sense_in 0 V = 1e6*abs(i(Vload))
Rsense sense_in sense 5k
Csense sense 0 1n

* REFERENCE SKIN
* A second copy of the skin model driven with 1 uA square current from PH,
* demodulated ideally below. It is the bench's reference, not part of the IP.
Bref ref_b ref_a I = 1u*tanh(20*(v(ph) - {vdd/2}))
Rsr ref_a ref_m {0.2*rload}
Rpr ref_m ref_b {0.8*rload}
Cpr ref_m ref_b {10u/(0.8*rload)}
Cer ref_a 0 2p
Cer2 ref_b 0 2p
Rdc_a ref_a 0 1g
Rdc_b ref_b 0 1g

* PARAMETERS SEEN BY THE CONTROL BLOCK
.csparam vdd_v={vdd}
.csparam mode_v={mode}
.csparam tstop={tstop}
.csparam trst={trst}
.csparam hold_dwells={hold_dwells}
.csparam trun={tstop + hold_dwells*800u}

* SOLVER
* KLU took the 1 kOhm tissue run at tt from 3 min 26 s to 2 min 41 s with
* the comparator, bias and DAC extracted, with the same figures to the last
* digit printed.
.option klu

.control
set num_threads=1
save vdd_src i(vsupply) i(vload) outp outn ph lock over under
+ gain0 gain1 gain2 c0 c1 c2 ref_a ref_b elp eln sense
let half = vdd_v/2

* TOLERANCE
* reltol 1e-3 in the channel runs, 1e-4 elsewhere. At tt, 1 kOhm, tissue
* mode the readout error came to 1.0577 % with 1e-4 and 1.0855 % with 1e-3,
* 0.03 points apart, for half the run time.
option reltol=1e-3

* TIME STEP
* Any XSPICE device in a deck makes ngspice lower trtol for the whole
* circuit from its default 7 to 1. xtrtol keeps the default, which every
* deck without the logic uses. At tt, 1 kOhm, tissue mode the readout error
* came to 1.7402 % with 1 and 1.7379 % with 7, the settling time and power
* the same to five digits, and the run took 183 s against 102 s, side by
* side.
set xtrtol=7

* END OF THE RUN
* The run pauses when LOCK rises and ends 5.6 chopping cycles and
* hold_dwells dwells later. The readout window below is the four whole
* cycles from the second PH rise after LOCK, which without a hold are the
* last four of the run. Over the 1 kOhm tissue run at tt that window read
* 0.002 % from the one that ended at cycle 52. A run that never locks
* lasts tstop.
stop when v(lock) > $&half
if hold_dwells gt 0
  stop when time > $&tstop
end
tran 0.5u $&trun 0 10u
let t_paused = time[length(time) - 1]
let lock_paused = t_paused lt tstop - 1u
if lock_paused
  delete all
  let t_last = t_paused + 1.12m + hold_dwells*800u
  if t_last lt trun
    stop when time > $&t_last
  end
  resume
end
let t_run = time[length(time) - 1]
let end_t = t_run - 10u

* FINAL STATE
meas tran g0_end find v(gain0) at=end_t
meas tran g1_end find v(gain1) at=end_t
meas tran g2_end find v(gain2) at=end_t
meas tran c0_end find v(c0) at=end_t
meas tran c1_end find v(c1) at=end_t
meas tran c2_end find v(c2) at=end_t
meas tran lock_end find v(lock) at=end_t
meas tran over_end find v(over) at=end_t
meas tran under_end find v(under) at=end_t
let gain_step = (g0_end gt half) + 2*(g1_end gt half) + 4*(g2_end gt half)
let code = (c0_end gt half) + 2*(c1_end gt half) + 4*(c2_end gt half)
let locked = lock_end gt half
let over_flag = over_end gt half
let under_flag = under_end gt half
let gain_nominal = 10^(0.4*gain_step)
let unit_current = 5u + 15u*mode_v
let current_nominal = unit_current*(1 + code)
echo "gain_step = $&gain_step"
echo "code = $&code"
echo "lock = $&locked"
echo "over = $&over_flag"
echo "under = $&under_flag"

* LOCK RISES AND FALLS
* LOCK is low at the operating point, so every fall follows a rise.
let lock_high = v(lock) gt half
let samples = length(lock_high)
let lock_step = lock_high[1,samples - 1] - lock_high[0,samples - 2]
let lock_rises = floor(mean(lock_step gt 0)*length(lock_step) + 0.5)
let lock_falls = floor(mean(lock_step lt 0)*length(lock_step) + 0.5)
let over_seen = vecmax(v(over)) gt half
echo "lock_rises = $&lock_rises"
echo "lock_falls = $&lock_falls"
echo "over_seen = $&over_seen"
if locked
  meas tran lock_last_rise when v(lock)=half rise=last
  let held_dwells = (end_t - lock_last_rise)/800u
  echo "held_dwells = $&held_dwells"
end

* READOUT WINDOW
* Four whole chopping cycles, between PH rising edges, so the amplifier
* offset ripple averages out. A run that never locks reads its last four.
if lock_paused
  meas tran t_start when v(ph)=half rise=2 td=t_paused
  meas tran t_end when v(ph)=half rise=6 td=t_paused
else
  meas tran t_end when v(ph)=half rise=last
  let window_td = t_end - 900u
  meas tran t_start when v(ph)=half rise=1 td=window_td
end
let span = t_end - t_start
let chop_sign = 2*(v(ph) gt half) - 1
let out_diff = v(outp) - v(outn)
let ref_demod = (v(ref_a) - v(ref_b))*chop_sign
meas tran out_area integ out_diff from=t_start to=t_end
meas tran ref_area integ ref_demod from=t_start to=t_end
let out_mean = out_area/span
let impedance_ref = ref_area/span/1u
let impedance_read = out_mean/(gain_nominal*current_nominal)
let readout_error_pct = 100*abs(impedance_read/impedance_ref - 1)
echo "out_mean_mv = $&out_mean"
echo "impedance_ref_ohm = $&impedance_ref"
echo "impedance_read_ohm = $&impedance_read"
echo "readout_error_pct = $&readout_error_pct"

* RIPPLE
* Half the peak-to-peak ripple of OUTP - OUTN in the window against its mean,
* the error of a single sample.
meas tran out_max max out_diff from=t_start to=t_end
meas tran out_min min out_diff from=t_start to=t_end
let ripple_pct = 100*(out_max - out_min)/2/abs(out_mean)
echo "ripple_pct = $&ripple_pct"

* ERROR AT THE ELECTRODES
* The same reading taken on the electrodes with an ideal demodulation, which
* splits the injector's share of the error from the amplifier's.
let electrode_demod = (v(elp) - v(eln))*chop_sign
meas tran electrode_area integ electrode_demod from=t_start to=t_end
let impedance_electrode = electrode_area/span/current_nominal
let electrode_error_pct = 100*(impedance_electrode/impedance_ref - 1)
echo "electrode_error_pct = $&electrode_error_pct"

* POWER
* Supply current less the current that the injector drives through the skin.
let load_abs = abs(i(vload))
meas tran supply_area integ i(vsupply) from=t_start to=t_end
meas tran load_area integ load_abs from=t_start to=t_end
let power_uw = 1e6*vdd_v*(-supply_area - load_area)/span
echo "power_uw = $&power_uw"

* CURRENT IN RESET
* Once VDD and IREF have settled, the bridge bypasses the skin while reset is
* held, so no DC flows through it. The mean starts 150 us after the ramp.
if trst ge 300u
  meas tran reset_area integ load_abs from=200u to=trst
  let reset_current_ua = 1e6*reset_area/(trst - 200u)
  echo "reset_current_ua = $&reset_current_ua"
end

* CURRENT AFTER RESET
* Time from the release of reset until the sensed skin current first
* reaches 90 % of the CODE 0 current. It is measured only where the sensed
* current gets there after the release, which open electrodes never let it.
let t_release = trst
let current_level = 0.9e6*unit_current
let sense_after = v(sense)*(time gt t_release)
if vecmax(sense_after) gt current_level
  meas tran current_on when v(sense)=current_level rise=1 td=t_release
  let current_start_us = 1e6*(current_on - trst)
  echo "current_start_us = $&current_start_us"
end

* SETTLING
* The cycle of the last LOCK rise, counted from the release of reset.
* It is printed only when the channel ends locked inside the window.
let window_low = vdd_v*2/40
let window_high = vdd_v*8/40
if locked and (out_mean gt window_low) and (out_mean lt window_high)
  meas tran lock_rise when v(lock)=half rise=last
  let settle_cycles = (lock_rise - trst)/200u
  echo "settle_cycles = $&settle_cycles"
end
wrdata search.dat v(outp)-v(outn) gain0 gain1 gain2 c0 c1 c2 lock
.endc
