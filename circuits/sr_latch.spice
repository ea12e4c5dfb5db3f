* sr latch
.subckt sr_latch SB RB Q VDDA VSS

* Buffer both comparator outputs before the latch. A gate of the latch itself
* loads its input by an amount that depends on the held state, which gave about
* 1 mV of hysteresis. Twice minimum, for about 10 fF of drawn wiring on S and R.
XMPS S SB VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMNS S SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPR R RB VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMNR R RB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* hold the decision while both inputs are reset high
XG1 R QB QI VDDA VSS sr_latch_nor2
XG2 S QI QB VDDA VSS sr_latch_nor2

* buffer the output pin, the flop's input and about 12 fF of drawn wiring
XMP Q QB VDDA VDDA sg13_lv_pmos w=4u l=0.13u
XMN Q QB VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends sr_latch

* sized for about 30 fF of drawn wiring on QI and QB
.subckt sr_latch_nor2 A B Y VDDA VSS
XMPA X A VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XMPB Y B X VDDA sg13_lv_pmos w=2.4u l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends sr_latch_nor2
