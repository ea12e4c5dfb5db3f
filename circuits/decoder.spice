* trim decoder
* Thermometer line k is high for codes k and above. THB are the complements, so a
* bank's transmission gates need no local inverter.
.subckt decoder T0 T1 T2 TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS

* th1 = t0 | t1 | t2
XN1 T0 T1 T2 THB1 VDDA VSS decoder_nor3
XI1 THB1 TH1 VDDA VSS decoder_inv

* th2 = t1 | t2
XN2 T1 T2 THB2 VDDA VSS decoder_nor2
XI2 THB2 TH2 VDDA VSS decoder_inv

* th3 = t2 | (t1 & t0)
XA3 T1 T0 T2 THB3 VDDA VSS decoder_aoi21
XI3 THB3 TH3 VDDA VSS decoder_inv

* th4 = t2, buffered so the pin drives one gate pair
XI4A T2 THB4 VDDA VSS decoder_inv
XI4 THB4 TH4 VDDA VSS decoder_inv

* th5 = t2 & (t1 | t0)
XO5 T1 T0 T2 THB5 VDDA VSS decoder_oai21
XI5 THB5 TH5 VDDA VSS decoder_inv

* th6 = t2 & t1
XN6 T2 T1 THB6 VDDA VSS decoder_nand2
XI6 THB6 TH6 VDDA VSS decoder_inv

* th7 = t2 & t1 & t0
XN7 T2 T1 T0 THB7 VDDA VSS decoder_nand3
XI7 THB7 TH7 VDDA VSS decoder_inv
.ends decoder

* static gates, minimum length; the lines are static, so the sizes only need to
* keep the pins' load small
.subckt decoder_inv A Y VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends decoder_inv

.subckt decoder_nand2 A B Y VDDA VSS
XMPA Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMPB Y B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMNA Y A X VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB X B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends decoder_nand2

.subckt decoder_nand3 A B C Y VDDA VSS
XMPA Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMPB Y B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMPC Y C VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMNA Y A X1 VSS sg13_lv_nmos w=0.9u l=0.13u
XMNB X1 B X2 VSS sg13_lv_nmos w=0.9u l=0.13u
XMNC X2 C VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends decoder_nand3

.subckt decoder_nor2 A B Y VDDA VSS
XMPA X A VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMPB Y B X VDDA sg13_lv_pmos w=1.2u l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends decoder_nor2

.subckt decoder_nor3 A B C Y VDDA VSS
XMPA X1 A VDDA VDDA sg13_lv_pmos w=1.8u l=0.13u
XMPB X2 B X1 VDDA sg13_lv_pmos w=1.8u l=0.13u
XMPC Y C X2 VDDA sg13_lv_pmos w=1.8u l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends decoder_nor3

* y = !(a & b | c)
.subckt decoder_aoi21 A B C Y VDDA VSS
XMPA X A VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMPB X B VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMPC Y C X VDDA sg13_lv_pmos w=1.2u l=0.13u
XMNA Y A N VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB N B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends decoder_aoi21

* y = !((a | b) & c)
.subckt decoder_oai21 A B C Y VDDA VSS
XMPA X A VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMPB Y B X VDDA sg13_lv_pmos w=1.2u l=0.13u
XMPC Y C VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMNA Y C N VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB N A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMNC N B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends decoder_oai21
