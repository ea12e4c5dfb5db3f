* fast dac
.subckt dac_fast B BB FBP FBN MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS cff1=1.263p cff0=0.996p
* Rfast and Cff of each mode are the calculator's, from `make pulses` at tt: a2 2.482 and
* a3 1.684 in the 40 kHz mode, a2 2.147 and a3 1.328 in the 10 kHz mode. The pulses
* include the integrators' settling (lags of 0.16 T and 0.27 T in the 40 kHz mode), and
* the 10 kHz Rfast is 0.16 T late on its own. Rfast scales with each mode's Rint2.

* mode select
XMPM MODEB MODE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XMNM MODEB MODE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* 40 kHz legs, 48.7 k and cff1 a side
XP1 BB MODE MODEB FBP TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS dac_fast_leg
+ seg=903.1u cnom={cff1}
XN1 B MODE MODEB FBN TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS dac_fast_leg
+ seg=903.1u cnom={cff1}

* 10 kHz legs, 240.6 k and cff0 a side
XP0 BB MODEB MODE FBP TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS dac_fast_leg
+ seg=4466u cnom={cff0}
XN0 B MODEB MODE FBN TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS dac_fast_leg
+ seg=4466u cnom={cff0}
.ends dac_fast

* One leg drives its Rfast and Cff bank from the reference end. DRIVEB high takes
* the leg to VREFP, low to VREFN, and a deselected leg leaves both switches off.
.subckt dac_fast_leg DRIVEB ON OFF FB TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS
+ seg=1168.6u cnom=0.66p

* gate the switches with the mode
XGP DRIVEB ON PG VDDA VSS dac_fast_nand2
XGN DRIVEB OFF NG VDDA VSS dac_fast_nor2

* Size the reference switches for the Cff edge. With its source at VREFN the NMOS has
* about 0.1 V of overdrive at ss, 1.08 V, 0 C and slews Cff, and 40 um brings the level
* within about 1.1 ns of the falling clock edge there. Either switch is then under 0.3%
* of 63 k. The 10 kHz legs use the same switches.
XMP REF PG VREFP VDDA sg13_lv_pmos w=40u l=0.13u ng=8
XMN REF NG VREFN VSS sg13_lv_nmos w=40u l=0.13u ng=8

* Rfast in four segments
XR1 REF R1 VSS rsil w=0.5u l={seg}
XR2 R1 R2 VSS rsil w=0.5u l={seg}
XR3 R2 R3 VSS rsil w=0.5u l={seg}
XR4 R3 FB VSS rsil w=0.5u l={seg}

* Cff with its bottom plate on the driven end
XC FB REF TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS dac_fast_bank cnom={cnom}
.ends dac_fast_leg

* Cff bank, cnom * 1.096^code / 1.413
.subckt dac_fast_bank FB REF TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS cnom=0.66p
XC0 FB REF dac_fast_cap c={cnom / 1.413}
XL1 FB REF TH1 THB1 VDDA VSS dac_fast_trim c={cnom / 1.413 * 0.096}
XL2 FB REF TH2 THB2 VDDA VSS dac_fast_trim c={cnom / 1.413 * 0.096 * 1.096}
XL3 FB REF TH3 THB3 VDDA VSS dac_fast_trim c={cnom / 1.413 * 0.096 * pow(1.096, 2)}
XL4 FB REF TH4 THB4 VDDA VSS dac_fast_trim c={cnom / 1.413 * 0.096 * pow(1.096, 3)}
XL5 FB REF TH5 THB5 VDDA VSS dac_fast_trim c={cnom / 1.413 * 0.096 * pow(1.096, 4)}
XL6 FB REF TH6 THB6 VDDA VSS dac_fast_trim c={cnom / 1.413 * 0.096 * pow(1.096, 5)}
XL7 FB REF TH7 THB7 VDDA VSS dac_fast_trim c={cnom / 1.413 * 0.096 * pow(1.096, 6)}
.ends dac_fast_bank

* Switch each trim leg at its driven plate, which sits at a reference, never at mid-rail.
* 2 um keeps the largest leg's time constant near 0.3 ns at ss.
.subckt dac_fast_trim FB REF TH THB VDDA VSS c=50f
XMN REF TH PLATE VSS sg13_lv_nmos w=2u l=0.13u
XMP REF THB PLATE VDDA sg13_lv_pmos w=2u l=0.13u
XC FB PLATE dac_fast_cap c={c}
.ends dac_fast_trim

* square cmim with 1.5 fF/um2 and 40 aF/um of edge
.subckt dac_fast_cap PLUS MINUS c=50f
XC PLUS MINUS cap_cmim w={(sqrt(0.0256 + 6e15 * c) - 0.16) / 3 * 1u} l={(sqrt(0.0256 + 6e15 * c) - 0.16) / 3 * 1u}
.ends dac_fast_cap

* switch gate drivers, sized for the 40 um switches
.subckt dac_fast_nand2 A B Y VDDA VSS
XMPA Y A VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMPB Y B VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMNA Y A X VSS sg13_lv_nmos w=4u l=0.13u
XMNB X B VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends dac_fast_nand2

* A switches, so its PMOS sits at the output where the stack node is already high
.subckt dac_fast_nor2 A B Y VDDA VSS
XMPB X B VDDA VDDA sg13_lv_pmos w=12u l=0.13u
XMPA Y A X VDDA sg13_lv_pmos w=12u l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends dac_fast_nor2
