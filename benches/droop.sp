ROM256 droop: calibrate, then one read of bitline 6 beside discharging lines
.include ../build/droop/rom_array.sp
.include ../build/droop/rom256.sp
.include ../build/droop/stimulus.sp

* No .options line here. ngspice would apply it after signoff's [spice] options and undo the
* tolerances that `make convergence` sets with -D.
* largest step, 20 ps in `make convergence`
.param max_step=0.1n
.csparam max_step={max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) v(xrom.bl6) v(xrom.wl3)
tran 0.1n 115n 0 $&max_step
wrdata waves.txt v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) v(xrom.bl6) v(xrom.wl3)
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
