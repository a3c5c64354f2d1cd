* rom_sa: StrongARM sense amplifier with NAND output latch
.subckt rom_sa INP INN SAE OUT OUTB VDD VSS

* fire delay
* We fire the latch about 0.2 ns after SAE, once Y and YS have opened the mux and reference
* switches, because a tail kick into lines still tied to a 50 fF bitline and to VREF (1 pF) is not
* common-mode. The long NMOS slows only the firing edge, so reset on SAE fall stays quick.
XD1 fire_n SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XD2 fire_n SAE VSS VSS sg13_lv_nmos w=0.15u l=0.6u
XD3 fire fire_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XD4 fire fire_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair and tail
* L = 0.8 um for offset (3.2 um2 a device). The drains get no precharge of their own and reset
* through XM3 and XM4 to about VDD - Vt.
XM1 drainp INP tail VSS sg13_lv_nmos w=4u l=0.8u ng=2
XM2 drainn INN tail VSS sg13_lv_nmos w=4u l=0.8u ng=2
XM0 tail fire VSS VSS sg13_lv_nmos w=2u l=0.13u

* cross-coupled latch
XM3 latchp latchn drainp VSS sg13_lv_nmos w=2u l=0.2u
XM4 latchn latchp drainn VSS sg13_lv_nmos w=2u l=0.2u
XM5 latchp latchn VDD VDD sg13_lv_pmos w=1u l=0.2u
XM6 latchn latchp VDD VDD sg13_lv_pmos w=1u l=0.2u

* latch precharge
XM7 latchp fire VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM8 latchn fire VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* output latch
* The latch nodes go to the bottom NAND input (B), whose NMOS is on with its source grounded in
* either output state. On the top input the gate load would follow the held output and give
* about 20 mV of hysteresis.
XL1 OUT OUTB latchp VDD VSS sg13g2_nand2_1
XL2 OUTB OUT latchn VDD VSS sg13g2_nand2_1
.ends rom_sa
