* integrator ota
.subckt ota INP INN OUTP OUTN VCM IB VDDA VSS

* bias diode for the 5 uA from IB
XMB IB IB VSS VSS sg13_lv_nmos w=3u l=2u ; gm/ID 13 at L 2u, matches the mirrors

* input pair and tail
XM1 FIRSTP INP TAIL VSS sg13_lv_nmos w=125u l=8u ng=25 ; 1000 um2 for flicker, L 8u for gain, gm/ID 17 at 20 uA
XM2 FIRSTN INN TAIL VSS sg13_lv_nmos w=125u l=8u ng=25 ; 1000 um2 for flicker, L 8u for gain, gm/ID 17 at 20 uA
XM3 TAIL IB VSS VSS sg13_lv_nmos w=24u l=2u ng=6 ; 43 uA, pair and replicas, 8 diodes at VDS 0.3

* Copy the pair's current into the load bias with a replica on the same tail. The fixed
* loads then carry 3/4 of whatever the pair conducts, so a railed state with the pair off
* also turns them off and the pair pulls the first stage down. Replica noise is common mode.
XMR1 PBIAS INP TAIL VSS sg13_lv_nmos w=10u l=8u ng=2 ; 1.6 uA, an eighth of a pair device
XMR2 PBIAS INN TAIL VSS sg13_lv_nmos w=10u l=8u ng=2 ; 1.6 uA, an eighth of a pair device
XMBP PBIAS PBIAS VDDA VDDA sg13_lv_pmos w=17.6u l=16u ng=4 ; 3 uA, fixed loads are 5.1 copies

* fixed first-stage loads
XM4 FIRSTP PBIAS VDDA VDDA sg13_lv_pmos w=90u l=16u ng=18 ; 15 uA, gm/ID 7.5 and 1440 um2 keep flicker low
XM5 FIRSTN PBIAS VDDA VDDA sg13_lv_pmos w=90u l=16u ng=18 ; 15 uA, gm/ID 7.5 and 1440 um2 keep flicker low

* common-mode share of the loads, gates from the common-mode amplifier
XM15 FIRSTP CMCTL VDDA VDDA sg13_lv_pmos w=10u l=5u ng=2 ; 5 uA of 0 to 10, gm/ID 8 and 50 um2 for flicker
XM16 FIRSTN CMCTL VDDA VDDA sg13_lv_pmos w=10u l=5u ng=2 ; 5 uA of 0 to 10, gm/ID 8 and 50 um2 for flicker

* output stage
XM6 OUTP FIRSTP VDDA VDDA sg13_lv_pmos w=140u l=0.5u ng=28 ; 50 uA, gm/ID 20 for gain and headroom at 0.9 V out, ss
XM7 OUTN FIRSTN VDDA VDDA sg13_lv_pmos w=140u l=0.5u ng=28 ; 50 uA, gm/ID 20 for gain and headroom at 0.9 V out, ss
XM8 OUTP IB VSS VSS sg13_lv_nmos w=27u l=2u ng=9 ; 50 uA sink, 9 diodes at VDS 0.6
XM9 OUTN IB VSS VSS sg13_lv_nmos w=27u l=2u ng=9 ; 50 uA sink, 9 diodes at VDS 0.6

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

* common-mode amplifier, its diode sets the common-mode share of the loads
XM10 CMCTL CMSENSE CMTAIL VSS sg13_lv_nmos w=6.5u l=1u ; gm/ID 20 at 5 uA
XM11 CMREF VCM CMTAIL VSS sg13_lv_nmos w=6.5u l=1u ; gm/ID 20 at 5 uA
XM12 CMTAIL IB VSS VSS sg13_lv_nmos w=6u l=2u ng=2 ; 10 uA
XM13 CMCTL CMCTL VDDA VDDA sg13_lv_pmos w=10u l=5u ng=2 ; 5 uA, one copy of each share
XM14 CMREF CMREF VDDA VDDA sg13_lv_pmos w=10u l=5u ng=2 ; matches the drain of XM10

* wire estimates
CWFP FIRSTP VSS 10f
CWFN FIRSTN VSS 10f
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends ota
