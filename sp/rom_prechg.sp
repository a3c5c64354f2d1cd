* rom_prechg: bitline precharge and DVG2 clamp
.subckt rom_prechg BL PRE_N PRE VDD
* about 250 ohm on at tt, so a clamped line with a conducting cell stays within 17 mV of VDD at fs_hot
XM1 BL PRE_N VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
* dummy in antiphase takes back part of the clamp channel charge at release; 2.1 um leaves -0.5 to +7 mV on the droop victim over the five corners
XM2 BL PRE BL VDD sg13_lv_pmos w=2.1u l=0.13u
.ends rom_prechg
