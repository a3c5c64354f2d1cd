* rom_cell1: bitcell with no drain via, reads 1
.subckt rom_cell1 BL WL VSS
* same device as rom_cell0; the drain island floats, BL is only a port
XM1 D WL VSS VSS sg13_lv_nmos w=0.15u l=0.3u ad=0.0255p pd=0.49u as=0.0255p ps=0.49u
.ends rom_cell1
