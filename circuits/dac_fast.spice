* fast dac
.subckt dac_fast B BB FBP FBN MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS cff1=1.119p cff0=0.977p
* Rfast and Cff of each mode are the calculator's, from `make pulses` at tt on the
* extracted core (run of 2026-12-21, trim code 4 in both modes): a2 2.378 and a3 1.491
* in the 40 kHz mode, a2 2.123 and a3 1.303 in the 10 kHz mode. The pulses include the
* integrators' settling (lags of 0.115 T and 0.200 T in the 40 kHz mode, 0.030 T and
* 0.040 T in the 10 kHz mode). The 40 kHz copies started at VCM, because their
* operating point did not converge. Rfast scales with each mode's Rint2.
* layout/core.py reads cff1, cff0, the seg values and the segment and unit counts below.

* mode select
XMPM MODEB MODE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMNM MODEB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Enable the switches of a mode's P and N legs from one pair of gate lines, so that the
* end that rises and the end that falls switch on the same gate edges. Hn/HBn take the P
* leg to VREFP and the N leg to VREFN, Ln/LBn the other way round.
XH1 B MODEB H1 VDDA VSS dac_fast_nor2
XHB1 BB MODE HB1 VDDA VSS dac_fast_nand2
XL1 BB MODEB L1 VDDA VSS dac_fast_nor2
XLB1 B MODE LB1 VDDA VSS dac_fast_nand2
XH0 B MODE H0 VDDA VSS dac_fast_nor2
XHB0 BB MODEB HB0 VDDA VSS dac_fast_nand2
XL0 BB MODE L0 VDDA VSS dac_fast_nor2
XLB0 B MODEB LB0 VDDA VSS dac_fast_nand2

* 40 kHz legs, 50.8 k and cff1 a side
XP1 H1 HB1 L1 LB1 FBP TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS dac_fast_leg1
+ seg=941.7u cnom={cff1}
XN1 L1 LB1 H1 HB1 FBN TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS dac_fast_leg1
+ seg=941.7u cnom={cff1}

* 10 kHz legs, 243.3 k and cff0 a side
XP0 H0 HB0 L0 LB0 FBP TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS dac_fast_leg0
+ seg=903.3u cnom={cff0}
XN0 L0 LB0 H0 HB0 FBN TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS dac_fast_leg0
+ seg=903.3u cnom={cff0}
.ends dac_fast

* One leg drives its Rfast and Cff bank from the reference end. HI takes it to VREFP,
* LO to VREFN, and a deselected leg has both switches off. Rfast is four quarters (R1 to
* R3 between them), each of segments no longer than the rsil PCell's 1 mm.
.subckt dac_fast_leg1 HI HIB LO LOB FB TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS
+ seg=941.7u cnom=1.119p
XS HI HIB LO LOB REF VREFP VREFN VDDA VSS dac_fast_switch
XR1 REF R1 VSS dac_fast_quarter1 seg={seg}
XR2 R1 R2 VSS dac_fast_quarter1 seg={seg}
XR3 R2 R3 VSS dac_fast_quarter1 seg={seg}
XR4 R3 FB VSS dac_fast_quarter1 seg={seg}
XC FB REF TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS dac_fast_bank cnom={cnom}
.ends dac_fast_leg1

.subckt dac_fast_leg0 HI HIB LO LOB FB TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS
+ seg=903.3u cnom=0.977p
XS HI HIB LO LOB REF VREFP VREFN VDDA VSS dac_fast_switch
XR1 REF R1 VSS dac_fast_quarter0 seg={seg}
XR2 R1 R2 VSS dac_fast_quarter0 seg={seg}
XR3 R2 R3 VSS dac_fast_quarter0 seg={seg}
XR4 R3 FB VSS dac_fast_quarter0 seg={seg}
XC FB REF TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS dac_fast_bank cnom={cnom}
.ends dac_fast_leg0

* quarter of a 40 kHz leg
.subckt dac_fast_quarter1 A B VSS seg=941.7u
XR1 A B VSS rsil w=0.5u l={seg}
.ends dac_fast_quarter1

