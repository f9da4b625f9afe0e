* channel_load: whole channel from reset, load mode
.param vdd=1.8 mode=1 rload=707.1 tstop=10.69m trst=100u vos=0 precharge=0
+ hold_dwells={rload == 100 && abs(vdd - 1.8) < 1m ? 40 : 0}

* HOLD
* A run with hold_dwells set goes on for that many dwells after LOCK. The
* run at 100 Ohm and the typical supply, which the readout rows make at tt
* anyway, holds 40 dwells at CODE 1 and 32 dB, where a timed restart once
* dropped LOCK, so the longest run starts with the first. Its readout
* window is the same four cycles after LOCK as without the hold. The other
* search runs end 5.6 cycles after LOCK, to keep CI's time.
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/channel.spice
.include channel_run.inc
.end
