* channel_restart: whole channel from reset with the filter precharged to full scale
.param vdd=1.62 mode=0 restart_case=0 trst=100u vos=0 precharge=1 hold_dwells=3

* LOADS
* restart_case 0 reads 2 % below VL at CODE 0 and 0 dB, so the search must
* step past it to 8 dB. Case 1 reads 2 % above VL at CODE 0 and 8 dB, where
* the search must hold. Case 2 reads 2 % above VH at CODE 0 and 0 dB, where
* OVER must be set and LOCK never rise. Every state is at a low gain, whose
* amplifier error at ss_cold stays well inside the 2 %.
*
* The window is VL = 0.05 VDD and VH = 0.2 VDD. The ideal reading is the gain
* times the peak current times the demodulated skin impedance. The skin's
* Rs = 0.2 R is read whole, and the 0.8 R across Rp Cp = 10 us keeps the share
* 1 - tanh(x)/x of a square current with x = T/(4 Rp Cp) = 5 for T = 200 us,
* so the skin reads 0.84 R, and R = reading/(0.84 I G).
.param skin_share = {0.2 + 0.8*(1 - tanh(5)/5)}
.param unit_current = {5u + 15u*mode}
.param reading = {restart_case == 0 ? 0.98*0.05*vdd : restart_case == 1 ? 1.02*0.05*vdd : 1.02*0.2*vdd}
.param state_gain = {restart_case == 1 ? pow(10, 0.4) : 1}
.param rload = {reading/(skin_share*unit_current*state_gain)}

* The OVER case never locks. Its run of six dwells, the wait dwell and five
* decisions, shows OVER held.
.param tstop = {restart_case == 2 ? 4.9m : 10.69m}

.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/channel.spice
.include channel_run.inc
.end
