* rom_cell0: bitcell with its drain via placed, reads 0
.subckt rom_cell0 BL WL VSS
* W at the kit minimum, L 0.3 um for about 50 uA at tt (26 at ss_hot, 64 at ff_hot); drain is half a shared contact
XM1 BL WL VSS VSS sg13_lv_nmos w=0.15u l=0.3u ad=0.0255p pd=0.49u as=0.0255p ps=0.49u
.ends rom_cell0
