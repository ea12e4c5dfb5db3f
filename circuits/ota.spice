* integrator ota
.subckt ota INP INN OUTP OUTN VCM IB THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS

* Scale the bias diode with the trim code. Leg k's source is THBk, which is low for
* codes k and up, so the diode grows from 10 to 23 fingers and every mirror below
* carries 1.6 to 0.7 times its code-4 current. The amplifier's bandwidth then follows
* the trimmed integrating capacitors, as the beta multiplier makes it follow 1/R.
XMB IB IB VSS VSS sg13_lv_nmos w=10u l=2u ng=10 ; 1u/2u unit finger of every mirror, 0.31 uA each at code 4
XMT1 IB IB THB1 VSS sg13_lv_nmos w=1u l=2u ng=1 ; legs for steps of about 1.13 a code
XMT2 IB IB THB2 VSS sg13_lv_nmos w=2u l=2u ng=2
XMT3 IB IB THB3 VSS sg13_lv_nmos w=1u l=2u ng=1
XMT4 IB IB THB4 VSS sg13_lv_nmos w=2u l=2u ng=2
XMT5 IB IB THB5 VSS sg13_lv_nmos w=2u l=2u ng=2
XMT6 IB IB THB6 VSS sg13_lv_nmos w=2u l=2u ng=2
XMT7 IB IB THB7 VSS sg13_lv_nmos w=3u l=2u ng=3

* input pair, its whole tail steered by the common-mode amplifier
XM1 FIRSTP INP TAIL VSS sg13_lv_nmos w=250u l=4u ng=10 ; 1000 um2 for flicker, gm/ID 25 at 21 uA
XM2 FIRSTN INN TAIL VSS sg13_lv_nmos w=250u l=4u ng=10 ; 1000 um2 for flicker, gm/ID 25 at 21 uA
XM17 TAIL CMCTL VSS VSS sg13_lv_nmos w=15u l=2u ng=15 ; 7.5 times XM16, the loads' 42 uA at balance

* first-stage loads and their replica
XM4 FIRSTP LB VDDA VDDA sg13_lv_pmos w=120u l=12u ng=12 ; 1440 um2 for flicker, gm/ID 8 at 21 uA
XM5 FIRSTN LB VDDA VDDA sg13_lv_pmos w=120u l=12u ng=12 ; 1440 um2 for flicker, gm/ID 8 at 21 uA
XMR1 LB LB VDDA VDDA sg13_lv_pmos w=30u l=12u ng=3 ; a quarter of a load
XMR2 LB VCM RT VSS sg13_lv_nmos w=8u l=1u ; holds RT near the tail voltage
XMR3 RT IB VSS VSS sg13_lv_nmos w=16u l=2u ng=16 ; 5 uA, four times it in each load

* output stage, its sinks steered by the common-mode amplifier
XM6 OUTP FIRSTP VDDA VDDA sg13_lv_pmos w=60u l=0.5u ng=12 ; gm/ID 15 at 50 uA, its VSG is the loads' VSD
XM7 OUTN FIRSTN VDDA VDDA sg13_lv_pmos w=60u l=0.5u ng=12 ; gm/ID 15 at 50 uA, its VSG is the loads' VSD
XM8 OUTP CMD VSS VSS sg13_lv_nmos w=16u l=2u ng=16 ; 8 times XM19, vdsat 0.2 V leaves 0.3 V of swing
XM9 OUTN CMD VSS VSS sg13_lv_nmos w=16u l=2u ng=16 ; 8 times XM19, vdsat 0.2 V leaves 0.3 V of swing

* miller compensation with nulling resistors
XRZP FIRSTP ZP VSS rsil w=0.5u l=300u ; 4.2 kOhm, zero near the second pole at codes 0 and 7
XRZN FIRSTN ZN VSS rsil w=0.5u l=300u
XCCP OUTP ZP cap_cmim w=44u l=44u ; 2.9 pF, int1 crosses at 13 MHz at code 4
XCCN OUTN ZN cap_cmim w=44u l=44u

* common-mode sense
XRSP OUTP CMSENSE VSS rsil w=0.5u l=11141u ; 156 kOhm, four times the output resistance
XRSN OUTN CMSENSE VSS rsil w=0.5u l=11141u
XCSP OUTP CMSENSE cap_cmim w=25.8u l=25.8u ; 1 pF across the sense lag
XCSN OUTN CMSENSE cap_cmim w=25.8u l=25.8u

* Compare the sensed common mode with VCM. The VCM side feeds the tail share and the
* sense side feeds the output sinks, so a low output common mode turns the sinks off
* and a high one turns the pair off, and no state with the outputs at a rail holds.
XM10 CMB CMSENSE CMTAIL VSS sg13_lv_nmos w=32u l=2u ng=2 ; gm/ID 22 at 5.6 uA, 64 um2 for 0.5 mV offset
XM11 CMA VCM CMTAIL VSS sg13_lv_nmos w=32u l=2u ng=2 ; matches XM10
XM12 CMTAIL IB VSS VSS sg13_lv_nmos w=32u l=2u ng=32 ; 10 uA, so the mirrors below need only 7.5 and 8 to 1
XM13 CMB CMB VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 ; short, keeps the pole near 100 MHz
XM14 CMA CMA VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 ; matches XM13
XM15 CMCTL CMA VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 ; copy of XM14
XM16 CMCTL CMCTL VSS VSS sg13_lv_nmos w=2u l=2u ng=2 ; two fingers of XM17, 2% current match
XM18 CMD CMB VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 ; copy of XM13
XM19 CMD CMD VSS VSS sg13_lv_nmos w=2u l=2u ng=2 ; two fingers of the sinks

* wire estimates
CWFP FIRSTP VSS 10f
CWFN FIRSTN VSS 10f
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends ota
