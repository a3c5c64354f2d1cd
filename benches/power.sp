ROM256 supply current: calibrate, then 8 reads of the all-0 image at 100 MHz
.include ../build/power/rom_array.sp
.include ../build/power/rom256.sp
.include ../build/power/stimulus.sp
.options method=gear reltol=1e-3 xtrtol=7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) i(vddm)
tran 0.1n 175n
wrdata waves.txt v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) i(vddm)
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
