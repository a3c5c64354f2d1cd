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
* The control block rewrites the levels before every run.
Vbase bl_base 0 {vdd-refdrop}
Vdelta bl_src bl_base PWL(0 -60m 7n -60m 7.05n 0 17n 0 17.05n 60m 27n 60m 27.05n 0 37n 0)
Rbl bl_src bl0 5k
XCbl0 bl0 0 cparasitic c=50f

* unselected bitlines, clamped
Rbl1 vdd bl1 250
Rbl2 vdd bl2 250
Rbl3 vdd bl3 250
XCbl1 bl1 0 cparasitic c=50f
XCbl2 bl2 0 cparasitic c=50f
XCbl3 bl3 0 cparasitic c=50f

* data line and its reference copy
Xmux bl0 bl1 bl2 bl3 y 0 0 0 yb vdd vdd vdd dl pcd_n vdd 0 rom_colmux
Xrefline vref ys ysb pcd_n ref vdd 0 rom_refline

* wiring of DL1 and REF1 as extracted
* From `signoff extract signoff/rom_core.toml rom_core` (Magic, capacitance only), every
* coupling of DL1 and REF1 summed by the net on its other side. The mux and pass devices and the
* amplifier's gates are in the bench as devices, so only the wiring is added here. The couplings
* into the amplifier reach its inner nodes by their flattened names.
XCdlrl dl ref cparasitic c=0.648f       $ DL1 to REF1
XCdldp dl xsa.drainp cparasitic c=0.540f $ DL1 to xsa1_drainp
XCdlt dl xsa.tail cparasitic c=0.274f   $ DL1 to xsa1_tail
XCdldn dl xsa.drainn cparasitic c=0.081f $ DL1 to xsa1_drainn
XCdlbl dl bl0 cparasitic c=0.174f       $ DL1 to BL4, its selected bitline
XCdly dl y cparasitic c=0.131f          $ DL1 to Y0
XCdlyb dl yb cparasitic c=0.061f        $ DL1 to YB0
XCdlys dl ys cparasitic c=0.079f        $ DL1 to YS
XCdlysb dl ysb cparasitic c=0.033f      $ DL1 to YSB
XCdlpc dl pcd_n cparasitic c=0.126f     $ DL1 to PCD_N
XCdl dl 0 cparasitic c=7.104f           $ DL1 to VSS, VDD, clamped bitlines and quiet lines
XCrldn ref xsa.drainn cparasitic c=0.532f $ REF1 to xsa1_drainn
XCrlt ref xsa.tail cparasitic c=0.283f  $ REF1 to xsa1_tail
XCrldp ref xsa.drainp cparasitic c=0.072f $ REF1 to xsa1_drainp
XCrlvr ref vref cparasitic c=0.415f     $ REF1 to VREF
XCrly ref y cparasitic c=0.041f         $ REF1 to Y0
XCrlys ref ys cparasitic c=0.225f       $ REF1 to YS
XCrlysb ref ysb cparasitic c=0.140f     $ REF1 to YSB
XCrlpc ref pcd_n cparasitic c=0.134f    $ REF1 to PCD_N
XCrl ref 0 cparasitic c=6.708f          $ REF1 to VSS, VDD, DL2 and quiet lines

* sense amplifier and its output loads
Xsa dl ref sae out outb vdd 0 rom_sa
Xbout dout out vdd 0 sg13g2_buf_2
Xboutb doutb outb vdd 0 sg13g2_buf_2
XCdout dout 0 cparasitic c=20f
XCdoutb doutb 0 cparasitic c=20f

.control
set num_threads=1
save v(out) v(sae) v(vdd)

