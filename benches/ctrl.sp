rom_ctrl clamp release, column select and sense-enable timing on rom_core
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../sp/rom_ctrl.sp
.include ../sp/rom_pulsegen.sp
.include ../sp/rom_rowdec.sp
.include ../sp/rom_wires.sp
.include ../sp/rom_cell0.sp
.include ../sp/rom_cell1.sp
.include ../sp/rom_blload.sp
.include ../build/function/rom_array.sp
.param vdd=1.2

vdd VDD 0 {vdd}

* Clock, wordline enable and sense enable
* WLEN rises 0.6 ns after CLK and falls 2.5 ns after it, and SAEP rises 0.3 ns after that and
* falls just after CLK falls, as rom_pulsegen drives them. In cycle 7 SAEP rises 0.3 ns before
* WLEN falls, so SAE must wait for the selects; in cycle 6 SAEP falls 0.2 ns before CLK, to check
* that no select comes back in the rest of the high phase.
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xclk CLK clk_src VDD 0 sg13g2_buf_4
vwlen wlen_src 0 pulse(0 {vdd} 2.6n 100p 100p 1.8n 10n)
xwlen WLEN wlen_src VDD 0 sg13g2_buf_4
vsaep saep_src 0 pwl(0 0
+ 4.8n 0 4.9n {vdd} 7.15n {vdd} 7.25n 0 14.8n 0 14.9n {vdd} 17.15n {vdd} 17.25n 0
+ 24.8n 0 24.9n {vdd} 27.15n {vdd} 27.25n 0 34.8n 0 34.9n {vdd} 37.15n {vdd} 37.25n 0
+ 44.8n 0 44.9n {vdd} 47.15n {vdd} 47.25n 0 54.8n 0 54.9n {vdd} 57.15n {vdd} 57.25n 0
+ 64.8n 0 64.9n {vdd} 66.75n {vdd} 66.85n 0 74.2n 0 74.3n {vdd} 77.15n {vdd} 77.25n 0)
xsaep SAEP saep_src VDD 0 sg13g2_buf_4

* Addresses
* The inverters invert, so each source holds the complement. The sequence is
* 0, 5, 42, 63, 51, 16, 14, 33, and each address changes 1 ns after its CLK
* rise, while the column latches are closed.
va0 a0_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 13n 0 13.1n {vdd} 23n {vdd} 23.1n 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0)
va1 a1_src 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 43n 0 43.1n {vdd} 53n {vdd} 53.1n 0 63n 0 63.1n {vdd})
va2 a2_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 13n 0 13.1n {vdd} 23n {vdd} 23.1n 0 33n 0 33.1n {vdd} 53n {vdd} 53.1n 0 63n 0 63.1n {vdd})
va3 a3_src 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 33n 0 33.1n {vdd} 53n {vdd} 53.1n 0 63n 0 63.1n {vdd})
va4 a4_src 0 pwl(0 {vdd} 23n {vdd} 23.1n 0 53n 0 53.1n {vdd})
va5 a5_src 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 43n 0 43.1n {vdd} 63n {vdd} 63.1n 0)
xa0 A0 a0_src VDD 0 sg13g2_inv_1
xa1 A1 a1_src VDD 0 sg13g2_inv_1
xa2 A2 a2_src VDD 0 sg13g2_inv_1
xa3 A3 a3_src VDD 0 sg13g2_inv_1
xa4 A4 a4_src VDD 0 sg13g2_inv_1
xa5 A5 a5_src VDD 0 sg13g2_inv_1

* READY rises on the fall that ends cycle 4 and READ_EN on the rise of cycle 5, so the replica
* clamp must still release in cycle 5 and hold in cycles 6 and 7.
vready ready_src 0 pwl(0 0 47n 0 47.1n {vdd})
xready READY ready_src VDD 0 sg13g2_buf_1

xdut CLK A0 A1 A2 A3 A4 A5 WLEN SAEP READY SAE READ_EN CLKI RA2 RA3 RA4 RA5 PRE_E_N PRE_E PRE_O_N PRE_O PRE_R_N PRE_R
+ Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 YS YSB PCD_N VDD 0 rom_ctrl

* Next stages
* rom_core itself, its bitlines held at VDD: the clamps, muxes, reference lines and the two
* sense-enable gates, with the wire of every control line as the configuration gives the core
* (extracted where it is drawn).
vvref VREF 0 {vdd-0.1}
vvcal VCAL 0 {vdd-0.25}
xcore VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_E_N PRE_E PRE_O_N PRE_O PRE_R_N PRE_R Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 YS YSB PCD_N SAE VDD VREF VCAL
+ DOUT0 DOUT1 DOUT2 DOUT3 CAL_CMP DL0 DL1 DL2 DL3 DLR REF0 REF1 REF2 REF3 REFC VDD 0 rom_core

