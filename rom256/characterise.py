"""Block simulations that give the read model its parameters at one corner, each in a run folder of its own."""

import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .generate import array_netlist
from .schedule import CALIBRATION_DROP, REFERENCE_DROP
from . import shared
from .simulate import ROOT, SimulationError

MINUTES = 60
SENSE_COPIES = 10
LOAD_PROBE_MV = 150
CODES = 32
REPLICA = 16             # the replica line's index among the bitlines
ZEROS_PER_ROW = 8        # one drain in the array and seven in rom_blload for each 0-cell of a column
REPLICA_OFF_CELLS = ZEROS_PER_ROW * 16 - 1
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I | re.M)


class CharacterisationError(RuntimeError):
    pass


# decks

CELL = """\
* cell on current at the top and bottom of the read swing, and off leakage
vd bl 0 {vdd}
vdl bll 0 {vdd-0.3}
vw wl 0 {vdd}
vo blo 0 {vdd}
x0 bl wl 0 rom_cell0
x1 bll wl 0 rom_cell0
xoff blo 0 0 rom_cell0
.control
op
let i_on_a = -i(vd)
let i_on_low_a = -i(vdl)
let i_off_a = -i(vo)
echo "i_on_a = $&i_on_a"
echo "i_on_low_a = $&i_on_low_a"
echo "i_off_a = $&i_off_a"
.endc
"""

CLAMP = """\
* a clamped line whose own cell conducts, with the heaviest 128-row load
vp pre_n 0 0
vpd pre 0 {vdd}
vw wl 0 {vdd}
xpre bl pre_n pre vdd rom_prechg
vsense bl blc 0
xcell blc wl 0 rom_cell0
xload bl 0 rom_blload zeros=16
vdd vdd 0 {vdd}
.control
op
let clamp_drop_v = v(vdd) - v(bl)
let clamp_current_a = i(vsense)
echo "clamp_drop_v = $&clamp_drop_v"
echo "clamp_current_a = $&clamp_current_a"
.endc
"""

PRIMED_READ_NS = 10     # the second read of the release run starts one clock period after the first


def probed_array(words, source, row):
    """The array netlist with the replica cell of one row behind a current probe, vprobe."""
    text = array_netlist(words, source)
    cell = f"XR{row}CR BLR WL{row} VSS rom_cell0"
    if text.count(cell) != 1:
        raise CharacterisationError(f"the array netlist holds no single replica cell of row {row}")
    return text.replace(cell, f"XR{row}CR BLRP WL{row} VSS rom_cell0\nvprobe BLR BLRP 0")


REPLICA_MEASURES = """\
meas tran replica_level find v(blr) at=$&rise
meas tran replica_data find v(dlr) at=$&rise
meas tran replica_closed find v(blr) at=$&closing
meas tran replica_data_closed find v(dlr) at=$&closing
meas tran replica_current integ i(v.xarray.vprobe) from=$&rise to=$&closing
meas tran replica_data_sense find v(dlr) at=$&replica_sense
let replica_step = replica_level - v(vdd)[0]
let replica_charge = replica_current
let replica_fall = replica_level - replica_closed
let replica_data_fall = replica_data - replica_data_closed
let replica_window = closing - rise
let replica_data_offset = replica_data - replica_level
let replica_data_shift = replica_data_sense - replica_data_closed
echo "replica step_v $&replica_step"
echo "replica window_s $&replica_window"
echo "replica charge_c $&replica_charge"
echo "replica bitline_fall_v $&replica_fall"
echo "replica data_fall_v $&replica_data_fall"
echo "replica data_offset_v $&replica_data_offset"
echo "replica data_shift_v $&replica_data_shift"
"""


