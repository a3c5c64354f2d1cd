* rom_ctrl: address registers, clock buffer, clamp and column-select drivers, sense-enable gate
.subckt rom_ctrl CLK A0 A1 A2 A3 A4 A5 WLEN SAEP READY SAE READ_EN CLKI RA2 RA3 RA4 RA5 PRE_E_N PRE_E PRE_O_N PRE_O
+ PRE_R_N PRE_R Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 YS YSB PCD_N VDD VSS

* Clock
xclkbuf CLKI CLK VDD VSS sg13g2_buf_4
xclkinv clk_b CLKI VDD VSS sg13g2_inv_2
xtie high VDD VSS sg13g2_tiehi

* Row address registers
xra2 RA2 CLKI A2 high VDD VSS sg13g2_dfrbpq_1
xra3 RA3 CLKI A3 high VDD VSS sg13g2_dfrbpq_1
xra4 RA4 CLKI A4 high VDD VSS sg13g2_dfrbpq_1
xra5 RA5 CLKI A5 high VDD VSS sg13g2_dfrbpq_1

* Read enable
* READY is sampled on CLK's rise, so the data amplifiers' enable only changes while SAE is low. A
* reset in mid-read then lets that read finish, and READY's rise after calibration cannot meet the
* tail of an SAE pulse.
xrden READ_EN CLKI READY high VDD VSS sg13g2_dfrbpq_1

* Column address latches
* A0 and A1 go through latches that are open while CLK is low and close on
* its rise. The column and parity are then settled when CLK rises, so the
* clamp release does not wait for a clock-to-Q and never glitches onto the
* other parity.
xla0 col0 A0 CLKI high VDD VSS sg13g2_dllrq_1
xla1 col1 A1 CLKI high VDD VSS sg13g2_dllrq_1
xa0b col0_b col0 VDD VSS sg13g2_inv_1
xa1b col1_b col1 VDD VSS sg13g2_inv_1

* Parity clamps
* The NANDs take CLK ahead of the clock buffer, so the release gains the
* buffer's delay over the wordline, which is timed from CLKI. PRE_E and PRE_O are taken from the
* clamp line itself, so each dummy falls after its clamp has turned off and
* its charge lands on the floating line.
xpre_e pre_e_int CLK col0_b VDD VSS sg13g2_nand2_2
xpre_en PRE_E_N pre_e_int VDD VSS sg13g2_inv_16 $ 250 fF within 0.1 V of VDD in 0.5 ns at ss_hot
xpre_ed PRE_E PRE_E_N VDD VSS sg13g2_inv_8 $ 125 fF of dummies, settled before the wordline
xpre_o pre_o_int CLK col0 VDD VSS sg13g2_nand2_2
xpre_on PRE_O_N pre_o_int VDD VSS sg13g2_inv_16 $ 250 fF within 0.1 V of VDD in 0.5 ns at ss_hot
xpre_od PRE_O PRE_O_N VDD VSS sg13g2_inv_8 $ 125 fF of dummies, settled before the wordline

* Replica clamp and data-line precharge
* From the second read after READY the replica clamp stays on, so the replica line no longer
* swings. The first read still releases it, because that read is the only one at the landed code
* and the calibration bench takes the replica swing there. READY and READ_EN are latched together
* while CLK is low, so the clamp's control only changes between reads. READY low releases the
* replica at once, whatever READ_EN holds from power-up, and after a reset the replica runs
* again from the next rise, ahead of the synchroniser's two cycles.
xrdya ready_read READY READ_EN VDD VSS sg13g2_and2_1
xrdyl ready_latched ready_read CLKI high VDD VSS sg13g2_dllrq_1
xpre_r pre_r_int ready_latched CLKI VDD VSS sg13g2_nand2b_2
xpre_rn PRE_R_N pre_r_int VDD VSS sg13g2_inv_4
xpre_rd PRE_R PRE_R_N VDD VSS sg13g2_inv_4 $ a strong dummy edge keeps the replica release step near 20 mV, which adds to its swing
xpcd PCD_N clk_b VDD VSS sg13g2_inv_4

* Select enable
* The selects open on CLK's rise and close on WLEN's fall, when the pulse ends, so the off cells
* stop leaking into the data lines as soon as the wordline is let go. wlen_seen is set by WLEN and
* held until CLK falls, so the selects stay closed for the rest of the high phase. It passes two
* stages against wlen_b's one, so wlen_b has fallen before wlen_seen rises and the selects do not
* blink when WLEN rises.
xwlb wlen_b WLEN VDD VSS sg13g2_inv_1
xwseen wlen_seen wlen_seen CLKI WLEN VDD VSS sg13g2_a21o_1
xyen y_en wlen_seen wlen_b clk_b VDD VSS sg13g2_a21oi_2 $ five NAND3 inputs

* Column and reference selects
xy0 YB0 y_en col1_b col0_b VDD VSS sg13g2_nand3_1
xy1 YB1 y_en col1_b col0 VDD VSS sg13g2_nand3_1
xy2 YB2 y_en col1 col0_b VDD VSS sg13g2_nand3_1
xy3 YB3 y_en col1 col0 VDD VSS sg13g2_nand3_1
xys YSB y_en high VDD VSS sg13g2_nand2_2 $ six pass gates against four
xy0d Y0 YB0 VDD VSS sg13g2_inv_2
xy1d Y1 YB1 VDD VSS sg13g2_inv_2
xy2d Y2 YB2 VDD VSS sg13g2_inv_2
xy3d Y3 YB3 VDD VSS sg13g2_inv_2
xysd YS YSB VDD VSS sg13g2_inv_4 $ as xys

* Sense enable, only once every pass gate is off (F2)
* The gate reads every select line, each NMOS gate low and each PMOS gate high, so the tails
* cannot fire onto a bitline or VREF whatever the delays of the select drivers and rom_pulsegen.
* A select that sticks on holds SAE low, and the read fails loudly instead of sharing the kick.
* The NMOS-gate side reaches SAE in three stages from the last select to fall. SAEP joins the
* PMOS-gate side, which settles one inverter ahead of it.
xoffy01 ylo01 Y0 Y1 VDD VSS sg13g2_nor2_2
xoffy23 ylo23 Y2 Y3 VDD VSS sg13g2_nor2_2
xoffsb ysb_b YSB VDD VSS sg13g2_inv_1
xoffs yslo YS ysb_b VDD VSS sg13g2_nor2_2
xoffy ylo_b ylo01 ylo23 yslo VDD VSS sg13g2_nand3_1
xoffb01 ybhi01_sae_b YB0 YB1 SAEP VDD VSS sg13g2_nand3_1
xoffb23 ybhi23_b YB2 YB3 VDD VSS sg13g2_nand2_1
xsaeg SAE ylo_b ybhi01_sae_b ybhi23_b VDD VSS sg13g2_nor3_2 $ two enable gates of rom_core and 3 fF of wire
.ends rom_ctrl
