Search logic co-simulated through d_cosim

.param vdd=1.8

* LOGIC
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/search_cosim.vvp"]
.model to_bit adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_volt dac_bridge out_low=0 out_high={vdd} t_rise=100n t_fall=100n

abridge_in [lo_ok hi mode rstn clk] [lo_ok_d hi_d mode_d rstn_d clk_d] to_bit
acore [lo_ok_d hi_d mode_d rstn_d clk_d]
+ [dac_mode_d under_d over_d lock_d gain2_d gain1_d gain0_d gsel4_d gsel3_d gsel2_d gsel1_d gsel0_d
+  code2_d code1_d code0_d byp_d stb_d ph_d] logic
abridge_out [dac_mode_d under_d over_d lock_d gain2_d gain1_d gain0_d gsel4_d gsel3_d gsel2_d gsel1_d gsel0_d
+  code2_d code1_d code0_d byp_d stb_d ph_d]
+ [dac_mode_cell under over lock gain2 gain1 gain0 gsel4 gsel3 gsel2 gsel1 gsel0 code2 code1 code0 byp stb ph] to_volt

* LOGIC DRIVER
* dac_mode leaves through the 4 kOhm of a standard-cell buffer, as in the
* channel runs.
rdac_mode dac_mode_cell dac_mode 4k
cdac_mode dac_mode 0 20f

* STIMULUS
vsupply vdd 0 {vdd}
* The comparators are held at too low (lo_ok low), so every dwell steps up.
vclk clk_src 0 pulse 0 {vdd} 0 100n 100n 24.9u 50u
vrstn rstn_src 0 pwl 0 0 110u 0 110.1u {vdd}
* Load mode, so dac_mode rises on the third clk edge after BYP falls.
vmode mode_src 0 {vdd}
vhi hi_src 0 0
vlo lo_ok_src 0 0
rclk clk_src clk 1k
rrstn rstn_src rstn 1k
rmode mode_src mode 1k
rhi hi_src hi 1k
rlo lo_ok_src lo_ok 1k
cclk clk 0 20f
crstn rstn 0 20f
cmode mode 0 20f
chi hi 0 20f
clo lo_ok 0 20f

.control
set num_threads=1
save vdd ph stb byp gain0 gain1 gain2 code0 code1 code2 lock dac_mode
tran 1u 4.4m
let half = v(vdd)[0] / 2

let byp_fall_us = -1
let ph_period_us = -1
let stb_offset_us = -1
let first_step_us = -1
let gain_end = -1
let code_end = -1
let lock_end = -1
let dac_mode_rise_us = -1
let dac_mode_end = -1

meas tran byp_fall when v(byp)=half fall=1
meas tran ph_rise_1 when v(ph)=half rise=1
meas tran ph_rise_2 when v(ph)=half rise=2
meas tran stb_rise_2 when v(stb)=half rise=2
meas tran first_step when v(gain0)=half rise=1
meas tran dac_mode_rise when v(dac_mode)=half rise=1
meas tran g0 find v(gain0) at=4.35m
meas tran g1 find v(gain1) at=4.35m
meas tran g2 find v(gain2) at=4.35m
meas tran c0 find v(code0) at=4.35m
meas tran c1 find v(code1) at=4.35m
meas tran c2 find v(code2) at=4.35m
meas tran lk find v(lock) at=4.35m
meas tran dm find v(dac_mode) at=4.35m

let byp_fall_us = byp_fall * 1e6
let ph_period_us = (ph_rise_2 - ph_rise_1) * 1e6
let stb_offset_us = (stb_rise_2 - ph_rise_1) * 1e6
let first_step_us = first_step * 1e6
let gain_end = (g0 gt half) + 2 * (g1 gt half) + 4 * (g2 gt half)
let code_end = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half)
let lock_end = lk gt half
let dac_mode_rise_us = dac_mode_rise * 1e6
let dac_mode_end = dm gt half

echo "byp_fall_us = $&byp_fall_us"
echo "ph_period_us = $&ph_period_us"
echo "stb_offset_us = $&stb_offset_us"
echo "first_step_us = $&first_step_us"
echo "gain_end = $&gain_end"
echo "code_end = $&code_end"
echo "lock_end = $&lock_end"
echo "dac_mode_rise_us = $&dac_mode_rise_us"
echo "dac_mode_end = $&dac_mode_end"
.endc

.end