def release_deck(folder, scheme="dvg2", part="data"):
    """Two reads of row 15, select 0, with the load image: the control, decoder and pulse generator
    drive the drawn core, and the trim is tied at code 16. Only the second read is measured, because
    the first starts from the operating point, where the sense amplifiers have never fired. After a
    decision the amplifier's tail sits near 0.85 V rather than 1.1 V at tt, so its input pair loads
    the data line more, and every read of the macro follows a decision.

    The second read gives the step of every even line when the wordline rises (no cell of row 15
    conducts, so each line holds its step), the replica line's own step, the charge its cell draws
    up to the select's closing with the falls of BLR and DLR over the same time, and DLR's change
    from there to the replica's sense enable. The quiet data and
    reference lines are read at the data amplifiers' sense enable and the VCAL line at the replica's.
    A conventional ROM releases both parities on every read, so its run adds a second rom_ctrl with
    A0 high whose odd clamp drivers take the odd lines, each driver with its own load as in DVG2.

    The data amplifiers fire only once READY is out and the replica only before, and from the second
    read after READY the replica clamp is held. So part "data" runs normal reads (READY high) for the
    steps and the data and reference lines, and part "replica" runs calibration reads (READY low) for
    the replica and the VCAL line."""
    if part not in ("data", "replica"):
        raise CharacterisationError(f"no release run part {part}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "rom_array.sp").write_text(probed_array(load_image(), "the load image of rom256.characterise", 15))
    bitlines = " ".join([f"BL{n}" for n in range(16)] + ["BLR"])
    wordlines = " ".join(f"WL{n}" for n in range(16))
    controls = "PRE_E_N PRE_E PRE_O_N PRE_O PRE_R_N PRE_R Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 YS YSB PCD_N"
    ties = "\n".join(f"xtie{bit} TRIM{bit} vdd 0 {'sg13g2_tiehi' if bit == 4 else 'sg13g2_tielo'}" for bit in range(5))
    outputs = "WLEN SAEP READY SAE READ_EN CLKI RA2 RA3 RA4 RA5 " + controls
    if scheme == "dvg2":
        control = f"xctrl CLK 0 0 AH AH AH AH {outputs} vdd 0 rom_ctrl"
    elif scheme == "conventional":
        kept = {"WLEN", "SAEP", "READY", "PRE_O_N", "PRE_O"}
        odd = " ".join(name if name in kept else f"odd_{name}" for name in outputs.split())
        even = outputs.replace("PRE_O_N PRE_O", "even_PRE_O_N even_PRE_O")
        control = (f"xctrl CLK 0 0 AH AH AH AH {even} vdd 0 rom_ctrl\n"
                   f"xctrl_odd CLK AH 0 AH AH AH AH {odd} vdd 0 rom_ctrl")
    else:
        raise CharacterisationError(f"no scheme {scheme}")
    steps = "\n".join(f'meas tran level{n} find v(bl{n}) at=$&rise\nlet step{n} = level{n} - v(vdd)[0]\necho "line {n} step_v $&step{n}"'
                       for n in range(0, 16, 2))
    shifts = "\n".join(
        [f'meas tran dl{k} find v(dl{k}) at=$&sense\nlet shift{k} = dl{k} - level{4 * k}\necho "data {k} shift_v $&shift{k}"'
         for k in range(4)]
        + [f'meas tran ref{k} find v(ref{k}) at=$&sense\nlet rshift{k} = ref{k} - v(vref_source)[0]\necho "reference {k} shift_v $&rshift{k}"'
           for k in range(4)])
    if part == "data":
        measures = f"""meas tran sense when v(xcore.saed)=$&half rise=1 from=$&start
{steps}
{shifts}"""
    else:
        measures = f"""meas tran replica_sense when v(xcore.saer)=$&half rise=1 from=$&start
meas tran closing when v(ys)=$&half fall=1 from=$&rise
meas tran refc find v(refc) at=$&replica_sense
let cshift = refc - v(vcal_source)[0]
echo "calibration_shift_v = $&cshift"
{REPLICA_MEASURES}"""
    return f"""\
* two reads at code 16, the second measured: clamp release steps ahead of the wordline, the replica
* line's charge balance up to the select's closing, and the quiet data and reference lines at sense
.include rom_array.sp
vdd vdd 0 {{vdd}}
vrefs vref_source 0 {{vdd-{REFERENCE_DROP:g}}}
rref vref_source VREF 1k
vcals vcal_source 0 {{vdd-{CALIBRATION_DROP:g}}}
rcal vcal_source VCAL 1k
vclk clks 0 pwl(0 0 1n 0 1.1n {{vdd}} 6n {{vdd}} 6.1n 0 11n 0 11.1n {{vdd}} 16n {{vdd}} 16.1n 0)
xclk CLK clks vdd 0 sg13g2_buf_4
vhigh AH 0 {{vdd}}
{ties}
xready READY vdd 0 {'sg13g2_tiehi' if part == 'data' else 'sg13g2_tielo'}
{control}
xdec RA2 RA3 RA4 RA5 WLEN {wordlines} vdd 0 rom_rowdec
xpulse CLKI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 WLEN SAEP vdd 0 rom_pulsegen
xarray {bitlines} {wordlines} 0 rom_array
xwires {bitlines} {wordlines} vdd 0 rom_wires
xcore {bitlines} {controls} SAE READ_EN VREF VCAL DOUT0 DOUT1 DOUT2 DOUT3 CAL_CMP DL0 DL1 DL2 DL3 DLR REF0 REF1 REF2 REF3 REFC vdd 0 rom_core
.control
set num_threads=1
* Largest step 20 ps: at tt the figures of the second read came out within 1 mV and 0.1 fC of
* those with 5 ps steps.
tran 5p 15.9n 0 20p
let start = {PRIMED_READ_NS}e-9
let tenth = 0.1*v(vdd)[0]
meas tran rise when v(wl15)=$&tenth rise=1 from=$&start
let half = 0.5*v(vdd)[0]
{measures}
.endc
"""


SWITCH = """\
* on resistance of a column-mux path and of the replica pass gate, 10 mV across each, 0.25 V below VDD
vdd vdd 0 {vdd}
vy y 0 {vdd}
vyb yb 0 0
vpcd pcd_n 0 {vdd}
vbl bl0 0 {vdd-0.25}
vdl dl 0 {vdd-0.24}
xmux bl0 vdd vdd vdd y 0 0 0 yb vdd vdd vdd dl pcd_n vdd 0 rom_colmux
vblr blr 0 {vdd-0.25}
vdlr dlr 0 {vdd-0.24}
xpass blr y yb pcd_n dlr vdd 0 rom_refline
.control
op
let mux_ohm = 0.01/(-i(vdl))
let pass_ohm = 0.01/(-i(vdlr))
echo "mux_ohm = $&mux_ohm"
echo "pass_ohm = $&pass_ohm"
.endc
"""


def pulse_deck():
    """Wordline pulse and sense enable against every trim code, row 15 addressed with its 17 cells. The
    last cell's drain is held 0.15 V below VDD, the middle of a read swing, and the charge it draws in
    each pulse is what the model divides by a line's capacitance."""
    sources = []
    for bit in range(5):
        start = 6 + 10 * (2 ** bit - 1)
        sources.append(f"vt{bit} s{bit} 0 pulse({{vdd}} 0 {start}n 80p 80p {10 * 2 ** bit - 0.08:g}n {20 * 2 ** bit}n)")
        sources.append(f"xt{bit} t{bit} s{bit} vdd 0 sg13g2_inv_1")
    cells = "\n".join(f"x{column} vdd wl 0 rom_cell0" for column in range(16))
    return f"""\
* rom_pulsegen and rom_rowdec over all 32 trim codes, one read a code
vdd vdd 0 {{vdd}}
vck cks 0 pulse(0 {{vdd}} 1n 80p 80p 4.92n 10n)
xck clki cks vdd 0 sg13g2_buf_4
{chr(10).join(sources)}
xdut clki t0 t1 t2 t3 t4 wlen sae vdd 0 rom_pulsegen
xcsae sae 0 cparasitic c=50f
xrd vdd vdd vdd vdd wlen w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 wl vdd 0 rom_rowdec
{cells}
vprobe probe 0 {{vdd-0.15}}
xprobe probe wl 0 rom_cell0
xcw wl 0 cparasitic c=4f
.control
set num_threads=1
tran 10p 321n 0 20p
let half = v(vdd)[0]/2
let k = 0
while k < 32
  let t1 = k*10e-9 + 0.5e-9
  let t2 = t1 + 9e-9
  let twr = -1
  let twf = -1
  let tsr = -1
  meas tran twr when v(wl)=$&half rise=1 from=$&t1 to=$&t2
  meas tran twf when v(wl)=$&half fall=1 from=$&t1 to=$&t2
  meas tran tsr when v(sae)=$&half rise=1 from=$&t1 to=$&t2
  meas tran charge integ i(vprobe) from=$&t1 to=$&t2
  let width = twf - twr
  let after = tsr - twf
  let drawn = -charge
  echo "code $&k wordline_s $&width sense_after_s $&after rise_s $&twr charge_c $&drawn"
  let k = k + 1
end
.endc
"""


def sense_deck(copies):
    """rom_sa's trip point with its data line and reference line, one copy for each mismatch sample. The
    deltas are read once upwards from a read of 0 and once downwards from a read of 1, so every read up
    to the first 1 follows a 0, and every read down to the first 0 follows a 1."""
    # 3 mV steps where a working amplifier trips, and a few wide ones that still bound a broken one
    deltas = [-300, -200, -150, -100, -75, -50, -36] + [-24 + 3 * k for k in range(17)] + [36, 50, 75, 100, 150, 200, 300]
    steps = ["0n -60m", f"7n -60m"]
    for k, delta in enumerate(deltas + deltas[::-1], 1):
        steps.append(f"{10 * k - 2.95:g}n {delta:g}m")
        steps.append(f"{10 * k + 7:g}n {delta:g}m")
    body = "\n".join(f"+ {step}" for step in steps)
    instances = "\n".join(f"xc{n} clk_src yen_src sae_src bl_src vref vdd out{n} sense_copy" for n in range(copies))
    saved = " ".join(f"v(out{n})" for n in range(copies))
    levels = "\n".join(f'  meas tran level find v(out{n}) at=$&t\n  echo "copy {n} read $&k level $&level"' for n in range(copies))
    return f"""\
* rom_sa trip point, data line on INP and its reference line on INN, {copies} copies
.subckt sense_copy clk_src yen_src sae_src bl_src vref vdd out
xclk1 clk_n clk_src vdd 0 sg13g2_inv_1
xclk2 pcd_n clk_n vdd 0 sg13g2_inv_1
xyen yen_n yen_src vdd 0 sg13g2_inv_1
xsae1 sae_n sae_src vdd 0 sg13g2_inv_1
xsae2 sae sae_n vdd 0 sg13g2_inv_4
xcsae sae 0 cparasitic c=40f
xysel y clk_n yen_n vdd 0 sg13g2_nor2_1
xyb yb y vdd 0 sg13g2_inv_1
xyssel ys clk_n yen_n vdd 0 sg13g2_nor2_1
xysb ysb ys vdd 0 sg13g2_inv_1
xcy y 0 cparasitic c=6f
xcyb yb 0 cparasitic c=6f
xcys ys 0 cparasitic c=10f
xcysb ysb 0 cparasitic c=10f
rbl bl_src bl0 5k
xcbl0 bl0 0 cparasitic c=50f
rbl1 vdd bl1 250
rbl2 vdd bl2 250
rbl3 vdd bl3 250
xcbl1 bl1 0 cparasitic c=50f
xcbl2 bl2 0 cparasitic c=50f
xcbl3 bl3 0 cparasitic c=50f
xmux bl0 bl1 bl2 bl3 y 0 0 0 yb vdd vdd vdd dl pcd_n vdd 0 rom_colmux
xrefline vref ys ysb pcd_n ref vdd 0 rom_refline
xcdl dl 0 cparasitic c=10f
xcrl ref 0 cparasitic c=10f
xsa dl ref sae q qb vdd 0 rom_sa
xbout out q vdd 0 sg13g2_buf_2
xboutb outb qb vdd 0 sg13g2_buf_2
xcout out 0 cparasitic c=20f
xcoutb outb 0 cparasitic c=20f
.ends sense_copy

vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 1n 80p 80p 4.92n 10n)
vyen yen_src 0 pulse(0 {{vdd}} 1n 80p 80p 2.52n 10n)
vsae sae_src 0 pulse(0 {{vdd}} 3.9n 80p 80p 2.02n 10n)
vrefs vref_src 0 {{vdd-{REFERENCE_DROP:g}}}
rref vref_src vref 1k
xcref vref 0 cap_cmim w=25.8u l=25.8u
vbase bl_base 0 {{vdd-{REFERENCE_DROP:g}}}
vdelta bl_src bl_base pwl(
{body}
+ )
{instances}
* Largest step 0.1 ns: each level is held 7 ns and the latch's edges set their own steps. At tt the
* ten trip points came out the same as with 20 ps steps, in about half the CPU.
.control
set num_threads=1
save {saved} v(vdd)
tran 5p {10 * (2 * len(deltas) + 1):g}n 0 100p
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
let k = 1
while k < {2 * len(deltas) + 1}
  let t = k*10e-9 + 5.5e-9
{levels}
  let k = k + 1
end
.endc
""", deltas


def load_deck(folder, vdd):
    """Small-signal capacitance of every bitline as the cell sees it in a read of select 0: column c
    holds c 0-cells, even lines float, odd lines are clamped, line 0, 4, 8 and 12 reach their data
    lines and the replica reaches its own."""
    words = load_image()
    (folder / "rom_array.sp").write_text(array_netlist(words, "the load image of rom256.characterise"))
    probe = LOAD_PROBE_MV / 1000
    sources = [f"vbl{n} BL{n} 0 dc {{vdd-{probe:g}}} ac 1" for n in range(16)] + [f"vblr BLR 0 dc {{vdd-{probe:g}}} ac 1"]
    controls = {"PRE_E_N": "{vdd}", "PRE_E": "0", "PRE_O_N": "0", "PRE_O": "{vdd}", "PRE_R_N": "{vdd}", "PRE_R": "0",
                "Y0": "{vdd}", "Y1": "0", "Y2": "0", "Y3": "0", "YB0": "0", "YB1": "{vdd}", "YB2": "{vdd}", "YB3": "{vdd}",
                "YS": "{vdd}", "YSB": "0", "PCD_N": "{vdd}", "SAE": "0", "READ_EN": "{vdd}", "WL": "0"}
    drive = [f"vc{name.lower()} {name} 0 {value}" for name, value in controls.items()]
    bitlines = " ".join([f"BL{n}" for n in range(16)] + ["BLR"])
    wordlines = " ".join(["WL"] * 16)
    core = ("xcore " + bitlines + " PRE_E_N PRE_E PRE_O_N PRE_O PRE_R_N PRE_R Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 YS YSB PCD_N"
            " SAE READ_EN VREF VCAL DOUT0 DOUT1 DOUT2 DOUT3 CAL_CMP DL0 DL1 DL2 DL3 DLR REF0 REF1 REF2 REF3 REFC vdd 0 rom_core")
    prints = "\n".join(f'let c{n} = -imag(i(vbl{n}))/(2*pi*1e6)\necho "line {n} c_f $&c{n}"' for n in range(16))
    return f"""\
* bitline capacitance in a read, small signal at {LOAD_PROBE_MV} mV below VDD
.include rom_array.sp
vdd vdd 0 {{vdd}}
vref VREF 0 {{vdd-{REFERENCE_DROP:g}}}
vcal VCAL 0 {{vdd-{CALIBRATION_DROP:g}}}
{chr(10).join(sources)}
{chr(10).join(drive)}
xarray {bitlines} {wordlines} 0 rom_array
xwires {bitlines} {wordlines} vdd 0 rom_wires
{core}
.control
set num_threads=1
ac lin 1 1meg 1meg
{prints}
let cr = -imag(i(vblr))/(2*pi*1e6)
echo "line replica c_f $&cr"
alter vcys dc=0
alter vcysb dc={vdd:g}
ac lin 1 1meg 1meg
let ca = -imag(i(vblr))/(2*pi*1e6)
echo "line replica_alone c_f $&ca"
.endc
"""


def load_image():
    """64 words in which column c holds c 0-cells, on rows 0 to c - 1."""
    words = []
    for row in range(16):
        for select in range(4):
            word = 0
            for bit in range(4):
                column = 4 * bit + select
                if row >= column:
                    word |= 1 << bit
            words.append(word)
    return words


# runs

def write_deck(folder, title, header, body):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, *header, body, ".end"]) + "\n")
    return deck


