* integrator ota
.subckt ota INP INN OUTP OUTN VCM IB VDDA VSS

* bias diode for the 5 uA from IB
XMB IB IB VSS VSS sg13_lv_nmos w=3u l=2u ; gm/ID 13 at L 2u, matches the mirrors

* input pair and tail
XM1 FIRSTP INP TAIL VSS sg13_lv_nmos w=125u l=8u ng=5 ; 1000 um2 for flicker, L 8u for gain, gm/ID 24
XM2 FIRSTN INN TAIL VSS sg13_lv_nmos w=125u l=8u ng=5 ; 1000 um2 for flicker, L 8u for gain, gm/ID 24
XM3 TAIL IB VSS VSS sg13_lv_nmos w=24u l=2u ng=8 ; 40 uA, 8 fingers of the diode

* first-stage loads, gates from the common-mode amplifier
XM4 FIRSTP CMCTL VDDA VDDA sg13_lv_pmos w=12u l=0.5u ng=4 ; 20 uA, gm/ID 12 keeps the control node fast
XM5 FIRSTN CMCTL VDDA VDDA sg13_lv_pmos w=12u l=0.5u ng=4 ; 20 uA, gm/ID 12 keeps the control node fast

* output stage
XM6 OUTP FIRSTP VDDA VDDA sg13_lv_pmos w=140u l=0.5u ng=8 ; 50 uA, gm/ID 20 for gain and headroom at 0.9 V out, ss
XM7 OUTN FIRSTN VDDA VDDA sg13_lv_pmos w=140u l=0.5u ng=8 ; 50 uA, gm/ID 20 for gain and headroom at 0.9 V out, ss
XM8 OUTP IB VSS VSS sg13_lv_nmos w=30u l=2u ng=10 ; 50 uA sink, 10 fingers of the diode
XM9 OUTN IB VSS VSS sg13_lv_nmos w=30u l=2u ng=10 ; 50 uA sink, 10 fingers of the diode

* miller compensation with nulling resistors
XRZP FIRSTP ZP VSS rsil w=0.5u l=236.4u
XRZN FIRSTN ZN VSS rsil w=0.5u l=236.4u
XCCP OUTP ZP cap_cmim w=40.77u l=40.77u
XCCN OUTN ZN cap_cmim w=40.77u l=40.77u

* common-mode sense
XRSP OUTP CMSENSE VSS rsil w=0.5u l=11141u
XRSN OUTN CMSENSE VSS rsil w=0.5u l=11141u
XCSP OUTP CMSENSE cap_cmim w=18.2u l=18.2u
XCSN OUTN CMSENSE cap_cmim w=18.2u l=18.2u

* common-mode amplifier, its diode sets the first-stage loads
XM10 CMCTL CMSENSE CMTAIL VSS sg13_lv_nmos w=6.5u l=1u ; gm/ID 20 at 5 uA
XM11 CMREF VCM CMTAIL VSS sg13_lv_nmos w=6.5u l=1u ; gm/ID 20 at 5 uA
XM12 CMTAIL IB VSS VSS sg13_lv_nmos w=6u l=2u ng=2 ; 10 uA
XM13 CMCTL CMCTL VDDA VDDA sg13_lv_pmos w=3u l=0.5u ; 5 uA, a quarter of each load
XM14 CMREF CMREF VDDA VDDA sg13_lv_pmos w=3u l=0.5u ; matches the drain of XM10

* wire estimates
CWFP FIRSTP VSS 10f
CWFN FIRSTN VSS 10f
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends ota
