trim search on both integrators
.param mode=1 trim_code=4
.param period={mode > 0.5 ? 97.65625n : 390.625n}
.param t0={trim_code - 2 * floor(trim_code / 2)}
.param t1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param t2={floor(trim_code / 4)}
.option method=gear reltol=1e-3 klu

* supplies and references
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
* board decoupling at the pins
CDDA vdda 0 1n
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
CDDD vddd 0 1n
VREFP vrefp_src 0 0.8
RREFP vrefp_src vrefp 100
CREFP vrefp 0 100p
VREFN vrefn_src 0 0.4
RREFN vrefn_src vrefn 100
CREFN vrefn 0 100p
VVCM vcm_src 0 0.6
RVCM vcm_src vcm 100
CVCM vcm 0 100p

* Mode and trim pins. The search runs in one transient that stops at the end of
* each segment, and sets the next code on VT0..VT2 with alter before it resumes.
VMODE mode_src 0 {mode * vdd}
RMODE mode_src mode 1k
VT0 t0_src 0 {t0 * vdd}
RT0 t0_src t0 1k
VT1 t1_src 0 {t1 * vdd}
RT1 t1_src t1 1k
VT2 t2_src 0 {t2 * vdd}
RT2 t2_src t2 1k

* The DAC and both inputs change sign at every segment boundary, so nothing ramps
* away whatever the coefficients are. A falling clock edge at each boundary takes
* the new D, and the rising edge comes just before it, clear of the windows.
* The clock starts high, so the flip-flop's slave holds its starting state.
RCLK clk_src clk 50
RD d_src d 1k
RIN1P in1p_src in1p 100
RIN1N in1n_src in1n 100
RIN2P in2p_src in2p 100
RIN2N in2n_src in2n 100
.include trim_drive.spice

XBIAS vdda 0 ib1 ib2 bias
* trim decoder shared by the blocks
XDEC t0 t1 t2 th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 decoder

XINT1 in1p in1n s1p s1n x1p x1n vcm ib1 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int1
XDAC1 b bb vrefp vrefn s1p s1n mode vdda 0 dac_slow
XINT2 in2p in2n s2p s2n x2p x2n vcm ib2 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int2
XCORE x2n x2p clk q d b bb s2p s2n bs mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vrefp vrefn vdda vddd 0 core
CBS bs 0 100f

* start with empty integrators
.ic v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6 v(s1p)=0.6 v(s1n)=0.6 v(s2p)=0.6 v(s2n)=0.6

.include circuits/int1.spice
.include circuits/int2.spice

* The transient, its stops and the data files are commanded by the bench runner.
.control
set num_threads=1
set noaskquit
save v(x1p) v(x1n) v(x2p) v(x2n)
* inputs and DAC-side nodes of both modes, from which the model bench takes its pulses
save v(in1p) v(in1n) v(in2p) v(in2n) v(s1p) v(s1n) v(s2p) v(s2n)
save v(xdac1.p1c) v(xdac1.n1c) v(xdac1.p0c) v(xdac1.n0c)
save v(xcore.xdac.xp1.r3) v(xcore.xdac.xn1.r3) v(xcore.xdac.xp0.r3) v(xcore.xdac.xn0.r3)
save v(xcore.xdac.xp1.ref) v(xcore.xdac.xn1.ref) v(xcore.xdac.xp0.ref) v(xcore.xdac.xn0.ref)
.endc
.end
