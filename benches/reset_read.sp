ROM256 reset in a read: calibrate, read, reset inside the next read, calibrate again, read
.include ../build/reset_read/rom_array.sp
.include ../build/reset_read/rom256.sp
.include ../build/reset_read/stimulus.sp
.options method=gear reltol=1e-3 xtrtol=7 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.wlen)
tran 0.1n 205n
wrdata waves.txt v(clk) v(rst_n) v(ready) v(range) v(dout0) v(dout1) v(dout2) v(dout3) v(xrom.wlen)
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
