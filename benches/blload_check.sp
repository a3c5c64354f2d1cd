rom_blload against 112 repeated off cells
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../sp/rom_blload.sp
.include ../sp/rom_cell0.sp
.param vdd=1.2

* one-device load of a column with 16 zeros
vone one 0 dc {vdd} ac 1
xone one 0 rom_blload zeros=16

* the same rows as 112 separate cells
vrep rep 0 dc {vdd} ac 1
xr0 rep 0 0 rom_cell0
xr1 rep 0 0 rom_cell0
xr2 rep 0 0 rom_cell0
xr3 rep 0 0 rom_cell0
xr4 rep 0 0 rom_cell0
xr5 rep 0 0 rom_cell0
xr6 rep 0 0 rom_cell0
xr7 rep 0 0 rom_cell0
xr8 rep 0 0 rom_cell0
xr9 rep 0 0 rom_cell0
xr10 rep 0 0 rom_cell0
xr11 rep 0 0 rom_cell0
xr12 rep 0 0 rom_cell0
xr13 rep 0 0 rom_cell0
xr14 rep 0 0 rom_cell0
xr15 rep 0 0 rom_cell0
xr16 rep 0 0 rom_cell0
xr17 rep 0 0 rom_cell0
xr18 rep 0 0 rom_cell0
xr19 rep 0 0 rom_cell0
xr20 rep 0 0 rom_cell0
xr21 rep 0 0 rom_cell0
xr22 rep 0 0 rom_cell0
xr23 rep 0 0 rom_cell0
xr24 rep 0 0 rom_cell0
xr25 rep 0 0 rom_cell0
xr26 rep 0 0 rom_cell0
xr27 rep 0 0 rom_cell0
xr28 rep 0 0 rom_cell0
xr29 rep 0 0 rom_cell0
xr30 rep 0 0 rom_cell0
xr31 rep 0 0 rom_cell0
xr32 rep 0 0 rom_cell0
xr33 rep 0 0 rom_cell0
xr34 rep 0 0 rom_cell0
xr35 rep 0 0 rom_cell0
xr36 rep 0 0 rom_cell0
xr37 rep 0 0 rom_cell0
xr38 rep 0 0 rom_cell0
xr39 rep 0 0 rom_cell0
xr40 rep 0 0 rom_cell0
xr41 rep 0 0 rom_cell0
xr42 rep 0 0 rom_cell0
xr43 rep 0 0 rom_cell0
xr44 rep 0 0 rom_cell0
xr45 rep 0 0 rom_cell0
xr46 rep 0 0 rom_cell0
xr47 rep 0 0 rom_cell0
xr48 rep 0 0 rom_cell0
xr49 rep 0 0 rom_cell0
xr50 rep 0 0 rom_cell0
xr51 rep 0 0 rom_cell0
xr52 rep 0 0 rom_cell0
xr53 rep 0 0 rom_cell0
xr54 rep 0 0 rom_cell0
xr55 rep 0 0 rom_cell0
xr56 rep 0 0 rom_cell0
xr57 rep 0 0 rom_cell0
xr58 rep 0 0 rom_cell0
xr59 rep 0 0 rom_cell0
xr60 rep 0 0 rom_cell0
xr61 rep 0 0 rom_cell0
xr62 rep 0 0 rom_cell0
xr63 rep 0 0 rom_cell0
xr64 rep 0 0 rom_cell0
xr65 rep 0 0 rom_cell0
xr66 rep 0 0 rom_cell0
xr67 rep 0 0 rom_cell0
xr68 rep 0 0 rom_cell0
xr69 rep 0 0 rom_cell0
xr70 rep 0 0 rom_cell0
xr71 rep 0 0 rom_cell0
xr72 rep 0 0 rom_cell0
xr73 rep 0 0 rom_cell0
xr74 rep 0 0 rom_cell0
xr75 rep 0 0 rom_cell0
xr76 rep 0 0 rom_cell0
xr77 rep 0 0 rom_cell0
xr78 rep 0 0 rom_cell0
xr79 rep 0 0 rom_cell0
xr80 rep 0 0 rom_cell0
xr81 rep 0 0 rom_cell0
xr82 rep 0 0 rom_cell0
xr83 rep 0 0 rom_cell0
xr84 rep 0 0 rom_cell0
xr85 rep 0 0 rom_cell0
xr86 rep 0 0 rom_cell0
xr87 rep 0 0 rom_cell0
xr88 rep 0 0 rom_cell0
xr89 rep 0 0 rom_cell0
xr90 rep 0 0 rom_cell0
xr91 rep 0 0 rom_cell0
xr92 rep 0 0 rom_cell0
xr93 rep 0 0 rom_cell0
xr94 rep 0 0 rom_cell0
xr95 rep 0 0 rom_cell0
xr96 rep 0 0 rom_cell0
xr97 rep 0 0 rom_cell0
xr98 rep 0 0 rom_cell0
xr99 rep 0 0 rom_cell0
xr100 rep 0 0 rom_cell0
xr101 rep 0 0 rom_cell0
xr102 rep 0 0 rom_cell0
xr103 rep 0 0 rom_cell0
xr104 rep 0 0 rom_cell0
xr105 rep 0 0 rom_cell0
xr106 rep 0 0 rom_cell0
xr107 rep 0 0 rom_cell0
xr108 rep 0 0 rom_cell0
xr109 rep 0 0 rom_cell0
xr110 rep 0 0 rom_cell0
xr111 rep 0 0 rom_cell0

.control
set num_threads=1
op
let leak_one = -i(vone)
let leak_rep = -i(vrep)
ac lin 1 1meg 1meg
let cap_one = imag(-i(vone))/(2*pi*1e6)
let cap_rep = imag(-i(vrep))/(2*pi*1e6)
let cap_one_ff = real(cap_one)*1e15
let cap_rep_ff = real(cap_rep)*1e15
let cap_error_pct = 100*(cap_one_ff - cap_rep_ff)/cap_rep_ff
let leak_one_na = op1.leak_one*1e9
let leak_rep_na = op1.leak_rep*1e9
let leak_error_pct = 100*(leak_one_na - leak_rep_na)/leak_rep_na
echo "cap_one_ff = $&cap_one_ff"
echo "cap_rep_ff = $&cap_rep_ff"
echo "cap_error_pct = $&cap_error_pct"
echo "leak_one_na = $&leak_one_na"
echo "leak_rep_na = $&leak_rep_na"
echo "leak_error_pct = $&leak_error_pct"
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
