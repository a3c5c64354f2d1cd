* rom_pulsegen: wordline enable pulse and sense enable
.subckt rom_pulsegen CLK T0 T1 T2 T3 T4 WLEN SAE VDD VSS

* address-path replica
* A toggle flop of the address registers' own kind changes on every CLK rise, and GO is its
* output against its value of the cycle before, held by a latch that is transparent while CLK is
* low. GO therefore rises one clock-to-Q after CLK, as the row address does, and falls once CLK
* has fallen and the latch has caught up.
XTH HIGH VDD VSS sg13g2_tiehi
XTF TOG CLK TOGN HIGH VDD VSS sg13g2_dfrbpq_1
XTN TOGN TOG VDD VSS sg13g2_inv_1
XTL OLD TOG CLK HIGH VDD VSS sg13g2_dllrq_1
XGO GO TOG OLD VDD VSS sg13g2_xor2_1

* WLEN = GO and not DONE
XGN GON GO VDD VSS sg13g2_inv_1
XEP1 EMID GON VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ series pair, twice the width for a quick WLEN rise into the predecoders
XEP2 WLEN DONE EMID VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ as XEP1
XEN1 WLEN GON VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds WLEN low after CLK falls, no timing on it
XEN2 WLEN DONE VSS VSS sg13_lv_nmos w=3u l=0.13u $ ends the pulse, so its fall is kept short against the starved delay

* starved stage
* X is discharged through three devices of the cell's W/L while WLEN is high, so T_WL follows
* the cell current. WLEN lets go of X at the end of the pulse, so the keeper must hold it
* low until GO falls.
* The starve devices have the cell's W/L at 0.7 um. At the cell's own 0.3 um the pulse stretched
* too little at 125 C, because DONE rises after a shorter fall of X when hot, and a code landed
* at 1.08 V and 125 C swung about 20% more at 1.32 V and -40 C. The longer device loses more
* current when hot and takes most of that back. A wide XDP lets DONE rise soon after X falls a
* PMOS threshold below VDD, so the fall of X that ends the pulse hardly grows with the supply.
XSP X GO VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ precharge with the whole low phase to work in, small to keep X light
XSE X WLEN SRC VSS sg13_lv_nmos w=3u l=0.13u $ wide switch, so the starve devices alone set the current
XSC SRC VDD VSS VSS sg13_lv_nmos w=0.35u l=0.7u m=3 $ the cell's W/L, longer for its temperature coefficient
XDP DONE X VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ wide, so DONE trips near VDD - |Vtp| on X and drives XEP2, XEN2 and XK1
XDN DONE X VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ only holds DONE low while X is high
XK1 X DONE KEEP VSS sg13_lv_nmos w=1u l=0.13u $ keeper stack, only has to beat the leakage of XSP
XK2 KEEP GO VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XK1

* trim latches
* The code reaches the load only while CLK is low. rom_cal clears TRIM at once on a reset, and a
* leg switched while X is still high lifts X through its channel and stretches the pulse. The
* latches hang on a buffer of their own, because their five gates on CLKI delayed the data-line
* precharge's release by 40 ps and raised the clamp release step at ss by 3 mV.
XCKT CLKT CLK VDD VSS sg13g2_buf_1
XTQ0 TQ0 T0 CLKT HIGH VDD VSS sg13g2_dllrq_1
XTQ1 TQ1 T1 CLKT HIGH VDD VSS sg13g2_dllrq_1
XTQ2 TQ2 T2 CLKT HIGH VDD VSS sg13g2_dllrq_1
XTQ3 TQ3 T3 CLKT HIGH VDD VSS sg13g2_dllrq_1
XTQ4 TQ4 T4 CLKT HIGH VDD VSS sg13g2_dllrq_1

* trim load on X
* Each leg is an NMOS gate on X whose channel is tied to TNk: at VSS it adds its full oxide
* cap, at VDD only overlap and depletion. Legs are copies of one unit so they scale
* exactly, and each TNk driver grows with its leg because the channel current of a large
* leg lifts a weak driver and made the MSB step negative at ff_hot.
XTI0 TN0 TQ0 VDD VSS sg13g2_inv_1
XTI1 TN1 TQ1 VDD VSS sg13g2_inv_1
XTI2 TN2 TQ2 VDD VSS sg13g2_inv_2
XTI3 TN3 TQ3 VDD VSS sg13g2_inv_4
XTI4 TN4 TQ4 VDD VSS sg13g2_inv_8
XC0 TN0 X TN0 VSS sg13_lv_nmos w=0.15u l=2.47u
XC1 TN1 X TN1 VSS sg13_lv_nmos w=0.15u l=2.47u m=2
XC2 TN2 X TN2 VSS sg13_lv_nmos w=0.15u l=2.47u m=4
XC3 TN3 X TN3 VSS sg13_lv_nmos w=0.15u l=2.47u m=8
XC4 TN4 X TN4 VSS sg13_lv_nmos w=0.15u l=2.47u m=16
* Fixed load of eight units, so that the middle code lands the typical corner on the extracted
* core. The unit grows with the bitline load to keep the codes' share of it, and with that the
* corner spread inside the 32 codes: 2.47 um since the VSS shields added about 12 fF a line.
XCB VSS X VSS VSS sg13_lv_nmos w=0.15u l=2.47u m=8

* wordline replica, same gates and sizes as one rom_rowdec path
XRN1 WRAN WLEN RM1 VSS sg13_lv_nmos w=1.5u l=0.13u
XRN2 RM1 VDD RM2 VSS sg13_lv_nmos w=1.5u l=0.13u
XRN3 RM2 VDD VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XRP1 WRAN WLEN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XRP2 WRAN VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XRP3 WRAN VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XRPD WRA WRAN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
XRND WRA WRAN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* other three row gates on the predecode line
XRLN VSS WRA VSS VSS sg13_lv_nmos w=1.4u l=0.13u m=3
XRLP VDD WRA VDD VDD sg13_lv_pmos w=1.2u l=0.13u m=3
XNA WRB WRA MID VSS sg13_lv_nmos w=1.4u l=0.13u
XNB MID VDD VSS VSS sg13_lv_nmos w=1.4u l=0.13u
XPA WRB WRA VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB WRB VDD VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPD WLR WRB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XND WLR WRB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* 17 cell gates
XWL VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.3u m=17

* arm once the replica wordline has been up
* ARM keeps SAE from firing before WLR has risen at all, which a short pulse could
* otherwise allow. Y floats low for the rest of the cycle, so a weak keeper holds it.
XYP Y GO VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XYN Y WLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XYK Y ARM VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XAP ARM Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XAN ARM Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SAE = CLK and ARM and not WLR
XRIP WLRN WLR VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XRIN WLRN WLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSN1 SAEN WLRN S1 VSS sg13_lv_nmos w=2.5u l=0.13u
XSN2 S1 ARM S2 VSS sg13_lv_nmos w=2.5u l=0.13u
XSN3 S2 CLK VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XSP1 SAEN CLK VDD VDD sg13_lv_pmos w=3u l=0.13u
XSP2 SAEN ARM VDD VDD sg13_lv_pmos w=1u l=0.13u
XSP3 SAEN WLRN VDD VDD sg13_lv_pmos w=1u l=0.13u
* driver sized for about 50 fF of sense amplifiers and gating
XOP SAE SAEN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XON SAE SAEN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends rom_pulsegen
