* rom_wires: written by `make wires` (python3 -m rom256.wires) from the extraction of the drawn edge row rom_edge
* one row: 0.2972 fF to ground, 0.0258 fF to each neighbour, 0.0000 fF to each second neighbour (data bitlines, mean), times 128 rows
.subckt rom_wires BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* bitlines to ground
XGBL0 BL0 VSS cparasitic c=38.2426f
XGBL1 BL1 VSS cparasitic c=38.1542f
XGBL2 BL2 VSS cparasitic c=38.1542f
XGBL3 BL3 VSS cparasitic c=38.1542f
XGBL4 BL4 VSS cparasitic c=38.1542f
XGBL5 BL5 VSS cparasitic c=38.1542f
XGBL6 BL6 VSS cparasitic c=38.1542f
XGBL7 BL7 VSS cparasitic c=38.1542f
XGBL8 BL8 VSS cparasitic c=38.1542f
XGBL9 BL9 VSS cparasitic c=38.1542f
XGBL10 BL10 VSS cparasitic c=38.1542f
XGBL11 BL11 VSS cparasitic c=38.1542f
XGBL12 BL12 VSS cparasitic c=38.1542f
XGBL13 BL13 VSS cparasitic c=38.1542f
XGBL14 BL14 VSS cparasitic c=38.1542f
XGBL15 BL15 VSS cparasitic c=36.3533f
XGBLR BLR VSS cparasitic c=36.4288f

* bitline couplings and shields
XCBL0_BL1 BL0 BL1 cparasitic c=3.3024f
XCBL0_VDD BL0 VDD cparasitic c=3.1770f
XCBL1_BL2 BL1 BL2 cparasitic c=3.3024f
XCBL2_BL3 BL2 BL3 cparasitic c=3.3024f
XCBL3_BL4 BL3 BL4 cparasitic c=3.3024f
XCBL4_BL5 BL4 BL5 cparasitic c=3.3024f
XCBL5_BL6 BL5 BL6 cparasitic c=3.3024f
XCBL6_BL7 BL6 BL7 cparasitic c=3.3024f
XCBL7_BL8 BL7 BL8 cparasitic c=3.3024f
XCBL8_BL9 BL8 BL9 cparasitic c=3.3024f
XCBL9_BL10 BL9 BL10 cparasitic c=3.3024f
XCBL10_BL11 BL10 BL11 cparasitic c=3.3024f
XCBL11_BL12 BL11 BL12 cparasitic c=3.3024f
XCBL12_BL13 BL12 BL13 cparasitic c=3.3024f
XCBL13_BL14 BL13 BL14 cparasitic c=3.3024f
XCBL14_BL15 BL14 BL15 cparasitic c=3.3024f
XCBL15_VDD BL15 VDD cparasitic c=3.1642f
XCBLR_VDD BLR VDD cparasitic c=6.3411f

* wordlines, not drawn: 27.3 um across 21 tracks of 1.3 um, poly strapped in Metal2
XW0 WL0 VSS cparasitic c=5f
XW1 WL1 VSS cparasitic c=5f
XW2 WL2 VSS cparasitic c=5f
XW3 WL3 VSS cparasitic c=5f
XW4 WL4 VSS cparasitic c=5f
XW5 WL5 VSS cparasitic c=5f
XW6 WL6 VSS cparasitic c=5f
XW7 WL7 VSS cparasitic c=5f
XW8 WL8 VSS cparasitic c=5f
XW9 WL9 VSS cparasitic c=5f
XW10 WL10 VSS cparasitic c=5f
XW11 WL11 VSS cparasitic c=5f
XW12 WL12 VSS cparasitic c=5f
XW13 WL13 VSS cparasitic c=5f
XW14 WL14 VSS cparasitic c=5f
XW15 WL15 VSS cparasitic c=5f
.ends rom_wires
