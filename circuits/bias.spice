* bias
.subckt bias VDDA VSS IB1 IB2

* beta multiplier in weak inversion, I = n*Ut*ln(8)/R
XMN1 VN VN VSS VSS sg13_lv_nmos w=5u l=2u ; gm/ID 19 at 2.2 uA, L 2u, tt table
XMN2 N2 VN NS VSS sg13_lv_nmos w=40u l=2u ng=8 ; 8 times XMN1, sets ln(8)
XMC2 VP VC N2 VSS sg13_lv_nmos w=10u l=1u ; cascode, holds XMN2 drain over supply
XMP3 VP VP VDDA VDDA sg13_lv_pmos w=4u l=2u ; gm/ID 10 at L 2u, long for mirror accuracy
XMP4 VN VP VDDA VDDA sg13_lv_pmos w=4u l=2u ; matches XMP3
XR1 NS R1 VSS rsil w=0.5u l=669u ; 9.0 kOhm a quarter, 36 kOhm for 2.2 uA at n = 1.47
XR2 R1 R2 VSS rsil w=0.5u l=669u ; quarters spread the substrate capacitance
XR3 R2 R3 VSS rsil w=0.5u l=669u
XR4 R3 VSS VSS rsil w=0.5u l=669u

* cascode gate, about 0.18 V above VN
XMP5 VC VP VDDA VDDA sg13_lv_pmos w=1u l=2u ; a quarter of the branch current
XMN5 VC VC VSS VSS sg13_lv_nmos w=0.5u l=8u ; 16 times the current density of XMN1

* outputs
XMP6 IB1 VP VDDA VDDA sg13_lv_pmos w=10u l=2u ; 2.5 times XMP4 for 5 uA
XMP7 IB2 VP VDDA VDDA sg13_lv_pmos w=10u l=2u ; 2.5 times XMP4 for 5 uA

* start-up
* X rides up with VDDA on XCX and turns XMST on, which pulls current from VP into VN.
* Once the core runs, XMNX pulls X low and the pull-up, gated by VC, drops to about 30 nA.
XMPU1 PU VC VDDA VDDA sg13_lv_pmos w=0.15u l=20u ; weak pull-up, a 20th of XMNX
XMPU2 X VC PU VDDA sg13_lv_pmos w=0.15u l=20u ; in series with XMPU1
XCX X VDDA cap_cmim w=6u l=6u
XMNX X VN VSS VSS sg13_lv_nmos w=2.5u l=2u ; half of XMN1, about 1 uA
XMST VP X VN VSS sg13_lv_nmos w=1u l=0.5u ; start-up branch, off by 0.2 V once X is low
.ends bias
