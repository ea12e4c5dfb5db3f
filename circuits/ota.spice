* integrator ota
.subckt ota INP INN OUTP OUTN VCM IB VDDA VSS

* bias diode for the 5 uA from IB
XMB IB IB VSS VSS sg13_lv_nmos w=3u l=2u ; gm/ID 13 at L 2u, matches the mirrors

* input pair and tail
XM1 FIRSTP INP TAIL VSS sg13_lv_nmos w=125u l=8u ng=25 ; 1000 um2 for flicker, L 8u for gain, gm/ID 17 at 20 uA
XM2 FIRSTN INN TAIL VSS sg13_lv_nmos w=125u l=8u ng=25 ; 1000 um2 for flicker, L 8u for gain, gm/ID 17 at 20 uA
XM3 TAIL IB VSS VSS sg13_lv_nmos w=24u l=2u ng=8 ; 40 uA, 8 fingers of the diode

* Bias the fixed loads from a 1/8 copy of the input stage with its own tail. The loads then
* carry 5/6 of the pair's current and follow it when the inputs fall and both tails collapse,
* so the pair wins and no railed state holds the outputs low. With the inputs high the copy
* keeps its full current, the loads win and the outputs cannot stay high either.
XMR1 PBIAS INP RTAIL VSS sg13_lv_nmos w=15.6u l=8u ng=4 ; 2.5 uA, pair device / 8
XMR2 PBIAS INN RTAIL VSS sg13_lv_nmos w=15.6u l=8u ng=4 ; 2.5 uA, pair device / 8
XMRT RTAIL IB VSS VSS sg13_lv_nmos w=3u l=2u ; 5 uA, one finger of the tail
XMBP PBIAS PBIAS VDDA VDDA sg13_lv_pmos w=27u l=16u ng=6 ; 5 uA, fixed loads are 3.3 copies

* fixed first-stage loads
XM4 FIRSTP PBIAS VDDA VDDA sg13_lv_pmos w=90u l=16u ng=20 ; 16.7 uA, gm/ID 7.5 and 1440 um2 keep flicker low
XM5 FIRSTN PBIAS VDDA VDDA sg13_lv_pmos w=90u l=16u ng=20 ; 16.7 uA, gm/ID 7.5 and 1440 um2 keep flicker low

* common-mode share of the loads, gates from the common-mode amplifier
XM15 FIRSTP CMCTL VDDA VDDA sg13_lv_pmos w=5u l=4u ; 3.3 uA of 0 to 10, gm/ID 8 and 20 um2 for flicker
XM16 FIRSTN CMCTL VDDA VDDA sg13_lv_pmos w=5u l=4u ; 3.3 uA of 0 to 10, gm/ID 8 and 20 um2 for flicker

* output stage
XM6 OUTP FIRSTP VDDA VDDA sg13_lv_pmos w=140u l=0.5u ng=28 ; 50 uA, gm/ID 20 for gain and headroom at 0.9 V out, ss
XM7 OUTN FIRSTN VDDA VDDA sg13_lv_pmos w=140u l=0.5u ng=28 ; 50 uA, gm/ID 20 for gain and headroom at 0.9 V out, ss
XM8 OUTP IB VSS VSS sg13_lv_nmos w=27u l=2u ng=9 ; 50 uA sink, 9 diodes at VDS 0.6
XM9 OUTN IB VSS VSS sg13_lv_nmos w=27u l=2u ng=9 ; 50 uA sink, 9 diodes at VDS 0.6

* miller compensation with nulling resistors
XRZP FIRSTP ZP VSS rsil w=0.5u l=400u
XRZN FIRSTN ZN VSS rsil w=0.5u l=400u
XCCP OUTP ZP cap_cmim w=40.77u l=40.77u
XCCN OUTN ZN cap_cmim w=40.77u l=40.77u

* common-mode sense
XRSP OUTP CMSENSE VSS rsil w=0.5u l=11141u
XRSN OUTN CMSENSE VSS rsil w=0.5u l=11141u
XCSP OUTP CMSENSE cap_cmim w=31.6u l=31.6u
XCSN OUTN CMSENSE cap_cmim w=31.6u l=31.6u

* Amplify the common-mode error. The pair is split 3 to 7 so that the share of the loads
* idles at 3 uA and can still rise to the whole 10 uA when the outputs are high.
XM10 CMCTL CMSENSE CMTAIL VSS sg13_lv_nmos w=4u l=1u ; 3 uA, gm/ID 20
XM11 CMREF VCM CMTAIL VSS sg13_lv_nmos w=9u l=1u ng=2 ; 7 uA, gm/ID 20
XM12 CMTAIL IB VSS VSS sg13_lv_nmos w=6u l=2u ng=2 ; 10 uA
XM13 CMCTL CMCTL VDDA VDDA sg13_lv_pmos w=5u l=4u ; 3 uA, one copy of each share
XM14 CMREF CMREF VDDA VDDA sg13_lv_pmos w=12u l=4u ng=3 ; 7 uA, same density as XM13

* wire estimates
CWFP FIRSTP VSS 10f
CWFN FIRSTN VSS 10f
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends ota
