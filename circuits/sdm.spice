* ocadel modulator
.subckt sdm INP INN VREFP VREFN VCM CLK MODE TRIM0 TRIM1 TRIM2 BS VDDA VDDD VSS

* bias for both OTAs
XBIAS VDDA VSS IB1 IB2 bias

* one trim decoder for the three capacitor banks
XDEC TRIM0 TRIM1 TRIM2 TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS decoder

* first integrator and slow DAC
XINT1 INP INN SUM1P SUM1N X1P X1N VCM IB1 MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS int1
XDAC1 B BB VREFP VREFN SUM1P SUM1N MODE VDDA VSS dac_slow

* second integrator, crossed so that x2 follows +x1
XINT2 X1N X1P SUM2P SUM2N X2P X2N VCM IB2 MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VDDA VSS int2

* quantizer, retiming and fast DAC, with the latch output tied to the flip-flop input
XCORE X2N X2P CLK Q Q B BB SUM2P SUM2N BS MODE TH1 TH2 TH3 TH4 TH5 TH6 TH7 THB1 THB2 THB3 THB4 THB5 THB6 THB7 VREFP VREFN VDDA VDDD VSS core

* estimated wire loads between blocks
CW_B B VSS 25f
CW_BB BB VSS 25f
CW_X1P X1P VSS 15f
CW_X1N X1N VSS 15f
CW_X2P X2P VSS 15f
CW_X2N X2N VSS 15f
CW_S1P SUM1P VSS 10f
CW_S1N SUM1N VSS 10f
.ends sdm