* row address and clock, to the decoder and pulse generator
xwire_ra2 RA2 0 cparasitic c=5f
xwire_ra3 RA3 0 cparasitic c=5f
xwire_ra4 RA4 0 cparasitic c=5f
xwire_ra5 RA5 0 cparasitic c=5f
xwire_clki CLKI 0 cparasitic c=10f

* Wordline path
* The clamps are judged against the wordlines that this corner's own pulse generator and decoder
* raise from CLKI and the registered row, each loaded by its cells and wires. The trim is held at
* code 16, since it sets when the pulse ends and not when it starts. The bench's WLEN source
* still times the selects and SAE.
xpulse CLKI 0 0 0 0 VDD WLEN_ROW SAEP_ROW VDD 0 rom_pulsegen
xdec RA2 RA3 RA4 RA5 WLEN_ROW WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 rom_rowdec
xarray VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 0 rom_array
xwires VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 rom_wires

.options method=gear reltol=1e-4

.control
set num_threads=1
save CLK WLEN SAEP SAE VDD WL0 WL1 WL3 WL4 WL8 WL10 WL12 WL15 PRE_E_N PRE_E PRE_O_N PRE_O PRE_R_N PRE_R Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 YS YSB PCD_N RA2 RA3 RA4 RA5
* Largest step 50 ps: at tt it gave every edge time within 0.3 ps of a 20 ps step in 16% less CPU,
* and 100 ps saved nothing more, since reltol 1e-4 sets the step on the edges.
tran 10p 82n 0 50p

define larger(x, y) (x gt y)*x + (x le y)*y
define smaller(x, y) (x lt y)*x + (x ge y)*y
let supply = v(VDD)[0]
let mid = supply/2
let high = supply - 0.1
let low = 0.1
compose column values 0 1 2 3 3 0 2 1
compose row values 0 1 10 15 12 4 3 8
let release_margin = 1
let wordline_delay = 1
let dummy_margin = 1
let mux_to_clamp = 1
let y_after_wlen = 0
let off_to_sae = 1
let select_skew = 0

* Timing per cycle
let k = 0
while k lt 8
  let edge = k + 1
  meas tran t_clk when v(CLK)=$&mid rise=$&edge
  meas tran t_wlen when v(WLEN)=$&mid fall=$&edge
  meas tran t_sae when v(SAE)=$&mid rise=$&edge
  let col = column[k]
  let odd = col - 2*floor(col/2)
  if odd eq 1
    set parity = o
  else
    set parity = e
  end
  set sel = "$&col"

  let wordline = row[k]
  set wl = "$&wordline"
  meas tran t_wl when v(wl{$wl})=$&low rise=1 td=$&t_clk
  meas tran t_release when v(pre_{$parity}_n)=$&high rise=1 td=$&t_clk
  meas tran t_dummy when v(pre_{$parity})=$&low fall=1 td=$&t_clk
  let t_release_r = t_release
  if k lt 6
    meas tran t_release_r when v(PRE_R_N)=$&high rise=1 td=$&t_clk
  end
  let release_margin = smaller(release_margin, t_wl - larger(t_release, t_release_r))
  let dummy_margin = smaller(dummy_margin, t_wl - t_dummy)
  let wordline_delay = smaller(wordline_delay, t_wl - t_clk)

  meas tran t_y when v(y{$sel})=$&mid fall=1 td=$&t_wlen
  meas tran t_ys when v(YS)=$&mid fall=1 td=$&t_wlen
  let y_after_wlen = larger(y_after_wlen, larger(t_y, t_ys) - t_wlen)
  let select_skew = larger(select_skew, abs(t_y - t_ys))

  meas tran t_y_off when v(y{$sel})=$&low fall=1 td=$&t_wlen
  meas tran t_yb_off when v(yb{$sel})=$&high rise=1 td=$&t_wlen
  meas tran t_ys_off when v(YS)=$&low fall=1 td=$&t_wlen
  meas tran t_ysb_off when v(YSB)=$&high rise=1 td=$&t_wlen
  meas tran t_clamp when v(pre_{$parity}_n)=$&high fall=1 td=$&t_release
  let t_clamp_r = 1
  if k lt 6
    meas tran t_clamp_r when v(PRE_R_N)=$&high fall=1 td=$&t_release_r
  end
  let mux_off = larger(larger(t_y_off, t_yb_off), larger(t_ys_off, t_ysb_off))
  let mux_to_clamp = smaller(mux_to_clamp, smaller(t_clamp, t_clamp_r) - mux_off)
  let off_to_sae = smaller(off_to_sae, t_sae - mux_off)
  let k = k + 1
end

