* rom_wires: written by `make wires` (python3 -m rom256.wires) from the drawn edge row rom_edge
* one row: 0.2903 fF to ground, 0.0258 fF to each neighbour, 0.0004 fF to each second neighbour (data bitlines, mean), times 128 rows
* ground and neighbours: Magic's extraction of rom_edge (signoff extract signoff/rom_core.toml rom_edge)
* second neighbours: 2-D field solve of rom_edge (python3 -m rom256.fieldsolve build/layout/rom_edge.gds), a 2.5-D sum of 15 bands along the row (11 distinct sections), grid step 0.05 um, stack sg13g2_typ.itf, times 2.029 (Magic's neighbour coupling over the solver's, so Cc2/Cc is the solver's)
* one row of BL7, field solve: Cg 0.1625 fF, Cc 0.0127 fF, Cc2 0.0002 fF, Cc3 0.0000 fF
* one row of BL7, Magic: Cg 0.2911 fF, Cc 0.0258 fF, Cc2 0.0000 fF
.subckt rom_wires BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* bitlines to ground
XGBL0 BL0 VSS cparasitic c=37.3478f
XGBL1 BL1 VSS cparasitic c=37.2595f
XGBL2 BL2 VSS cparasitic c=37.2595f
XGBL3 BL3 VSS cparasitic c=37.2595f
XGBL4 BL4 VSS cparasitic c=37.2595f
XGBL5 BL5 VSS cparasitic c=37.2595f
XGBL6 BL6 VSS cparasitic c=37.2595f
XGBL7 BL7 VSS cparasitic c=37.2595f
XGBL8 BL8 VSS cparasitic c=37.2595f
XGBL9 BL9 VSS cparasitic c=37.2595f
XGBL10 BL10 VSS cparasitic c=37.2595f
XGBL11 BL11 VSS cparasitic c=37.2595f
XGBL12 BL12 VSS cparasitic c=37.2595f
XGBL13 BL13 VSS cparasitic c=37.2595f
XGBL14 BL14 VSS cparasitic c=37.2595f
XGBL15 BL15 VSS cparasitic c=35.4598f
XGBLR BLR VSS cparasitic c=35.5354f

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

* second neighbours, field solve
XCBL0_BL2 BL0 BL2 cparasitic c=0.0568f
XCBL1_BL3 BL1 BL3 cparasitic c=0.0567f
XCBL2_BL4 BL2 BL4 cparasitic c=0.0567f
XCBL3_BL5 BL3 BL5 cparasitic c=0.0566f
XCBL4_BL6 BL4 BL6 cparasitic c=0.0566f
XCBL5_BL7 BL5 BL7 cparasitic c=0.0566f
XCBL6_BL8 BL6 BL8 cparasitic c=0.0566f
XCBL7_BL9 BL7 BL9 cparasitic c=0.0566f
XCBL8_BL10 BL8 BL10 cparasitic c=0.0566f
XCBL9_BL11 BL9 BL11 cparasitic c=0.0566f
XCBL10_BL12 BL10 BL12 cparasitic c=0.0566f
XCBL11_BL13 BL11 BL13 cparasitic c=0.0566f
XCBL12_BL14 BL12 BL14 cparasitic c=0.0566f
XCBL13_BL15 BL13 BL15 cparasitic c=0.0570f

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
