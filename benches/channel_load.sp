* channel_load: whole channel from reset, load mode
.param vdd=1.8 mode=1 rload=707.1 tstop=10.6m trst=10u vos=0 precharge=0

* HOLD
* The 100 Ohm run at the typical corner, the only sign-off corner at 1.8 V,
* goes on for 40 dwells after LOCK at CODE 1 and 32 dB, where a timed restart
* once dropped LOCK. The other corners end 5.6 cycles after LOCK, to keep
* CI's time.
.param hold_dwells={(rload < 150 && abs(vdd - 1.8) < 1m) ? 40 : 0}
.include ../spice/pga.spice
.include ../spice/channel.spice
.include channel_run.inc
.end
