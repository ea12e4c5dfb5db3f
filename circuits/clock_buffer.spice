* clock buffer
.subckt clock_buffer CLK CK CKB VDDA VSS

* square up the pad clock, 3 um of gate on the pin to drive the 6 um second stage
XMP1 CLKN CLK VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMN1 CLKN CLK VSS VSS sg13_lv_nmos w=1u l=0.13u

* drive the comparator tail and resets and the flop, about 30 fF of gates and 60 fF of
* drawn wiring
XMP2 CK CLKN VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2
XMN2 CK CLKN VSS VSS sg13_lv_nmos w=3u l=0.13u

* Derive the flop's complement from CK. The one-gate overlap at the falling edge is
* harmless because D has been stable for 40 ns by then.
XMP3 CKB CK VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMN3 CKB CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends clock_buffer
