* channel_offset: whole channel from reset with a 3-sigma amplifier offset, tissue mode
.param vdd=1.8 mode=0 rload=1000 tstop=10.69m trst=100u vos=4m precharge=0 hold_dwells=0
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/channel.spice
.include channel_run.inc
.end
