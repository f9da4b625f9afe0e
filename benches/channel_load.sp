* channel_load: whole channel from reset, load mode
.param vdd=1.8 mode=1 rload=707.1 tstop=10.6m trst=10u vos=0 precharge=0 hold_dwells=0
.include ../spice/pga.spice
.include ../spice/channel.spice
.include channel_run.inc
.end
