rom_pulsegen: wordline pulse and replica swing over all 32 trim codes
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../sp/rom_pulsegen.sp
.include ../sp/rom_rowdec.sp
.include ../sp/rom_cell0.sp
.param vdd=1.2
.options method=gear reltol=1e-4

vsup VDD 0 {vdd}

* clock, 100 MHz, rising at 1 ns + 10 ns k
vck CKS 0 PULSE(0 {vdd} 1n 80p 80p 4.92n 10n)
xck CLKI CKS VDD 0 sg13g2_buf_4
xpc PREN CKS VDD 0 sg13g2_buf_4

* cycle k reads with TRIM = k; each bit changes on a CLK falling edge
* the sources carry the complement, the kit inverters turn it into TRIM
vt0 S0 0 PULSE({vdd} 0 6n 80p 80p 9.92n 20n)
vt1 S1 0 PULSE({vdd} 0 16n 80p 80p 19.92n 40n)
vt2 S2 0 PULSE({vdd} 0 36n 80p 80p 39.92n 80n)
vt3 S3 0 PULSE({vdd} 0 76n 80p 80p 79.92n 160n)
vt4 S4 0 PULSE({vdd} 0 156n 80p 80p 159.92n 320n)
xt0 T0 S0 VDD 0 sg13g2_inv_1
xt1 T1 S1 VDD 0 sg13g2_inv_1
xt2 T2 S2 VDD 0 sg13g2_inv_1
xt3 T3 S3 VDD 0 sg13g2_inv_1
xt4 T4 S4 VDD 0 sg13g2_inv_1

xdut CLKI T0 T1 T2 T3 T4 WLEN SAE VDD 0 rom_pulsegen
* five sense amplifiers and the gating in rom_ctrl
XCsae SAE 0 cparasitic c=50f

* row 15 is addressed throughout
xrd VDD VDD VDD VDD WLEN W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 WL VDD 0 rom_rowdec

* WL15: 16 data cells, wire, and the replica cell at the far end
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
XCw WL 0 cparasitic c=4f
xrep BL WL 0 rom_cell0

* replica-like bitline: 15 more cells on idle rows, wire and data line, a clamp like rom_prechg
xb1 BL 0 0 rom_cell0
xb2 BL 0 0 rom_cell0
xb3 BL 0 0 rom_cell0
xb4 BL 0 0 rom_cell0
xb5 BL 0 0 rom_cell0
xb6 BL 0 0 rom_cell0
xb7 BL 0 0 rom_cell0
xb8 BL 0 0 rom_cell0
xb9 BL 0 0 rom_cell0
xb10 BL 0 0 rom_cell0
xb11 BL 0 0 rom_cell0
xb12 BL 0 0 rom_cell0
xb13 BL 0 0 rom_cell0
xb14 BL 0 0 rom_cell0
xb15 BL 0 0 rom_cell0
XCbl BL 0 cparasitic c=40f
xpre BL PREN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4

.control
set num_threads=1
save VDD CLKI WLEN WL SAE BL
tran 5p 318n 0 25p

let vh = v(vdd)[0]/2
let bad = 0
let swing = vector(32)
let twl = vector(32)
let tsa = vector(32)
let tcf = vector(32)

* one read per code
let k = 0
while k < 32
  let t1 = k*10e-9 + 0.5e-9
  let t2 = t1 + 9e-9
  let ten = -1
  let twr = -1
  let twf = -1
  let tsr = -1
  let tsf = -1
  let tck = -1
  meas tran ten when v(wlen)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran twr when v(wl)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran twf when v(wl)=$&vh fall=1 from=$&t1 to=$&t2
  meas tran tsr when v(sae)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran tsf when v(sae)=$&vh fall=1 from=$&t1 to=$&t2
  meas tran tck when v(clki)=$&vh fall=1 from=$&t1 to=$&t2
  if ten < 0 | twr < 0 | twf < 0 | tsr < 0 | tsf < 0 | tck < 0
    echo "pulse_trim: code $&k lost an edge"
    let bad = bad + 1
  else
    * swing from the level after clamp release (WLEN rise) to SAE rise
    let v0 = -1
    let v1 = -1
    meas tran v0 find v(bl) at=$&ten
    meas tran v1 find v(bl) at=$&tsr
    if v0 < 0 | v1 < 0
      let bad = bad + 1
    end
    let swing[k] = (v0 - v1)*1e3
    let twl[k] = (twf - twr)*1e9
    let tsa[k] = (tsr - twf)*1e12
    let tcf[k] = (tsf - tck)*1e12
  end
  let k = k + 1
end

if bad > 0
  echo "pulse_trim: $&bad measures failed, no figures"
  quit 1
end

* steps, landing code
let step_max = -1e3
let step_min = 1e3
let land = -1
let k = 0
while k < 32
  if k > 0
    let d = swing[k] - swing[k-1]
    if d > step_max
      let step_max = d
    end
    if d < step_min
      let step_min = d
    end
  end
  if swing[k] < 350
    let land = k
  end
  let k = k + 1
end

let twl_ns_code0 = twl[0]
let twl_ns_code31 = twl[31]
let swing_mv_code0 = swing[0]
let swing_mv_code31 = swing[31]
let max_step_mv = step_max
let min_step_mv = step_min
let land_code = land
echo "twl_ns_code0 = $&twl_ns_code0"
echo "twl_ns_code31 = $&twl_ns_code31"
echo "swing_mv_code0 = $&swing_mv_code0"
echo "swing_mv_code31 = $&swing_mv_code31"
echo "max_step_mv = $&max_step_mv"
echo "min_step_mv = $&min_step_mv"
echo "land_code = $&land_code"
* land_code = -1 says that no code stays under 350 mV on this line, which is lighter than the
* macro's replica path; SAE is then timed at code 0.
let sae_code = land
if land < 0
  let sae_code = 0
end
let sae_after_wl_ps = tsa[sae_code]
let sae_fall_ps = vecmax(tcf)
let wlen_delay = -1
meas tran wlen_delay trig v(clki) val=$&vh rise=1 targ v(wlen) val=$&vh rise=1
let wlen_rise_ns = wlen_delay*1e9
echo "sae_after_wl_ps = $&sae_after_wl_ps"
echo "sae_fall_ps = $&sae_fall_ps"
echo "wlen_rise_ns = $&wlen_rise_ns"

* swing table for the log
let k = 0
while k < 32
  let sk = swing[k]
  echo "code $&k swing $&sk mV"
  let k = k + 1
end
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
