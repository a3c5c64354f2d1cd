ROM256 function: calibrate, then read all 64 addresses of the function image
.include ../build/function/rom_array.sp
.include ../build/function/rom256.sp
.include ../build/function/stimulus.sp
.options method=gear reltol=1e-3 xtrtol=7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) v(xrom.y0) v(xrom.y1) v(xrom.y2) v(xrom.y3) v(xrom.ys) v(xrom.pre_e_n) v(xrom.pre_o_n) v(xrom.pre_r_n) v(xrom.yb0) v(xrom.yb1) v(xrom.yb2) v(xrom.yb3) v(xrom.ysb) v(xrom.xcore.xsa0_fire) v(xrom.xcore.xsa1_fire) v(xrom.xcore.xsa2_fire) v(xrom.xcore.xsa3_fire) v(xrom.xcore.xsar_fire) v(xrom.wlen)
tran 0.1n 735n
wrdata waves.txt v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.sae) v(xrom.xcore.saed) v(xrom.y0) v(xrom.y1) v(xrom.y2) v(xrom.y3) v(xrom.ys) v(xrom.pre_e_n) v(xrom.pre_o_n) v(xrom.pre_r_n) v(xrom.yb0) v(xrom.yb1) v(xrom.yb2) v(xrom.yb3) v(xrom.ysb) v(xrom.xcore.xsa0_fire) v(xrom.xcore.xsa1_fire) v(xrom.xcore.xsa2_fire) v(xrom.xcore.xsa3_fire) v(xrom.xcore.xsar_fire) v(xrom.wlen)
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
