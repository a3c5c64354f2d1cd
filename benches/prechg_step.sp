clamp release step with the rom_ctrl drivers and a parity line of eight clamps
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../sp/rom_prechg.sp
.include ../sp/rom_cell0.sp
.include ../sp/rom_cell1.sp
.include ../sp/rom_blload.sp
.include ../sp/rom_ctrl.sp
.param vdd=1.2

vdd vdd 0 {vdd}

* clock with 100 ps edges through a kit buffer, even parity selected, no sense enable
vclk clks 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
xclk clk clks vdd 0 sg13g2_buf_4
xctrl clk 0 0 0 0 0 0 0 0 0 sae read_en clki ra2 ra3 ra4 ra5 pre_e_n pre_e pre_o_n pre_o pre_r_n pre_r
+ y0 y1 y2 y3 yb0 yb1 yb2 yb3 ys ysb pcd_n vdd 0 rom_ctrl

* light floating line: no 0-cell, its own junction on the edge row only
xpre0 bl0 pre_e_n pre_e vdd rom_prechg
xedge0 bl0 0 0 rom_cell0
xwire0 bl0 0 cparasitic c=16.3f

* heavy floating line: every row a 0-cell
xpre2 bl2 pre_e_n pre_e vdd rom_prechg
xload2 bl2 0 rom_blload zeros=17
xwire2 bl2 0 cparasitic c=16.3f

* six more lines of the parity and the clamp line wire
xpre4 bl4 pre_e_n pre_e vdd rom_prechg
xpre6 bl6 pre_e_n pre_e vdd rom_prechg
xpre8 bl8 pre_e_n pre_e vdd rom_prechg
xpre10 bl10 pre_e_n pre_e vdd rom_prechg
xpre12 bl12 pre_e_n pre_e vdd rom_prechg
xpre14 bl14 pre_e_n pre_e vdd rom_prechg
xl4 bl4 0 rom_blload zeros=8
xl6 bl6 0 rom_blload zeros=8
xl8 bl8 0 rom_blload zeros=8
xl10 bl10 0 rom_blload zeros=8
xl12 bl12 0 rom_blload zeros=8
xl14 bl14 0 rom_blload zeros=8
xwn pre_e_n 0 cparasitic c=115f
xwp pre_e 0 cparasitic c=58f

* a clamped odd line whose own cell conducts
xpre1 bl1 pre_o_n pre_o vdd rom_prechg
vwl wl 0 pwl(0 0 2n 0 2.1n {vdd})
xcell1 bl1 wl 0 rom_cell0
xload1 bl1 0 rom_blload zeros=16
xwire1 bl1 0 cparasitic c=16.3f

.control
set num_threads=1
tran 5p 5n
meas tran vlight find v(bl0) at=1.9n
meas tran vheavy find v(bl2) at=1.9n
meas tran vclamped find v(bl1) at=4n
meas tran vsupply find v(vdd) at=4n
let step_light_mv = (vlight - vsupply)*1000
let step_heavy_mv = (vheavy - vsupply)*1000
let clamp_droop_mv = (vsupply - vclamped)*1000
echo "step_light_mv = $&step_light_mv"
echo "step_heavy_mv = $&step_heavy_mv"
echo "clamp_droop_mv = $&clamp_droop_mv"
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
