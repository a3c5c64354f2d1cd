* rom_colmux: 4:1 bitline mux onto one data line, with data-line precharge
.subckt rom_colmux BL0 BL1 BL2 BL3 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 DL PCD_N VDD VSS

* transmission gates
* The lines never leave VDD to VDD-0.45 V, so the PMOS carries the signal and the NMOS is kept at the minimum width.
XP0 BL0 YB0 DL VDD sg13_lv_pmos w=0.6u l=0.13u
XN0 BL0 Y0 DL VSS sg13_lv_nmos w=0.15u l=0.13u
XP1 BL1 YB1 DL VDD sg13_lv_pmos w=0.6u l=0.13u
XN1 BL1 Y1 DL VSS sg13_lv_nmos w=0.15u l=0.13u
XP2 BL2 YB2 DL VDD sg13_lv_pmos w=0.6u l=0.13u
XN2 BL2 Y2 DL VSS sg13_lv_nmos w=0.15u l=0.13u
XP3 BL3 YB3 DL VDD sg13_lv_pmos w=0.6u l=0.13u
XN3 BL3 Y3 DL VSS sg13_lv_nmos w=0.15u l=0.13u

* data-line precharge
XPC DL PCD_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends rom_colmux
