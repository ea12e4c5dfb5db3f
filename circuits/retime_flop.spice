* falling-edge retiming flip-flop
.subckt retime_flop D CK CKB B BB VDDA VSS

* master, transparent while CK is high
XT1 D M1 CK CKB VDDA VSS retime_flop_tg
XI1 M1 M2 VDDA VSS retime_flop_inv wp=2.4u wn=1.2u
XI2 M2 M3 VDDA VSS retime_flop_inv
XT2 M3 M1 CKB CK VDDA VSS retime_flop_tg

* Slave, transparent while CK is low. The path from M2 to B and BB is wider than the
* rest because it sets the DAC delay after the falling edge, through about 35 fF of
* drawn wiring on S1.
XT3 M2 S1 CKB CK VDDA VSS retime_flop_tg wn=1.2u wp=2.4u
XI3 S1 S2 VDDA VSS retime_flop_inv wp=4.8u wn=2.4u ; BB within about 0.1 ns of B
XI4 S2 S3 VDDA VSS retime_flop_inv
XT4 S3 S1 CK CKB VDDA VSS retime_flop_tg

* drive both DAC phases, about 200 fF each with the slow DAC and the fast DAC's gates
XMPB B S1 VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XMNB B S1 VSS VSS sg13_lv_nmos w=4u l=0.13u
XMPBB BB S2 VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XMNBB BB S2 VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends retime_flop

* minimum devices by default, EN high passes A to Y
.subckt retime_flop_tg A Y EN ENB VDDA VSS wn=0.3u wp=0.6u
XMN A EN Y VSS sg13_lv_nmos w={wn} l=0.13u
XMP A ENB Y VDDA sg13_lv_pmos w={wp} l=0.13u
.ends retime_flop_tg

.subckt retime_flop_inv A Y VDDA VSS wp=0.6u wn=0.3u
XMP Y A VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends retime_flop_inv
