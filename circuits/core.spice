* quantizer core
.subckt core QINP QINN CLK Q D B BB FBP FBN BS MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VDDD VSS

XCLK CLK CK CKB VDDA VSS clock_buffer

* decide on the rising edge, hold through reset
XCMP QINP QINN CK OUTP OUTN VDDA VSS strongarm
XLAT OUTN OUTP Q VDDA VSS sr_latch

* retime on the falling edge
XFF D CK CKB B BB VDDA VSS retime_flop

XDAC B BB FBP FBN MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VSS dac_fast

XBS B BS VDDD VSS bitstream_buffer

* Local decoupling, drawn as long plates that fit the cap row. The clock edges draw their
* charge from here, not through the supply wiring.
XCDA VDDA VSS cap_cmim w=88.75u l=30u ; 4 pF, 50 times the charge of one clock edge
XCDD VDDD VSS cap_cmim w=11.04u l=30u ; 0.5 pF for the bitstream buffer
.ends core