let release_margin_ns = release_margin*1e9
let dummy_margin_ns = dummy_margin*1e9
let mux_to_clamp_ns = mux_to_clamp*1e9
let y_after_wlen_ps = y_after_wlen*1e12
let off_to_sae_ps = off_to_sae*1e12
let select_skew_ps = select_skew*1e12
let wordline_delay_ns = wordline_delay*1e9
echo "release_margin_ns = $&release_margin_ns"
echo "dummy_margin_ns = $&dummy_margin_ns"
echo "mux_to_clamp_ns = $&mux_to_clamp_ns"
echo "y_after_wlen_ps = $&y_after_wlen_ps"
echo "off_to_sae_ps = $&off_to_sae_ps"
echo "select_skew_ps = $&select_skew_ps"
echo "wordline_delay_ns = $&wordline_delay_ns"

set supply_volts = "$&supply"

* Logic levels per cycle
* linearize puts the waveforms on a 10 ps grid in a new plot, so a level at
* time t is the sample at t/10p.
linearize v(Y0) v(Y1) v(Y2) v(Y3) v(YS) v(YB0) v(YB1) v(YB2) v(YB3) v(YSB) v(PRE_E_N) v(PRE_E) v(PRE_O_N) v(PRE_O) v(PRE_R_N) v(PRE_R) v(PCD_N) v(RA2) v(RA3) v(RA4) v(RA5) v(SAE)
let supply = $supply_volts
let mid = supply/2
compose column values 0 1 2 3 3 0 2 1
compose row values 0 1 10 15 12 4 3 8
let wrong = 0
let k = 0
while k lt 8
  let errors = 0
  let col = column[k]
  let odd = col - 2*floor(col/2)
  let ra = row[k]
  let t_rise = 2.05n + k*10n

* Selected, while WLEN is high
  let i = floor((t_rise + 1.5n)/10p)
  let y_index = (v(Y0)[i] gt mid) + 2*(v(Y1)[i] gt mid) + 4*(v(Y2)[i] gt mid) + 8*(v(Y3)[i] gt mid)
  let yb_index = (v(YB0)[i] lt mid) + 2*(v(YB1)[i] lt mid) + 4*(v(YB2)[i] lt mid) + 8*(v(YB3)[i] lt mid)
  let ra_read = (v(RA2)[i] gt mid) + 2*(v(RA3)[i] gt mid) + 4*(v(RA4)[i] gt mid) + 8*(v(RA5)[i] gt mid)
  let errors = errors + (y_index ne 2^col) + (yb_index ne 2^col) + (ra_read ne ra)
  let errors = errors + (v(YS)[i] lt mid) + (v(YSB)[i] gt mid) + (v(PCD_N)[i] lt mid)
  let errors = errors + ((v(PRE_O_N)[i] gt mid) ne odd) + ((v(PRE_E_N)[i] gt mid) eq odd)
  let errors = errors + ((v(PRE_O)[i] gt mid) eq odd) + ((v(PRE_E)[i] gt mid) ne odd)
  let errors = errors + ((v(PRE_R_N)[i] lt mid) + (v(PRE_R)[i] gt mid))*(k lt 6)

* Replica clamp held through the whole cycle once READY is latched
  let from = floor((t_rise - 1n)/10p)
  let to = floor((t_rise + 8.9n)/10p)
  let errors = errors + ((vecmax(v(PRE_R_N)[from,to]) gt mid) + (vecmin(v(PRE_R)[from,to]) lt mid))*(k ge 6)

* SAE still low just before WLEN falls, also in cycle 7 where SAEP is already high
  let i = floor((t_rise + 2.4n)/10p)
  let errors = errors + (v(SAE)[i] gt mid)

* Every select off from just after WLEN's fall to the next CLK rise
  let from = floor((t_rise + 3.2n)/10p)
  let to = floor((t_rise + 9.9n)/10p)
  let any_y = v(Y0)[from,to] + v(Y1)[from,to] + v(Y2)[from,to] + v(Y3)[from,to] + v(YS)[from,to]
  let any_yb = v(YB0)[from,to] + v(YB1)[from,to] + v(YB2)[from,to] + v(YB3)[from,to] + v(YSB)[from,to]
  let errors = errors + (vecmax(any_y) gt mid) + (vecmin(any_yb) lt 5*supply-mid)

* Clamps back and precharge on while CLK is low
  let i = floor((t_rise + 7n)/10p)
  let errors = errors + (v(PRE_E_N)[i] gt mid) + (v(PRE_O_N)[i] gt mid) + (v(PRE_R_N)[i] gt mid)
  let errors = errors + (v(PRE_E)[i] lt mid) + (v(PRE_O)[i] lt mid) + (v(PRE_R)[i] lt mid) + (v(PCD_N)[i] gt mid)
  let wrong = wrong + (errors gt 0)
  let k = k + 1
end
echo "wrong_selects = $&wrong"
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
