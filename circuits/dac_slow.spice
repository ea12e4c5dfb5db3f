* dac_slow
.subckt dac_slow B BB VREFP VREFN OUTP OUTN MODE VDDA VSS

* mode select
XIM MODE MODEB VDDA VSS dac_slow_inv

* Each leg is four equal rsil segments, so that its substrate capacitance is spread
* along it as drawn. The 40 kHz segments stay under the 1 mm that the kit's rsil PCell
* draws; the 10 kHz ones (2.4 mm) must be split further when the DAC is drawn.

* 40 kHz legs, Rin's 40 kHz leg over a1 = 1.007 (make pulses at tt). At tt the four
* segments give 30.11 kOhm and the switches a mean of 43 Ohm, 30.15 kOhm against
* 30.42 kOhm / 1.007 = 30.21 kOhm.

* The switches are sized for supply rejection as well as resistance. The NMOS
* resistance falls with VDDA and the PMOS one rises through its body, so at these widths
* the two nearly cancel in the differential current. Fingers stay at 5 um, because for
* a single finger tens of um wide the kit model is far off (30 times, PMOS at 60 um).
XCP1 B BB MODE NGP1 PGP1 VDDA VSS dac_slow_ctrl
XSNP1 VREFN NGP1 EP1 VSS sg13_lv_nmos w=360u l=0.13u ng=72 ; 13 Ohm at ss, 1.08 V, 0 C
XSPP1 VREFP PGP1 EP1 VDDA sg13_lv_pmos w=60u l=0.13u ng=12 ; 105 Ohm at ss, 1.08 V, 0 C, 0.34%
XRP1A EP1 P1A VSS rsil w=0.5u l=557.8u
XRP1B P1A P1B VSS rsil w=0.5u l=557.8u
XRP1C P1B P1C VSS rsil w=0.5u l=557.8u
XRP1D P1C OUTP VSS rsil w=0.5u l=557.8u

XCN1 BB B MODE NGN1 PGN1 VDDA VSS dac_slow_ctrl
XSNN1 VREFN NGN1 EN1 VSS sg13_lv_nmos w=360u l=0.13u ng=72 ; 13 Ohm at ss, 1.08 V, 0 C
XSPN1 VREFP PGN1 EN1 VDDA sg13_lv_pmos w=60u l=0.13u ng=12 ; 105 Ohm at ss, 1.08 V, 0 C, 0.34%
XRN1A EN1 N1A VSS rsil w=0.5u l=557.8u
XRN1B N1A N1B VSS rsil w=0.5u l=557.8u
XRN1C N1B N1C VSS rsil w=0.5u l=557.8u
XRN1D N1C OUTN VSS rsil w=0.5u l=557.8u

* 10 kHz legs, matched to Rin's 10 kHz leg (a1 = 1). At tt the four segments give
* 127.85 kOhm and the switches a mean of 0.17 kOhm, 128.02 kOhm against 128.1 kOhm.
XCP0 B BB MODEB NGP0 PGP0 VDDA VSS dac_slow_ctrl
XSNP0 VREFN NGP0 EP0 VSS sg13_lv_nmos w=90u l=0.13u ng=18 ; a quarter of the 31 kOhm leg's
XSPP0 VREFP PGP0 EP0 VDDA sg13_lv_pmos w=15u l=0.13u ng=3 ; a quarter of the 31 kOhm leg's
XRP0A EP0 P0A VSS rsil w=0.5u l=2373u
XRP0B P0A P0B VSS rsil w=0.5u l=2373u
XRP0C P0B P0C VSS rsil w=0.5u l=2373u
XRP0D P0C OUTP VSS rsil w=0.5u l=2373u

XCN0 BB B MODEB NGN0 PGN0 VDDA VSS dac_slow_ctrl
XSNN0 VREFN NGN0 EN0 VSS sg13_lv_nmos w=90u l=0.13u ng=18 ; a quarter of the 31 kOhm leg's
XSPN0 VREFP PGN0 EN0 VDDA sg13_lv_pmos w=15u l=0.13u ng=3 ; a quarter of the 31 kOhm leg's
XRN0A EN0 N0A VSS rsil w=0.5u l=2373u
XRN0B N0A N0B VSS rsil w=0.5u l=2373u
XRN0C N0B N0C VSS rsil w=0.5u l=2373u
XRN0D N0C OUTN VSS rsil w=0.5u l=2373u
.ends dac_slow

* Leg control. DN connects the leg to VREFN and UP to VREFP while SEL is high. Each
* switch gate is fed back into the other side's gate, so a switch turns on only once
* the other is off and VREFP never sees VREFN.
.subckt dac_slow_ctrl DN UP SEL NG PG VDDA VSS
XND DN SEL PG NGX VDDA VSS dac_slow_nand3
XMPN NG NGX VDDA VDDA sg13_lv_pmos w=8u l=0.13u ; 0.45 pF of NMOS switch gate
XMNN NG NGX VSS VSS sg13_lv_nmos w=4u l=0.13u ; half of XMPN
XIN NG NGB VDDA VSS dac_slow_inv
XNU UP SEL NGB PGX VDDA VSS dac_slow_nand3
XIU PGX PGB VDDA VSS dac_slow_inv
XMPP PG PGB VDDA VDDA sg13_lv_pmos w=3u l=0.13u ; 0.1 pF of PMOS switch gate
XMNP PG PGB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; half of XMPP
.ends dac_slow_ctrl

* gates, minimum length, PMOS twice as wide for equal edges
.subckt dac_slow_inv A Y VDDA VSS
XMP Y A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends dac_slow_inv

.subckt dac_slow_nand3 A B C Y VDDA VSS
XMPA Y A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMPB Y B VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMPC Y C VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMNA Y A X1 VSS sg13_lv_nmos w=1.5u l=0.13u
XMNB X1 B X2 VSS sg13_lv_nmos w=1.5u l=0.13u
XMNC X2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends dac_slow_nand3
