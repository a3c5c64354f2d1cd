ROM256 margin: calibrate, then the worst read-1 and read-0 in one read, and the replica swing
* of the first read after READY for the mismatch run
.include ../build/margin/rom_array.sp
.include ../build/margin/rom256.sp
.include ../build/margin/stimulus.sp
.options method=gear reltol=1e-3 xtrtol=7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) v(xrom.dl0) v(xrom.dl1) v(xrom.dl2) v(xrom.dl3) v(xrom.ref0) v(xrom.ref1) v(xrom.ref2) v(xrom.ref3) v(xrom.bl2) v(xrom.bl6) v(xrom.wl3) v(xrom.y2) v(xrom.xcore.q0) v(xrom.xcore.q1) v(xrom.xcore.q2) v(xrom.xcore.q3) v(xrom.bl10) v(xrom.blr) v(xrom.pre_r_n) v(xrom.wl0) v(xrom.trim0) v(xrom.trim1) v(xrom.trim2) v(xrom.trim3) v(xrom.trim4)
tran 0.1n 115n
wrdata waves.txt v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) v(xrom.dl0) v(xrom.dl1) v(xrom.dl2) v(xrom.dl3) v(xrom.ref0) v(xrom.ref1) v(xrom.ref2) v(xrom.ref3) v(xrom.bl2) v(xrom.bl6) v(xrom.wl3) v(xrom.y2) v(xrom.xcore.q0) v(xrom.xcore.q1) v(xrom.xcore.q2) v(xrom.xcore.q3) v(xrom.bl10) v(xrom.blr) v(xrom.pre_r_n) v(xrom.wl0) v(xrom.trim0) v(xrom.trim1) v(xrom.trim2) v(xrom.trim3) v(xrom.trim4)
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
