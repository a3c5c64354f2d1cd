* rom_sa: StrongARM sense amplifier with NOR output latch
.subckt rom_sa INP INN SAE OUT OUTB VDD VSS

* fire buffer
* rom_ctrl raises SAE only once every pass gate is off, so the inputs are isolated lines when
* the tail fires and the buffer needs no delay of its own.
XD1 fire_n SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XD2 fire_n SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD3 fire fire_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XD4 fire fire_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair and tail
* L = 0.8 um for offset, and W = 8 um for gain ahead of the latch.
XM1 drainp INP tail VSS sg13_lv_nmos w=8u l=0.8u ng=4
XM2 drainn INN tail VSS sg13_lv_nmos w=8u l=0.8u ng=4
XM0 tail fire VSS VSS sg13_lv_nmos w=2u l=0.13u

* cross-coupled latch
* At 2 um by 0.2 um the latch set a 3 sigma offset near 28 mV, and four times that area halves
* it. The area is taken at 0.2 um rather than 0.4 um, because the replica amplifier must settle
* its closest search trial before CLK falls: at ss_hot a 1 mV input resolves in 1.10 ns against
* 1.53 ns at 0.4 um, for the same offset.
* XM3 and XM4 are two fingers with the latch node on the shared middle diffusion, because the
* smaller drain junction there brings the 20-sample offset at tt from about 17 mV to about 14 mV.
XM3 latchp latchn drainp VSS sg13_lv_nmos w=8u l=0.2u ng=2
XM4 latchn latchp drainn VSS sg13_lv_nmos w=8u l=0.2u ng=2
XM5 latchp latchn VDD VDD sg13_lv_pmos w=4u l=0.2u
XM6 latchn latchp VDD VDD sg13_lv_pmos w=4u l=0.2u

* latch precharge
XM7 latchp fire VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ resets the latch in the 5 ns low phase
XM8 latchn fire VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XM7

* output latch
* A NOR latch with the latch nodes on the inverted inputs (B_N), so each latch node drives only
* the cell's own inverter, whose load is the same whatever the latch holds. Straight onto a NAND
* latch's gates, the held output's Miller load slowed the side that had to flip it and moved the
* trip point by up to 13 mV towards the last decision.
XL1 OUTB OUT latchp VDD VSS sg13g2_nor2b_1
XL2 OUT OUTB latchn VDD VSS sg13g2_nor2b_1
.ends rom_sa
