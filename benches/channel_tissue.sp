* channel_tissue: whole channel from reset, tissue mode
.param vdd=1.8 mode=0 rload=7071 tstop=10.69m trst=100u vos=0 precharge=0 hold_dwells=0
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/channel.spice
.include channel_run.inc
.end
