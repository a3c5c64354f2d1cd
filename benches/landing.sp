ROM256 landing: one search and the calibration bench's read, for the mismatch run
.include ../build/landing/rom_array.sp
.include ../build/landing/rom256.sp
.include ../build/landing/stimulus.sp
.options method=gear reltol=1e-3 xtrtol=7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(ready) v(range) v(xrom.sae) v(xrom.blr) v(xrom.dlr) v(xrom.refc) v(xrom.pre_r_n) v(xrom.wl0) v(xrom.trim0) v(xrom.trim1) v(xrom.trim2) v(xrom.trim3) v(xrom.trim4)
tran 0.1n 115n
wrdata waves.txt v(clk) v(rst_n) v(ready) v(range) v(xrom.sae) v(xrom.blr) v(xrom.dlr) v(xrom.refc) v(xrom.pre_r_n) v(xrom.wl0) v(xrom.trim0) v(xrom.trim1) v(xrom.trim2) v(xrom.trim3) v(xrom.trim4)
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
