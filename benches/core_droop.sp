ROM256 droop on the drawn core: calibrate, then one read of bitline 6 beside discharging lines
* rom_core and rom_edge come from the configuration, extracted from their layouts. The other
* blocks are the schematics, with the 128-row bitline load of rom_blload and rom_wires.
.include ../sp/rom_ctrl.sp
.include ../sp/rom_rowdec.sp
.include ../sp/rom_pulsegen.sp
.include ../sp/rom_cell0.sp
.include ../sp/rom_cell1.sp
.include ../sp/rom_blload.sp
.include ../sp/rom_wires.sp
.include ../build/droop/rom_array.sp
.include ../build/droop/rom256.sp
.include ../build/droop/stimulus.sp
.options method=gear reltol=1e-3 xtrtol=7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) v(xrom.bl6) v(xrom.wl3)
tran 0.1n 115n
wrdata waves.txt v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) v(xrom.bl6) v(xrom.wl3)
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
