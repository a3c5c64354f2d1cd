* rom_core: bitline periphery, edge row and sense amplifiers
.subckt rom_core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLR PRE_E_N PRE_E PRE_O_N PRE_O PRE_R_N PRE_R Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 YS YSB PCD_N SAE READY VREF VCAL DOUT0 DOUT1 DOUT2 DOUT3 CAL_CMP DL0 DL1 DL2 DL3 DLR REF0 REF1 REF2 REF3 REFC VDD VSS

* DVG2 clamps, even and odd parity on their own controls
XPRE0 BL0 PRE_E_N PRE_E VDD rom_prechg
XPRE1 BL1 PRE_O_N PRE_O VDD rom_prechg
XPRE2 BL2 PRE_E_N PRE_E VDD rom_prechg
XPRE3 BL3 PRE_O_N PRE_O VDD rom_prechg
XPRE4 BL4 PRE_E_N PRE_E VDD rom_prechg
XPRE5 BL5 PRE_O_N PRE_O VDD rom_prechg
XPRE6 BL6 PRE_E_N PRE_E VDD rom_prechg
XPRE7 BL7 PRE_O_N PRE_O VDD rom_prechg
XPRE8 BL8 PRE_E_N PRE_E VDD rom_prechg
XPRE9 BL9 PRE_O_N PRE_O VDD rom_prechg
XPRE10 BL10 PRE_E_N PRE_E VDD rom_prechg
XPRE11 BL11 PRE_O_N PRE_O VDD rom_prechg
XPRE12 BL12 PRE_E_N PRE_E VDD rom_prechg
XPRE13 BL13 PRE_O_N PRE_O VDD rom_prechg
XPRE14 BL14 PRE_E_N PRE_E VDD rom_prechg
XPRE15 BL15 PRE_O_N PRE_O VDD rom_prechg
XPRER BLR PRE_R_N PRE_R VDD rom_prechg

* edge row, gate at VSS, one junction on every line
XEDGE BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLR VDD VSS rom_edge

* column mux, bit k from bitlines 4k to 4k+3
XMUX0 BL0 BL1 BL2 BL3 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 DL0 PCD_N VDD VSS rom_colmux
XMUX1 BL4 BL5 BL6 BL7 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 DL1 PCD_N VDD VSS rom_colmux
XMUX2 BL8 BL9 BL10 BL11 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 DL2 PCD_N VDD VSS rom_colmux
XMUX3 BL12 BL13 BL14 BL15 Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 DL3 PCD_N VDD VSS rom_colmux

* reference lines and the replica pass path, each a copy of one mux path
XREF0 VREF YS YSB PCD_N REF0 VDD VSS rom_refline
XREF1 VREF YS YSB PCD_N REF1 VDD VSS rom_refline
XREF2 VREF YS YSB PCD_N REF2 VDD VSS rom_refline
XREF3 VREF YS YSB PCD_N REF3 VDD VSS rom_refline
XREFC VCAL YS YSB PCD_N REFC VDD VSS rom_refline
XPASSR BLR YS YSB PCD_N DLR VDD VSS rom_refline

* reference hold capacitors, about 1 pF each behind the 1 kohm bench feed
XCVREF VREF VSS cap_cmim w=25.8u l=25.8u
XCVCAL VCAL VSS cap_cmim w=25.8u l=25.8u

* sense enable
* Data amplifiers stay idle until READY, so DOUT holds through calibration, and the replica
* amplifier stops once READY is out. Both gates are the same cell, so the two enables keep in step.
XCALEN CAL_EN READY VDD VSS sg13g2_inv_1
XSAED SAED SAE READY VDD VSS sg13g2_and2_2
XSAER SAER SAE CAL_EN VDD VSS sg13g2_and2_2

* sense amplifiers
XSA0 DL0 REF0 SAED Q0 QB0 VDD VSS rom_sa
XSA1 DL1 REF1 SAED Q1 QB1 VDD VSS rom_sa
XSA2 DL2 REF2 SAED Q2 QB2 VDD VSS rom_sa
XSA3 DL3 REF3 SAED Q3 QB3 VDD VSS rom_sa
XSAR DLR REFC SAER QR QBR VDD VSS rom_sa

* output drivers
XOUT0 DOUT0 Q0 VDD VSS sg13g2_buf_2
XOUT1 DOUT1 Q1 VDD VSS sg13g2_buf_2
XOUT2 DOUT2 Q2 VDD VSS sg13g2_buf_2
XOUT3 DOUT3 Q3 VDD VSS sg13g2_buf_2
XCMP CAL_CMP QBR VDD VSS sg13g2_buf_1
.ends rom_core