* quarter of a 10 kHz leg
.subckt dac_fast_quarter0 A B VSS seg=903.3u
XR1 A M1 VSS rsil w=0.5u l={seg}
XR2 M1 M2 VSS rsil w=0.5u l={seg}
XR3 M2 M3 VSS rsil w=0.5u l={seg}
XR4 M3 M4 VSS rsil w=0.5u l={seg}
XR5 M4 B VSS rsil w=0.5u l={seg}
.ends dac_fast_quarter0

* Each reference switch is a transmission gate. At the start of an edge the rising end's
* gate and the falling end's gate see the same voltages, so they start alike. The ends
* still part later, because the NMOS that passes VREFN has about 0.1 V of overdrive at
* ss, 1.08 V, 0 C and 0.5 V at ff, 1.32 V, where the PMOS keeps about 0.3 V. The PMOS is
* 1.25 times the NMOS, which splits that spread between the slow and fast corners.
.subckt dac_fast_switch HI HIB LO LOB REF VREFP VREFN VDDA VSS
XMHN VREFP HI REF VSS sg13_lv_nmos w=40u l=0.13u ng=8 ; 5 um fingers, the level within 1.0 ns at slow
XMHP VREFP HIB REF VDDA sg13_lv_pmos w=50u l=0.13u ng=10
XMLN VREFN LO REF VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMLP VREFN LOB REF VDDA sg13_lv_pmos w=50u l=0.13u ng=10
.ends dac_fast_switch

* Cff bank from equal units of cnom / 55.886: 39 at the base and thermometer legs of 4 4 5 5
* 6 6 7, which hold Cff/C2 within 0.34% at every code of the second integrator's bank
* (scripts/trim_legs.py picks the fewest units within 0.35%). The unit is a square cmim of
* 1.5 fF/um2 and 40 aF/um of edge.
.subckt dac_fast_bank FB REF TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS cnom=0.66p
.param side = {(sqrt(0.0256 + 6e15 * cnom / 55.886) - 0.16) / 3 * 1u}
XC0 FB REF cap_cmim w={side} l={side} m=39
XL1 FB REF TH1 THB1 VDDA VSS dac_fast_trim side={side} units=4
XL2 FB REF TH2 THB2 VDDA VSS dac_fast_trim side={side} units=4
XL3 FB REF TH3 THB3 VDDA VSS dac_fast_trim side={side} units=5
XL4 FB REF TH4 THB4 VDDA VSS dac_fast_trim side={side} units=5
XL5 FB REF TH5 THB5 VDDA VSS dac_fast_trim side={side} units=6
XL6 FB REF TH6 THB6 VDDA VSS dac_fast_trim side={side} units=6
XL7 FB REF TH7 THB7 VDDA VSS dac_fast_trim side={side} units=7
.ends dac_fast_bank

* Switch each trim leg at its driven plate, which sits at a reference, never at mid-rail.
* 2 um keeps the largest leg's time constant near 0.3 ns at ss.
.subckt dac_fast_trim FB REF TH THB VDDA VSS side=4u units=1
XMN REF TH PLATE VSS sg13_lv_nmos w=2u l=0.13u
XMP REF THB PLATE VDDA sg13_lv_pmos w=2u l=0.13u
XC FB PLATE cap_cmim w={side} l={side} m={units}
.ends dac_fast_trim

* H gate, drives the 40 um NMOS of two switches
.subckt dac_fast_nor2 A B Y VDDA VSS
XMPB X B VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XMPA Y A X VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XMNA Y A VSS VSS sg13_lv_nmos w=4u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends dac_fast_nor2

* HB gate, drives the 50 um PMOS of two switches
.subckt dac_fast_nand2 A B Y VDDA VSS
XMPA Y A VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XMPB Y B VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2
XMNA Y A X VSS sg13_lv_nmos w=12u l=0.13u ng=3
XMNB X B VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3
.ends dac_fast_nand2
