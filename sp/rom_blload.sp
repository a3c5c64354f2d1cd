* rom_blload: junctions of rows 16 to 127 on one bitline
.subckt rom_blload BL VSS zeros=1
* one off device carries seven repeats of the column's own 0-cells; m is safe here because it is a kit device
XM1 BL VSS VSS VSS sg13_lv_nmos w=0.15u l=0.3u ad=0.0255p pd=0.49u as=0.0255p ps=0.49u m={7*zeros}
.ends rom_blload
