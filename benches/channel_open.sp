* channel_open: whole channel from reset with open electrodes, tissue mode
.param vdd=1.8 mode=0 rload=1g tstop=2.29m trst=100u vos=0 precharge=0 hold_dwells=0
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/channel.spice
.include channel_run.inc
.end
