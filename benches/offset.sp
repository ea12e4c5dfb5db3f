comparator input offset from a slow differential ramp
.param clocks=100 vstart=-0.05 rate=0.001 stepdiv=50
.csparam stepdiv={stepdiv}
.param period=97.65625n
.csparam period={period}
.csparam clocks={clocks}
.option method=gear reltol=1e-4

* supplies and references
VVDDA vdda_src 0 {vdd}
RVDDA vdda_src vdda 1
VVDDD vddd_src 0 {vddd}
RVDDD vddd_src vddd 1
VREFP refp_src 0 0.8
RREFP refp_src vrefp 100
CREFP vrefp 0 100p
VREFN refn_src 0 0.4
RREFN refn_src vrefn 100
CREFN vrefn 0 100p

* 40 kHz mode at 10.24 MHz, trim code 4
VMODE mode 0 {vdd}
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 {vdd}

* clock, rising edges at n T, written out edge by edge
.include clock_drive.spice
RCLK clk_src clk 50

* The differential input rises by rate a clock from vstart, around 0.6 V, through
* 300 Ohm a side as from the second integrator's outputs.
VINP inp_src 0 pwl(0 {0.6 + vstart / 2} {clocks * period} {0.6 + (vstart + rate * clocks) / 2})
VINN inn_src 0 pwl(0 {0.6 - vstart / 2} {clocks * period} {0.6 - (vstart + rate * clocks) / 2})
RINP inp_src qinp 300
RINN inn_src qinn 300

* Hold D low, so the fast DAC stays still and costs no time. The decisions are read
* on Q, which the latch holds for the whole period.
VD d_src 0 0
RD d_src d 1k

* summing nodes of the second integrator
VSUM sum 0 0.6
RSUMP fbp sum 100
CSUMP fbp 0 5p
RSUMN fbn sum 100
CSUMN fbn 0 5p

* trim decoder shared by the blocks
XDEC trim0 trim1 trim2 th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 decoder

XDUT qinp qinn clk q d b bb fbp fbn bs mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vrefp vrefn vdda vddd 0 core

* slow DAC switch gates on B and BB, latch load, and wire estimates
XMBP vrefp b vrefp vdda sg13_lv_pmos w=4u l=0.13u
XMBN vrefn b vrefn 0 sg13_lv_nmos w=2u l=0.13u
XMBBP vrefp bb vrefp vdda sg13_lv_pmos w=4u l=0.13u
XMBBN vrefn bb vrefn 0 sg13_lv_nmos w=2u l=0.13u
CWB b 0 20f
CWBB bb 0 20f
CWQ q 0 10f

* bitstream pin
CBS bs 0 100f

.control
set num_threads=1
save v(q) v(qinp) v(qinn)
let tstep = period / stepdiv
let tstop = clocks * period
tran $&tstep $&tstop 0 $&tstep
wrdata offset.dat v(q) v(qinp)-v(qinn)
.endc
.end
