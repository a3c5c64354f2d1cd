cell current and leakage
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
vd bl 0 {vdd}
vw wl 0 {vdd}
vo blo 0 {vdd}
x0 bl wl 0 rom_cell0
xoff blo 0 0 rom_cell0
.control
op
let icell = -i(vd)*1e6
let ileak = -i(vo)*1e9
print icell ileak
* run statistics, and the CPU time that `make cpu` reads
rusage all
shell env PYTHONPATH=$ROOT python3 -m rom256.cpu stamp
.endc
.end
