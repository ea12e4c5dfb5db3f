* strongarm comparator
.subckt strongarm INP INN CK OUTP OUTN VDDA VSS

* Keep the input pair and tail small and at minimum length. 2 um resolves 1 mV in
* 1.9 ns at ss, 1.08 V, 0 C (4.3 ns drawn) and kicks the inputs by 0.4 to 1.9 mV
* through 300 Ohm.
XM0 TAIL CK VSS VSS sg13_lv_nmos w=2u l=0.13u
XM1 XN INP TAIL VSS sg13_lv_nmos w=2u l=0.13u
XM2 XP INN TAIL VSS sg13_lv_nmos w=2u l=0.13u

* Cross-coupled latch, OUTP ends high when INP > INN. 3 um, because the drawn outputs
* carry about 20 fF of wiring each and the regeneration time is that over gm.
XM3 OUTN OUTP XN VSS sg13_lv_nmos w=3u l=0.13u
XM4 OUTP OUTN XP VSS sg13_lv_nmos w=3u l=0.13u
XM5 OUTN OUTP VDDA VDDA sg13_lv_pmos w=3u l=0.13u
XM6 OUTP OUTN VDDA VDDA sg13_lv_pmos w=3u l=0.13u

* reset every internal node while CK is low, small because the low phase is 49 ns
XM7 XN CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XM8 XP CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XM9 OUTN CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XM10 OUTP CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
.ends strongarm
