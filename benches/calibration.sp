ROM256 calibration: reset in mid-search, a whole search, one read
.include ../build/calibration/rom_array.sp
.include ../build/calibration/rom256.sp
.include ../build/calibration/stimulus.sp
.options method=gear reltol=1e-3 xtrtol=7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(ready) v(range) v(xrom.sae) v(xrom.blr) v(xrom.dlr) v(xrom.refc) v(xrom.pre_r_n) v(xrom.wl0) v(xrom.trim0) v(xrom.trim1) v(xrom.trim2) v(xrom.trim3) v(xrom.trim4) v(xrom.cal_cmp) v(xrom.xcore.qbr) v(xrom.xcore.xsar_latchp) v(xrom.xcore.xsar_latchn) v(xrom.xcore.saer) v(xrom.xpulse.clkt) v(xrom.cal_clk)
tran 0.1n 175n
wrdata waves.txt v(clk) v(rst_n) v(ready) v(range) v(xrom.sae) v(xrom.blr) v(xrom.dlr) v(xrom.refc) v(xrom.pre_r_n) v(xrom.wl0) v(xrom.trim0) v(xrom.trim1) v(xrom.trim2) v(xrom.trim3) v(xrom.trim4) v(xrom.cal_cmp) v(xrom.xcore.qbr) v(xrom.xcore.xsar_latchp) v(xrom.xcore.xsar_latchn) v(xrom.xcore.saer) v(xrom.xpulse.clkt) v(xrom.cal_clk)
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