* Each run reads a forced 0 (-60 mV), a delta, a forced 1 (+60 mV) and a delta, so the first
* delta is read after a 0 and the second after a 1. Run 0 reads both sides at -32 and +32 mV,
* runs 1 to 8 halve each side's bracket down to 0.25 mV, and run 9 reads each side 1 mV
* either side of its trip point. A read that contradicts the bracket widens band_mv.
let low0 = -32
let high0 = 32
let low1 = -32
let high1 = 32
let delta = vector(8)
let state = vector(8)
let decide_ns = 0
let run = 0
while run < 10
  let reads = 4
  if run eq 0
    let reads = 8
    let delta[0] = -60
    let delta[1] = -32
    let delta[2] = 60
    let delta[3] = -32
    let delta[4] = -60
    let delta[5] = 32
    let delta[6] = 60
    let delta[7] = 32
  end
  if run gt 0 and run lt 9
    let delta[0] = -60
    let delta[1] = (low0 + high0)/2
    let delta[2] = 60
    let delta[3] = (low1 + high1)/2
  end
  if run eq 9
    let reads = 8
    let mid0 = (low0 + high0)/2
    let mid1 = (low1 + high1)/2
    let delta[0] = -60
    let delta[1] = mid0 - 1
    let delta[2] = 60
    let delta[3] = mid1 - 1
    let delta[4] = -60
    let delta[5] = mid0 + 1
    let delta[6] = 60
    let delta[7] = mid1 + 1
  end
  let d0 = delta[0]*1e-3
  let d1 = delta[1]*1e-3
  let d2 = delta[2]*1e-3
  let d3 = delta[3]*1e-3
  let d4 = delta[4]*1e-3
  let d5 = delta[5]*1e-3
  let d6 = delta[6]*1e-3
  let d7 = delta[7]*1e-3
  alter @vdelta[pwl] = [ 0 $&d0 7n $&d0 7.05n $&d1 17n $&d1 17.05n $&d2 27n $&d2 27.05n $&d3 37n $&d3 37.05n $&d4 47n $&d4 47.05n $&d5 57n $&d5 57.05n $&d6 67n $&d6 67.05n $&d7 77n $&d7 ]
  let stop = reads*10e-9 - 4e-9
  tran 2p $&stop 0 100p
  linearize v(out) v(sae) v(vdd)
  let half = v(vdd)[0]/2
  let step = 2e-12

  * OUT 0.5 ns before CLK falls, every read
  let k = 0
  while k < reads
    let i = floor((5.5e-9 + k*10e-9)/step)
    let state[k] = v(out)[i] gt half
    let k = k + 1
  end

  * forced reads, then the two sides
  let k = 0
  while k < reads
    if state[k] ne (delta[k] gt 0)
      echo "sa_trip: run $&run, forced read $&k gave the wrong value"
      quit 1
    end
    let k = k + 2
  end
  let k = 1
  while k < reads
    let d = delta[k]
    if k eq 1 or k eq 5
      if state[k] eq 0 and d gt low0
        let low0 = d
      end
      if state[k] eq 1 and d lt high0
        let high0 = d
      end
    else
      if state[k] eq 0 and d gt low1
        let low1 = d
      end
      if state[k] eq 1 and d lt high1
        let high1 = d
      end
    end
    let k = k + 2
  end
  if run eq 0
    if state[1] ne 0 or state[3] ne 0 or state[5] ne 1 or state[7] ne 1
      echo "sa_trip: OUT does not go from 0 to 1 inside +-32 mV on both sides"
      print state
      quit 1
    end

    * decision time at +60 mV after a read of 0, read 2
    let tsae = 0
    let tout = 0
    let i = floor(23.8e-9/step)
    let iend = floor(25.5e-9/step)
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
  end
  let run = run + 1
end

* trip points midway in each side's bracket, and the mixed zone
let after0 = (low0 + high0)/2
let after1 = (low1 + high1)/2
let band = low0 - high0 + 0.25
if low1 - high1 + 0.25 gt band
  let band = low1 - high1 + 0.25
end
let memory = after1 - after0
let trip = after0
if abs(after1) gt abs(after0)
  let trip = after1
end
echo "trip_after0_mv = $&after0"
echo "trip_after1_mv = $&after1"
echo "memory_mv = $&memory"
echo "trip_mv = $&trip"
echo "band_mv = $&band"
echo "decide_ns = $&decide_ns"

* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