def run(folder, title, header, body):
    # The logic bench's tables repeat the model bench's block runs at each corner, so they are shared.
    return shared.run(write_deck(folder, title, header, body), MINUTES)


def figures(text, names, where):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise CharacterisationError(f"{where}: {name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"{where}: no {', '.join(missing)} in the log")
    return {name: found[name] for name in names}


def parse_pulse(text, where):
    rows = re.findall(r"^code (\d+) wordline_s (\S+) sense_after_s (\S+) rise_s (\S+) charge_c (\S+)$", text, re.M)
    if len(rows) != CODES:
        raise CharacterisationError(f"{where}: {len(rows)} trim codes in the log, {CODES} expected")
    wordline, sense, charge = [], [], []
    for code, (number, width, after, rise, drawn) in enumerate(rows):
        values = [float(width), float(after), float(rise)]
        if int(number) != code or values[2] < 0 or min(values[:2]) <= 0:
            raise CharacterisationError(f"{where}: code {number} lost an edge (width {width}, sense {after})")
        wordline.append(values[0])
        sense.append(values[1])
        charge.append(float(drawn))
    return wordline, sense, charge


def sweep_trip(deltas, states):
    """Midway between the highest delta read as 0 and the lowest read as 1."""
    low = max(delta for delta, state in zip(deltas, states) if not state)
    high = min(delta for delta, state in zip(deltas, states) if state)
    return (low + high) / 2


def parse_sense(text, deltas, copies, where):
    """Trip points after a 0 and after a 1 of every copy, as (after_0, after_1) pairs in mV."""
    levels = {}
    for copy, read, level in re.findall(r"^copy (\d+) read (\d+) level (\S+)$", text, re.M):
        levels[int(copy), int(read)] = float(level)
    supply = figures(text, ["vdd_v"], where)["vdd_v"]
    trips = []
    for copy in range(copies):
        states = []
        for read in range(1, 2 * len(deltas) + 1):
            if (copy, read) not in levels:
                raise CharacterisationError(f"{where}: no level for copy {copy}, read {read}")
            states.append(levels[copy, read] > supply / 2)
        up, down = states[:len(deltas)], states[len(deltas):][::-1]
        for sweep in (up, down):
            if sweep[0] or not sweep[-1]:
                raise CharacterisationError(f"{where}: copy {copy} does not go from 0 to 1 inside "
                                            f"{deltas[0]:g} to {deltas[-1]:g} mV")
        trips.append((sweep_trip(deltas, up), sweep_trip(deltas, down)))
    return trips


def worse_trip(pair):
    """The trip point of a pair farther from zero, as sa_trip's trip_mv."""
    return max(pair, key=abs)


def parse_release(text, where):
    steps = dict(re.findall(r"^line (\d+) step_v (\S+)$", text, re.M))
    missing = [str(n) for n in range(0, 16, 2) if str(n) not in steps]
    if missing:
        raise CharacterisationError(f"{where}: no release step for line {', '.join(missing)}")
    return {int(n): float(value) for n, value in steps.items()}


def parse_replica(text, where):
    """The replica line in the measured read: its own step, the charge its cell drew from the
    wordline's rise to the select's closing, that time, the falls of BLR and DLR over it, DLR less
    BLR at the wordline's rise, and DLR's change from the closing to the replica's sense enable."""
    found = dict(re.findall(r"^replica (\w+) (\S+)$", text, re.M))
    names = ["step_v", "charge_c", "window_s", "bitline_fall_v", "data_fall_v", "data_offset_v", "data_shift_v"]
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"{where}: no replica {', '.join(missing)}")
    try:
        values = {name: float(found[name]) for name in names}
    except ValueError:
        raise CharacterisationError(f"{where}: a replica figure is not a number") from None
    if min(values["charge_c"], values["window_s"], values["data_fall_v"], values["bitline_fall_v"]) <= 0:
        raise CharacterisationError(f"{where}: the replica cell did not discharge its line ({values})")
    return values


