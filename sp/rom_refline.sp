* rom_refline: reference line, an electrical copy of one rom_colmux path and its data line
.subckt rom_refline VREF Y YB PCD_N REF VDD VSS

* pass gate, as in rom_colmux
XP0 VREF YB REF VDD sg13_lv_pmos w=0.6u l=0.13u
XN0 VREF Y REF VSS sg13_lv_nmos w=0.15u l=0.13u

* Three gates held off load REF with the junctions and overlaps of the unselected mux inputs.
* Their far side sits at VDD like the clamped bitlines, so off-state leakage into REF matches the data line too.
XP1 VDD VDD REF VDD sg13_lv_pmos w=0.6u l=0.13u
XN1 VDD VSS REF VSS sg13_lv_nmos w=0.15u l=0.13u
XP2 VDD VDD REF VDD sg13_lv_pmos w=0.6u l=0.13u
XN2 VDD VSS REF VSS sg13_lv_nmos w=0.15u l=0.13u
XP3 VDD VDD REF VDD sg13_lv_pmos w=0.6u l=0.13u
XN3 VDD VSS REF VSS sg13_lv_nmos w=0.15u l=0.13u

* line precharge
XPC REF PCD_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends rom_refline
