* rom_wires: estimated wire load of 128 rows, bitlines and shields, wordlines, data, reference, clamp and select lines
.subckt rom_wires BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 DL0 DL1 DL2 DL3 DLR REF0 REF1 REF2 REF3 REFC
+ PRE_E_N PRE_E PRE_O_N PRE_O PRE_R_N PRE_R Y0 Y1 Y2 Y3 YB0 YB1 YB2 YB3 YS YSB PCD_N VDD VSS
* per row at 0.9 um pitch: 0.055 fF to ground, 0.036 fF to each neighbour, a twentieth of that to each second neighbour

* bitlines to ground
XGBL0 BL0 VSS cparasitic c=7.040f
XGBL1 BL1 VSS cparasitic c=7.040f
XGBL2 BL2 VSS cparasitic c=7.040f
XGBL3 BL3 VSS cparasitic c=7.040f
XGBL4 BL4 VSS cparasitic c=7.040f
XGBL5 BL5 VSS cparasitic c=7.040f
XGBL6 BL6 VSS cparasitic c=7.040f
XGBL7 BL7 VSS cparasitic c=7.040f
XGBL8 BL8 VSS cparasitic c=7.040f
XGBL9 BL9 VSS cparasitic c=7.040f
XGBL10 BL10 VSS cparasitic c=7.040f
XGBL11 BL11 VSS cparasitic c=7.040f
XGBL12 BL12 VSS cparasitic c=7.040f
XGBL13 BL13 VSS cparasitic c=7.040f
XGBL14 BL14 VSS cparasitic c=7.040f
XGBL15 BL15 VSS cparasitic c=7.040f
XGBLR BLR VSS cparasitic c=7.040f

* neighbours
XC0 VDD BL0 cparasitic c=4.608f
XC1 BL0 BL1 cparasitic c=4.608f
XC2 BL1 BL2 cparasitic c=4.608f
XC3 BL2 BL3 cparasitic c=4.608f
XC4 BL3 BL4 cparasitic c=4.608f
XC5 BL4 BL5 cparasitic c=4.608f
XC6 BL5 BL6 cparasitic c=4.608f
XC7 BL6 BL7 cparasitic c=4.608f
XC8 BL7 BL8 cparasitic c=4.608f
XC9 BL8 BL9 cparasitic c=4.608f
XC10 BL9 BL10 cparasitic c=4.608f
XC11 BL10 BL11 cparasitic c=4.608f
XC12 BL11 BL12 cparasitic c=4.608f
XC13 BL12 BL13 cparasitic c=4.608f
XC14 BL13 BL14 cparasitic c=4.608f
XC15 BL14 BL15 cparasitic c=4.608f
XC16 BL15 VDD cparasitic c=4.608f
XC17 VDD BLR cparasitic c=4.608f
XC18 BLR VDD cparasitic c=4.608f

* second neighbours
XD0 VDD BL1 cparasitic c=0.230f
XD1 BL0 BL2 cparasitic c=0.230f
XD2 BL1 BL3 cparasitic c=0.230f
XD3 BL2 BL4 cparasitic c=0.230f
XD4 BL3 BL5 cparasitic c=0.230f
XD5 BL4 BL6 cparasitic c=0.230f
XD6 BL5 BL7 cparasitic c=0.230f
XD7 BL6 BL8 cparasitic c=0.230f
XD8 BL7 BL9 cparasitic c=0.230f
XD9 BL8 BL10 cparasitic c=0.230f
XD10 BL9 BL11 cparasitic c=0.230f
XD11 BL10 BL12 cparasitic c=0.230f
XD12 BL11 BL13 cparasitic c=0.230f
XD13 BL12 BL14 cparasitic c=0.230f
XD14 BL13 BL15 cparasitic c=0.230f
XD15 BL14 VDD cparasitic c=0.230f
XD16 BL15 BLR cparasitic c=0.230f

* wordlines across 17 columns and four shields, about 19 um of poly strapped in Metal2
XW0 WL0 VSS cparasitic c=4f
XW1 WL1 VSS cparasitic c=4f
XW2 WL2 VSS cparasitic c=4f
XW3 WL3 VSS cparasitic c=4f
XW4 WL4 VSS cparasitic c=4f
XW5 WL5 VSS cparasitic c=4f
XW6 WL6 VSS cparasitic c=4f
XW7 WL7 VSS cparasitic c=4f
XW8 WL8 VSS cparasitic c=4f
XW9 WL9 VSS cparasitic c=4f
XW10 WL10 VSS cparasitic c=4f
XW11 WL11 VSS cparasitic c=4f
XW12 WL12 VSS cparasitic c=4f
XW13 WL13 VSS cparasitic c=4f
XW14 WL14 VSS cparasitic c=4f
XW15 WL15 VSS cparasitic c=4f

* data and reference lines from the mux to the sense amplifiers, matched
XLDL0 DL0 VSS cparasitic c=3f
XLDL1 DL1 VSS cparasitic c=3f
XLDL2 DL2 VSS cparasitic c=3f
XLDL3 DL3 VSS cparasitic c=3f
XLDLR DLR VSS cparasitic c=3f
XLREF0 REF0 VSS cparasitic c=3f
XLREF1 REF1 VSS cparasitic c=3f
XLREF2 REF2 VSS cparasitic c=3f
XLREF3 REF3 VSS cparasitic c=3f
XLREFC REFC VSS cparasitic c=3f

* clamp and dummy lines
* A parity line runs about 40 um of Metal2 from rom_ctrl across the clamp row, at about 0.25 fF/um
* with neighbours on both sides. The replica's own pair is local to its column.
XLPEN PRE_E_N VSS cparasitic c=10f
XLPE PRE_E VSS cparasitic c=10f
XLPON PRE_O_N VSS cparasitic c=10f
XLPO PRE_O VSS cparasitic c=10f
XLPRN PRE_R_N VSS cparasitic c=5f
XLPR PRE_R VSS cparasitic c=5f

* column and reference selects, across the four mux groups and the six reference copies
XLY0 Y0 VSS cparasitic c=8f
XLY1 Y1 VSS cparasitic c=8f
XLY2 Y2 VSS cparasitic c=8f
XLY3 Y3 VSS cparasitic c=8f
XLYB0 YB0 VSS cparasitic c=8f
XLYB1 YB1 VSS cparasitic c=8f
XLYB2 YB2 VSS cparasitic c=8f
XLYB3 YB3 VSS cparasitic c=8f
XLYS YS VSS cparasitic c=10f
XLYSB YSB VSS cparasitic c=10f

* line precharge, ten gates along the whole periphery
XLPCD PCD_N VSS cparasitic c=12f
.ends rom_wires