def read_load(replica, replica_f, replica_alone_f, leakage_a):
    """The data line's load in a read beyond the load run's small-signal value, from the replica's
    charge balance: the charge its cell drew, and its off cells' leakage (leakage_a) over the same
    time, is C_BL times the fall of BLR plus C_DL times the fall of DLR, with C_BL the line alone
    from the load run. At ff_hot the leakage is about 1 fC of the 33 fC."""
    charge = replica["charge_c"] + leakage_a * replica["window_s"]
    return (charge - replica_alone_f * replica["bitline_fall_v"]) / replica["data_fall_v"] - (replica_f - replica_alone_f)


def falling_shift(replica):
    """DLR at the replica's sense enable less its own fall and its bitline's level at the wordline's
    rise: the shift of a data line that fell with its cell, as data_shift_v is a quiet line's."""
    return replica["data_offset_v"] + replica["data_shift_v"]


def parse_shifts(text, replica_text, where):
    """Data line at sense enable less its bitline at the wordline's rise, and reference line at sense
    enable less its source, for the quiet lines of the release run's normal read, and the VCAL line at
    the replica's sense enable less its source, from its calibration read."""
    found = {}
    for kind in ("data", "reference"):
        values = dict(re.findall(rf"^{kind} (\d) shift_v (\S+)$", text, re.M))
        if sorted(values) != ["0", "1", "2", "3"]:
            raise CharacterisationError(f"{where}: no {kind} line shift for every bit")
        found[kind] = sum(float(value) for value in values.values()) / 4
    found["calibration"] = figures(replica_text, ["calibration_shift_v"], where)["calibration_shift_v"]
    return found


