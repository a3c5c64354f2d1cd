rom_sa trip point with a data line on INP and a reference line on INN
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../sp/rom_colmux.sp
.include ../sp/rom_refline.sp
.include ../sp/rom_sa.sp
.param vdd=1.2
* 0.1 for the data reference (VREF), 0.35 for the calibration reference (VCAL)
.param refdrop=0.1
.options method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}

* clock, select enable and sense enable, 100 MHz
* The selects open with CLK and close 2.6 ns after it, as WLEN's fall closes them in rom_ctrl;
* SAE rises 0.3 ns later, after the selects are off, as rom_ctrl's gate lets it.
Vclk clk_src 0 PULSE(0 {vdd} 1n 80p 80p 4.92n 10n)
Vyen yen_src 0 PULSE(0 {vdd} 1n 80p 80p 2.52n 10n)
Vsae sae_src 0 PULSE(0 {vdd} 3.9n 80p 80p 2.02n 10n)
Xclk1 clk_n clk_src vdd 0 sg13g2_inv_1
Xclk2 pcd_n clk_n vdd 0 sg13g2_inv_1
Xyen yen_n yen_src vdd 0 sg13g2_inv_1
Xsae1 sae_n sae_src vdd 0 sg13g2_inv_1
Xsae2 sae sae_n vdd 0 sg13g2_inv_4
XCsae sae 0 cparasitic c=40f

* column and reference selects, both from the same enable
Xysel y clk_n yen_n vdd 0 sg13g2_nor2_1
Xyb yb y vdd 0 sg13g2_inv_1
Xyssel ys clk_n yen_n vdd 0 sg13g2_nor2_1
Xysb ysb ys vdd 0 sg13g2_inv_1
XCy y 0 cparasitic c=6f
XCyb yb 0 cparasitic c=6f
XCys ys 0 cparasitic c=10f
XCysb ysb 0 cparasitic c=10f

* reference, as fed to the macro
Vref vref_src 0 {vdd-refdrop}
Rref vref_src vref 1k
XCref vref 0 cap_cmim w=25.8u l=25.8u

* selected bitline at VREF + delta, one delta per read
* Delta steps 1 ns after CLK falls. The 5 kOhm source keeps the line near 50 fF on the
* time scale of the selects' closing while it still settles within 2.5 ns of Y rising.
Vbase bl_base 0 {vdd-refdrop}
Vdelta bl_src bl_base PWL(
+ 0n -60m  7n -60m  7.05n -30m  17n -30m
+ 17.05n -28m  27n -28m  27.05n -26m  37n -26m
+ 37.05n -24m  47n -24m  47.05n -22m  57n -22m
+ 57.05n -20m  67n -20m  67.05n -18m  77n -18m
+ 77.05n -16m  87n -16m  87.05n -14m  97n -14m
+ 97.05n -12m  107n -12m  107.05n -10m  117n -10m
+ 117.05n -8m  127n -8m  127.05n -6m  137n -6m
+ 137.05n -4m  147n -4m  147.05n -2m  157n -2m
+ 157.05n 0m  167n 0m  167.05n 2m  177n 2m
+ 177.05n 4m  187n 4m  187.05n 6m  197n 6m
+ 197.05n 8m  207n 8m  207.05n 10m  217n 10m
+ 217.05n 12m  227n 12m  227.05n 14m  237n 14m
+ 237.05n 16m  247n 16m  247.05n 18m  257n 18m
+ 257.05n 20m  267n 20m  267.05n 22m  277n 22m
+ 277.05n 24m  287n 24m  287.05n 26m  297n 26m
+ 297.05n 28m  307n 28m  307.05n 30m  317n 30m
+ 317.05n -60m  327n -60m  327.05n 60m
+ )
Rbl bl_src bl0 5k
XCbl0 bl0 0 cparasitic c=50f

* unselected bitlines, clamped
Rbl1 vdd bl1 250
Rbl2 vdd bl2 250
Rbl3 vdd bl3 250
XCbl1 bl1 0 cparasitic c=50f
XCbl2 bl2 0 cparasitic c=50f
XCbl3 bl3 0 cparasitic c=50f

* data line and its reference copy, with matched wire
Xmux bl0 bl1 bl2 bl3 y 0 0 0 yb vdd vdd vdd dl pcd_n vdd 0 rom_colmux
Xrefline vref ys ysb pcd_n ref vdd 0 rom_refline
XCdl dl 0 cparasitic c=10f
XCrl ref 0 cparasitic c=10f

* sense amplifier and its output loads
Xsa dl ref sae out outb vdd 0 rom_sa
Xbout dout out vdd 0 sg13g2_buf_2
Xboutb doutb outb vdd 0 sg13g2_buf_2
XCdout dout 0 cparasitic c=20f
XCdoutb doutb 0 cparasitic c=20f

.control
set num_threads=1
tran 2p 341n 0 20p
linearize v(out) v(sae) v(vdd)
let half = v(vdd)[0]/2
let step = 2e-12

* OUT just before CLK fall of every read
let state = vector(34)
let k = 0
while k < 34
  let i = floor((5.5e-9 + k*10e-9)/step)
  let state[k] = v(out)[i] gt half
  let k = k + 1
end

* reads 1 to 31 step delta from -30 to +30 mV, read 0 sets OUT low
* Near the trip point a read can go either way, so the trip is taken midway between the
* highest delta read as 0 and the lowest read as 1, and band_mv is the width of the mixed zone.
let low = -32
let high = 32
let k = 1
while k < 32
  let delta = -30 + 2*(k-1)
  if state[k] eq 0
    let low = delta
  end
  if state[k] eq 1 and high eq 32
    let high = delta
  end
  let k = k + 1
end
if state[0] ne 0 or state[1] ne 0 or state[31] ne 1 or state[32] ne 0 or state[33] ne 1
  echo "sa_trip: OUT does not go from 0 to 1 inside +-30 mV"
  print state
  quit 1
end
let trip = (low + high)/2
let band = low - high + 2

* decision time at +60 mV, read 33
let tsae = 0
let tout = 0
let i = floor((1e-9 + 33*10e-9 + 2.8e-9)/step)
let iend = floor((1e-9 + 33*10e-9 + 4.5e-9)/step)
while i lt iend
  if tsae eq 0 and v(sae)[i] ge half
    let tsae = (i - 1 + (half - v(sae)[i-1])/(v(sae)[i] - v(sae)[i-1]))*step
  end
  if tsae gt 0 and v(out)[i] ge half
    let tout = (i - 1 + (half - v(out)[i-1])/(v(out)[i] - v(out)[i-1]))*step
    break
  end
  let i = i + 1
end
if tout eq 0
  echo "sa_trip: OUT did not rise at +60 mV"
  quit 1
end
let decide_ns = (tout - tsae)*1e9
echo "trip_mv = $&trip"
echo "band_mv = $&band"
echo "decide_ns = $&decide_ns"
.endc
.end
