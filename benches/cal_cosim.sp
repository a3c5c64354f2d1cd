rom_cal search through d_cosim and Icarus, with a stand-in comparator
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.param period=10n

vdd VDD 0 {vdd}

* Clock and reset
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
xclk CLK clk_src VDD 0 sg13g2_buf_1
vrst rst_src 0 pwl(0 0 22n 0 22.1n {vdd}
+ 130n {vdd} 130.1n 0 152n 0 152.1n {vdd}
+ 192n {vdd} 192.1n 0 196n 0 196.1n {vdd}
+ 310n {vdd} 310.1n 0 332n 0 332.1n {vdd}
+ 450n {vdd} 450.1n 0 472n 0 472.1n {vdd})
xrst RST_N rst_src VDD 0 sg13g2_buf_1

* Comparator stand-in
* Stands in for the replica path: CAL_CMP is high while the buffered TRIM code
* is above the target. The target moves to -1 (every trial too large) and to 40
* (none too large) for the two saturating searches.
vtarget target 0 pwl(0 17 300n 17 300.1n -1 440n -1 440.1n 40)
bcmp cmp_src 0 v={vdd/2}*(1+tanh(10*((v(TRIM0)+2*v(TRIM1)+4*v(TRIM2)+8*v(TRIM3)+16*v(TRIM4))/{vdd}-v(target)-0.5)))
xcmp CAL_CMP cmp_src VDD 0 sg13g2_buf_1

* Calibration logic
* Digital node names must differ from the analog ones in more than case,
* because ngspice folds node names to lower case.
acal_in [CLK RST_N CAL_CMP] [dig_clk dig_rst_n dig_cmp] cal_adc
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
* TRIM is a 5-bit port, so it fills the output vector MSB first.
acal [dig_clk dig_rst_n dig_cmp] [dig_trim4 dig_trim3 dig_trim2 dig_trim1 dig_trim0 dig_ready dig_range] cal_sim
* ngspice folds the sim_args path to lower case, and d_cosim delays its
* outputs by 1 ns unless delay is given.
.model cal_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rom_cal.vvp"] delay=10p
acal_out [dig_trim0 dig_trim1 dig_trim2 dig_trim3 dig_trim4 dig_ready dig_range]
+ [trim0_dac trim1_dac trim2_dac trim3_dac trim4_dac ready_dac range_dac] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xtrim0 TRIM0 trim0_dac VDD 0 sg13g2_buf_1
xtrim1 TRIM1 trim1_dac VDD 0 sg13g2_buf_1
xtrim2 TRIM2 trim2_dac VDD 0 sg13g2_buf_1
xtrim3 TRIM3 trim3_dac VDD 0 sg13g2_buf_1
xtrim4 TRIM4 trim4_dac VDD 0 sg13g2_buf_1
xready READY ready_dac VDD 0 sg13g2_buf_1
xrange RANGE range_dac VDD 0 sg13g2_buf_1

.control
set num_threads=1
save CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 READY RANGE VDD
tran 50p 560n

let half = v(VDD)[0]/2
let errors = 0

* Normal search
meas tran release_normal when v(RST_N)=$&half rise=1
meas tran ready_normal when v(READY)=$&half rise=1
meas tran edge_normal when v(CLK)=$&half rise=1 td=$&release_normal
let cycles = floor((ready_normal - edge_normal)/10n) + 1
let at = ready_normal + 5n
meas tran b0 find v(TRIM0) at=$&at
meas tran b1 find v(TRIM1) at=$&at
meas tran b2 find v(TRIM2) at=$&at
meas tran b3 find v(TRIM3) at=$&at
meas tran b4 find v(TRIM4) at=$&at
meas tran flag find v(RANGE) at=$&at
let land_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let range_flag = flag gt half
let errors = errors + (land_code ne 17) + (range_flag ne 0)

* Reset drops READY and TRIM
meas tran held_ready find v(READY) at=145n
meas tran held_trim4 find v(TRIM4) at=145n
let errors = errors + (held_ready gt half) + (held_trim4 gt half)

* Reset pulse in mid-search
meas tran release_restart when v(RST_N)=$&half rise=3
meas tran ready_restart when v(READY)=$&half rise=2
meas tran edge_restart when v(CLK)=$&half rise=1 td=$&release_restart
let restart_cycles = floor((ready_restart - edge_restart)/10n) + 1
let at = ready_restart + 5n
meas tran b0 find v(TRIM0) at=$&at
meas tran b1 find v(TRIM1) at=$&at
meas tran b2 find v(TRIM2) at=$&at
meas tran b3 find v(TRIM3) at=$&at
meas tran b4 find v(TRIM4) at=$&at
let restart_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let errors = errors + (restart_code ne land_code) + (restart_cycles ne cycles)

* Every trial too large
meas tran ready_low when v(READY)=$&half rise=3
let at = ready_low + 5n
meas tran b0 find v(TRIM0) at=$&at
meas tran b1 find v(TRIM1) at=$&at
meas tran b2 find v(TRIM2) at=$&at
meas tran b3 find v(TRIM3) at=$&at
meas tran b4 find v(TRIM4) at=$&at
meas tran flag find v(RANGE) at=$&at
let low_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let low_range_flag = flag gt half
let errors = errors + (low_code ne 0) + (low_range_flag ne 1)

* No trial too large
meas tran ready_high when v(READY)=$&half rise=4
let at = ready_high + 5n
meas tran b0 find v(TRIM0) at=$&at
meas tran b1 find v(TRIM1) at=$&at
meas tran b2 find v(TRIM2) at=$&at
meas tran b3 find v(TRIM3) at=$&at
meas tran b4 find v(TRIM4) at=$&at
meas tran flag find v(RANGE) at=$&at
let high_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half)
let high_range_flag = flag gt half
let errors = errors + (high_code ne 31) + (high_range_flag ne 1)

echo "cycles = $&cycles"
echo "land_code = $&land_code"
echo "range_flag = $&range_flag"
echo "restart_cycles = $&restart_cycles"
echo "restart_code = $&restart_code"
echo "low_code = $&low_code"
echo "low_range_flag = $&low_range_flag"
echo "high_code = $&high_code"
echo "high_range_flag = $&high_range_flag"
echo "errors = $&errors"
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