def parse_load(text, where):
    lines = dict(re.findall(r"^line (\w+) c_f (\S+)$", text, re.M))
    names = [str(n) for n in range(16)] + ["replica", "replica_alone"]
    missing = [name for name in names if name not in lines]
    if missing:
        raise CharacterisationError(f"{where}: no capacitance for line {', '.join(missing)}")
    return {name: float(lines[name]) for name in names}


def line_index(name):
    return REPLICA if name.upper() == "R" else int(name)


def wire_couplings(netlist):
    """Bitline-to-bitline capacitors of rom_wires and of the extracted rom_core, read from the
    netlist: {(a, b): farad} with a < b, the replica line as index REPLICA."""
    text = Path(netlist).read_text()
    pairs = {}
    sources = {"rom_wires": r"^x\S+\s+BL(\d+|R)\s+BL(\d+|R)\s+cparasitic\s+c=(\S+)",
               "rom_core": r"^c\S*\s+BL(\d+|R)\s+BL(\d+|R)\s+(\S+)\s*$"}
    for cell, pattern in sources.items():
        block = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.M | re.S | re.I)
        if not block:
            raise CharacterisationError(f"{netlist}: no {cell} subcircuit")
        for a, b, value in re.findall(pattern, block.group(0), re.M | re.I):
            a, b = sorted((line_index(a), line_index(b)))
            pairs[a, b] = pairs.get((a, b), 0.0) + spice_number(value)
    if not pairs:
        raise CharacterisationError(f"{netlist}: no bitline coupling in rom_wires or rom_core")
    return pairs


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise CharacterisationError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def mismatch_header(header_file):
    """The corner's header with the MOS models' mismatch sections, so every device instance draws its own."""
    text = Path(header_file).read_text()
    changed = re.sub(r"^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w+?)(?:_mismatch)?\s*$", r"\1_mismatch", text, flags=re.M)
    if changed.count("_mismatch") < 2:
        raise CharacterisationError(f"{header_file}: no MOS model sections to switch to mismatch")
    return changed


