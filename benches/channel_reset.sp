* channel_reset: skin current while reset is held, load mode
.param vdd=1.8 mode=1 rload=5000 tstop=2.2m trst=1m vos=0 precharge=0 hold_dwells=0
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/channel.spice
.include channel_run.inc
.end
