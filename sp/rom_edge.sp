* rom_edge: edge row between the array and the periphery, a 0-cell on every line with its gate at VSS
* The VDD tracks beside BL0, BL15 and BLR are wires only, so VDD reaches no device here. The VSS shields
* in Metal3 over the gaps between tracks are wires on the cells' own VSS rail.
.subckt rom_edge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLR VDD VSS
XE0 BL0 VSS VSS rom_cell0
XE1 BL1 VSS VSS rom_cell0
XE2 BL2 VSS VSS rom_cell0
XE3 BL3 VSS VSS rom_cell0
XE4 BL4 VSS VSS rom_cell0
XE5 BL5 VSS VSS rom_cell0
XE6 BL6 VSS VSS rom_cell0
XE7 BL7 VSS VSS rom_cell0
XE8 BL8 VSS VSS rom_cell0
XE9 BL9 VSS VSS rom_cell0
XE10 BL10 VSS VSS rom_cell0
XE11 BL11 VSS VSS rom_cell0
XE12 BL12 VSS VSS rom_cell0
XE13 BL13 VSS VSS rom_cell0
XE14 BL14 VSS VSS rom_cell0
XE15 BL15 VSS VSS rom_cell0
XER BLR VSS VSS rom_cell0
.ends rom_edge
