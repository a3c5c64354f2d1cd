* rom_rowdec: 16-row wordline decoder with WLEN gating
.subckt rom_rowdec RA2 RA3 RA4 RA5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XI2 RA2N RA2 VDD VSS sg13g2_inv_1
XI3 RA3N RA3 VDD VSS sg13g2_inv_1
XI4 RA4N RA4 VDD VSS sg13g2_inv_1
XI5 RA5N RA5 VDD VSS sg13g2_inv_1

* predecode RA3:RA2 with WLEN
XPA0 PA0 WLEN RA3N RA2N VDD VSS rom_rowdec_pre
XPA1 PA1 WLEN RA3N RA2 VDD VSS rom_rowdec_pre
XPA2 PA2 WLEN RA3 RA2N VDD VSS rom_rowdec_pre
XPA3 PA3 WLEN RA3 RA2 VDD VSS rom_rowdec_pre

* predecode RA5:RA4
XPB0 PB0 RA5 RA4 VDD VSS sg13g2_nor2_1
XPB1 PB1 RA5 RA4N VDD VSS sg13g2_nor2_1
XPB2 PB2 RA5N RA4 VDD VSS sg13g2_nor2_1
XPB3 PB3 RA5N RA4N VDD VSS sg13g2_nor2_1

* row gates and drivers
XR0 WL0 PA0 PB0 VDD VSS rom_rowdec_row
XR1 WL1 PA1 PB0 VDD VSS rom_rowdec_row
XR2 WL2 PA2 PB0 VDD VSS rom_rowdec_row
XR3 WL3 PA3 PB0 VDD VSS rom_rowdec_row
XR4 WL4 PA0 PB1 VDD VSS rom_rowdec_row
XR5 WL5 PA1 PB1 VDD VSS rom_rowdec_row
XR6 WL6 PA2 PB1 VDD VSS rom_rowdec_row
XR7 WL7 PA3 PB1 VDD VSS rom_rowdec_row
XR8 WL8 PA0 PB2 VDD VSS rom_rowdec_row
XR9 WL9 PA1 PB2 VDD VSS rom_rowdec_row
XR10 WL10 PA2 PB2 VDD VSS rom_rowdec_row
XR11 WL11 PA3 PB2 VDD VSS rom_rowdec_row
XR12 WL12 PA0 PB3 VDD VSS rom_rowdec_row
XR13 WL13 PA1 PB3 VDD VSS rom_rowdec_row
XR14 WL14 PA2 PB3 VDD VSS rom_rowdec_row
XR15 WL15 PA3 PB3 VDD VSS rom_rowdec_row
.ends rom_rowdec

* row gate and wordline driver
.subckt rom_rowdec_row WL PA PB VDD VSS
* PA carries WLEN and arrives last, so it drives the NMOS next to the output
XNA WLB PA MID VSS sg13_lv_nmos w=1.4u l=0.13u
XNB MID PB VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XPA WLB PA VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB WLB PB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
* driver sized for 17 cell gates and 4 fF of wire in under 60 ps
XPD WL WLB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XND WL WLB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends rom_rowdec_row

* predecode gate and line driver
.subckt rom_rowdec_pre P EN A B VDD VSS
* wide NMOS stack so the WLEN rise gets through about as fast as its fall
XN1 PN EN M1 VSS sg13_lv_nmos w=1.5u l=0.13u
XN2 M1 A M2 VSS sg13_lv_nmos w=1.5u l=0.13u
XN3 M2 B VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP1 PN EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP2 PN A VDD VDD sg13_lv_pmos w=1u l=0.13u
XP3 PN B VDD VDD sg13_lv_pmos w=1u l=0.13u
XPD P PN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
XND P PN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends rom_rowdec_pre