def characterise(folder, header_file, netlist, vdd, copies=SENSE_COPIES, jobs=3, conventional=True):
    """Every block parameter of the read model at the corner of header_file, as a dict for
    rom256.model.Parameters. Without the conventional run, its terms are None."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = [f".include {header_file}", f".include {netlist}"]
    (folder / "mismatch.spice").write_text(mismatch_header(header_file))
    nominal_body, deltas = sense_deck(1)
    mismatch_body, _ = sense_deck(copies)
    (folder / "load").mkdir(parents=True, exist_ok=True)
    runs = {
        "cell": ("ROM256 model: cell current", CELL, header),
        "clamp": ("ROM256 model: clamp resistance", CLAMP, header),
        "release": ("ROM256 model: clamp release step", release_deck(folder / "release"), header),
        "release_replica": ("ROM256 model: replica line in a calibration read",
                            release_deck(folder / "release_replica", part="replica"), header),
        "load": ("ROM256 model: bitline capacitance", load_deck(folder / "load", vdd), header),
        "pulse": ("ROM256 model: wordline pulse per trim code", pulse_deck(), header),
        "switch": ("ROM256 model: select switch resistance", SWITCH, header),
        "sense": ("ROM256 model: sense amplifier trip point", nominal_body, header),
    }
    if conventional:
        runs["release_conventional"] = ("ROM256 model: clamp release step, both parities released",
                                        release_deck(folder / "release_conventional", "conventional"), header)
        runs["release_conventional_replica"] = ("ROM256 model: replica line in a calibration read, both parities released",
                                                release_deck(folder / "release_conventional_replica", "conventional", "replica"), header)
    if copies > 1:
        runs["sense_mismatch"] = ("ROM256 model: sense amplifier trip point, mismatch copies", mismatch_body,
                                  [".include ../mismatch.spice", f".include {netlist}"])
    # The two longest runs start first, so that the others fill the remaining workers around them.
    longest = [name for name in ("sense_mismatch", "pulse") if name in runs]
    order = longest + [name for name in runs if name not in longest]
    with ThreadPoolExecutor(jobs) as pool:
        logs = {}
        for name in order:
            title, body, lines = runs[name]
            logs[name] = pool.submit(run, folder / name, title, lines, body)
        logs = {name: future.result() for name, future in logs.items()}

    cell = figures(logs["cell"], ["i_on_a", "i_on_low_a", "i_off_a"], folder / "cell")
    clamp = figures(logs["clamp"], ["clamp_drop_v", "clamp_current_a"], folder / "clamp")
    release = parse_release(logs["release"], folder / "release")
    lines = parse_load(logs["load"], folder / "load")
    wordline, sense_after, charge = parse_pulse(logs["pulse"], folder / "pulse")
    sides = parse_sense(logs["sense"], deltas, 1, folder / "sense")[0]
    mean = worse_trip(sides)
    trips = [worse_trip(pair) for pair in parse_sense(logs["sense_mismatch"], deltas, copies, folder / "sense_mismatch")] if copies > 1 else []
    shifts = parse_shifts(logs["release"], logs["release_replica"], folder / "release")
    replica = parse_replica(logs["release_replica"], folder / "release_replica")
    other = None
    if conventional:
        where = folder / "release_conventional"
        other_shifts = parse_shifts(logs["release_conventional"], logs["release_conventional_replica"], where)
        other_replica = parse_replica(logs["release_conventional_replica"], folder / "release_conventional_replica")
        other = {"release_step_v": parse_release(logs["release_conventional"], where),
                 "replica_step_v": other_replica["step_v"], "falling_shift_v": falling_shift(other_replica),
                 "data_shift_v": other_shifts["data"], "reference_shift_v": other_shifts["reference"],
                 "calibration_shift_v": other_shifts["calibration"]}
    switch = figures(logs["switch"], ["mux_ohm", "pass_ohm"], folder / "switch")
    couplings = wire_couplings(netlist)
    if clamp["clamp_current_a"] <= 0:
        raise CharacterisationError(f"{folder / 'clamp'}: the clamped cell carries {clamp['clamp_current_a']:g} A")
    # The macro is compared with its nominal amplifier, so the mean is the nominal trip point and the
    # copies give only the spread about their own mean.
    middle = sum(trips) / len(trips) if trips else mean
    sigma = math.sqrt(sum((trip - middle) ** 2 for trip in trips) / (len(trips) - 1)) if len(trips) > 1 else 0.0
    return {"vdd": vdd, "cell_on_a": cell["i_on_a"], "cell_on_low_a": cell["i_on_low_a"], "cell_off_a": cell["i_off_a"],
            "clamp_ohm": clamp["clamp_drop_v"] / clamp["clamp_current_a"], "release_step_v": release, "data_shift_v": shifts["data"], "reference_shift_v": shifts["reference"],
            "calibration_shift_v": shifts["calibration"], "replica_step_v": replica["step_v"],
            "falling_shift_v": falling_shift(replica), "falling_data_v": replica["data_fall_v"],
            "read_load_f": read_load(replica, lines["replica"], lines["replica_alone"], REPLICA_OFF_CELLS * cell["i_off_a"]),
            "conventional": other,
            "line_f": [lines[str(n)] for n in range(16)], "replica_f": lines["replica"],
            "replica_alone_f": lines["replica_alone"], "mux_ohm": switch["mux_ohm"], "pass_ohm": switch["pass_ohm"],
            "coupling_f": {f"{a},{b}": value for (a, b), value in sorted(couplings.items())},
            "wordline_s": wordline, "sense_after_s": sense_after, "pulse_charge_c": charge,
            "trip_mean_v": mean / 1000, "trip_sigma_v": sigma / 1000, "trip_samples_mv": trips,
            "trip_after0_v": sides[0] / 1000, "trip_after1_v": sides[1] / 1000,
            "reference_v": REFERENCE_DROP, "calibration_v": CALIBRATION_DROP}


def spice_options(config=ROOT / "signoff" / "rom256.toml"):
    """The simulator options of the signoff configuration, its [vars] filled in."""
    with open(config, "rb") as stream:
        settings = tomllib.load(stream)
    options = settings["spice"]["options"]
    for name, value in settings.get("vars", {}).items():
        options = options.replace(f"${name}", str(value))
    return options


def corner_header(corner, kit=None):
    """Header lines for a corner of the limits file, for runs outside a signoff bench (the logic bench's
    tables). They are the lines signoff writes for a bench at that corner, so that the logic bench's
    block runs equal the model bench's and are shared (rom256.shared)."""
    kit = Path(kit or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = {"cornerMOSlv.lib": f"mos_{process}", "cornerMOShv.lib": f"mos_{process}",
                "cornerRES.lib": f"res_{corner.get('res', 'typ')}", "cornerCAP.lib": f"cap_{corner.get('cap', 'typ')}",
                "cornerHBT.lib": f"hbt_{corner.get('hbt', 'typ')}",
                "cornerDIO.lib": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f"* {corner['name']}"] + [f".lib {kit}/{name} {section}" for name, section in sections.items()]
    lines += [f".include {kit}/sg13g2_bondpad.lib", f".option seed=1 {spice_options()}",
              f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def corners(limits=ROOT / "signoff" / "rom256.limits.toml"):
    with open(limits, "rb") as stream:
        return tomllib.load(stream)["corner"]
