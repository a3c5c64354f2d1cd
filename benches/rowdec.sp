rom_rowdec: every row once, far-end wordline edges
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../sp/rom_rowdec.sp
.include ../sp/rom_cell0.sp
.param vdd=1.2
.options method=gear reltol=1e-4

vsup VDD 0 {vdd}

* row n is addressed in cycle n (2 ns each)
* the sources carry the complement, so RA comes out of a kit inverter
vs2 S2 0 PULSE({vdd} 0 2.2n 80p 80p 1.92n 4n)
vs3 S3 0 PULSE({vdd} 0 4.2n 80p 80p 3.92n 8n)
vs4 S4 0 PULSE({vdd} 0 8.2n 80p 80p 7.92n 16n)
vs5 S5 0 PULSE({vdd} 0 16.2n 80p 80p 15.92n 32n)
xa2 RA2 S2 VDD 0 sg13g2_inv_1
xa3 RA3 S3 VDD 0 sg13g2_inv_1
xa4 RA4 S4 VDD 0 sg13g2_inv_1
xa5 RA5 S5 VDD 0 sg13g2_inv_1

* WLEN high from 0.7 to 1.5 ns of every cycle
ven SEN 0 PULSE(0 {vdd} 0.7n 80p 80p 0.72n 2n)
xen WLEN SEN VDD 0 sg13g2_buf_4

xdut RA2 RA3 RA4 RA5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 rom_rowdec

* 16 data cells and the replica cell on every wordline, plus its wire
.subckt wlload WL VDD
x0 VDD WL 0 rom_cell0
x1 VDD WL 0 rom_cell0
x2 VDD WL 0 rom_cell0
x3 VDD WL 0 rom_cell0
x4 VDD WL 0 rom_cell0
x5 VDD WL 0 rom_cell0
x6 VDD WL 0 rom_cell0
x7 VDD WL 0 rom_cell0
x8 VDD WL 0 rom_cell0
x9 VDD WL 0 rom_cell0
x10 VDD WL 0 rom_cell0
x11 VDD WL 0 rom_cell0
x12 VDD WL 0 rom_cell0
x13 VDD WL 0 rom_cell0
x14 VDD WL 0 rom_cell0
x15 VDD WL 0 rom_cell0
x16 VDD WL 0 rom_cell0
XCw WL 0 cparasitic c=4f
.ends wlload
xl0 WL0 VDD wlload
xl1 WL1 VDD wlload
xl2 WL2 VDD wlload
xl3 WL3 VDD wlload
xl4 WL4 VDD wlload
xl5 WL5 VDD wlload
xl6 WL6 VDD wlload
xl7 WL7 VDD wlload
xl8 WL8 VDD wlload
xl9 WL9 VDD wlload
xl10 WL10 VDD wlload
xl11 WL11 VDD wlload
xl12 WL12 VDD wlload
xl13 WL13 VDD wlload
xl14 WL14 VDD wlload
xl15 WL15 VDD wlload

.control
set num_threads=1
save VDD WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
tran 5p 32n 0 20p

let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
let wrong = 0
let bad = 0
let rise_max = 0
let fall_max = 0

* each cycle: only WL n may pass VDD/2, and it must
let n = 0
while n < 16
  let t1 = n*2e-9
  let t2 = t1 + 2e-9
  let ok = 1
  let j = 0
  while j < 16
    let peak = -1
    meas tran peak max v(wl$&j) from=$&t1 to=$&t2
    if peak < -0.5
      let bad = bad + 1
    end
    if j = n
      if peak < vh
        let ok = 0
      end
    else
      if peak > vh
        let ok = 0
      end
    end
    let j = j + 1
  end
  if ok = 0
    let wrong = wrong + 1
  end

  * far-end 10-90 edges of the addressed row
  let tr = -1
  let tf = -1
  meas tran tr trig v(wl$&n) val=$&v10 rise=1 targ v(wl$&n) val=$&v90 rise=1 from=$&t1 to=$&t2
  meas tran tf trig v(wl$&n) val=$&v90 fall=1 targ v(wl$&n) val=$&v10 fall=1 from=$&t1 to=$&t2
  if tr < 0
    let bad = bad + 1
  else
    if tr > rise_max
      let rise_max = tr
    end
  end
  if tf < 0
    let bad = bad + 1
  else
    if tf > fall_max
      let fall_max = tf
    end
  end
  let n = n + 1
end

if bad > 0
  echo "rowdec: $&bad measures failed, no figures"
  quit 1
end
let wl_rise_ps = rise_max*1e12
let wl_fall_ps = fall_max*1e12
echo "wrong_rows = $&wrong"
echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_fall_ps = $&wl_fall_ps"
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
