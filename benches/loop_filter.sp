open loop filter, two copies driven apart by one or two bits
.param mode=1 trim_code=4 clocks=17 stepdiv=25 settle=0
.csparam stepdiv={stepdiv}
.csparam settle={settle}
.csparam mode={mode}
.csparam clocks={clocks}
.csparam period={mode > 0.5 ? 97.65625n : 390.625n}
.param period={mode > 0.5 ? 97.65625n : 390.625n}
.param t0={trim_code - 2 * floor(trim_code / 2)}
.param t1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param t2={floor(trim_code / 4)}
* KLU: the two copies fill the default solver's matrix, and its factoring took
* two thirds of the start point's CPU
.option method=gear reltol=1e-3 klu

* supplies and references, shared by both copies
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

* clock, rising edges at n T; it starts high, so the flip-flop's slave holds its
* starting state until the first falling edge
.include clock_drive.spice
RCLK clk_src clk 50

* mode and trim pins
VMODE mode_src 0 {mode * vdd}
RMODE mode_src mode 1k
VT0 t0_src 0 {t0 * vdd}
RT0 t0_src t0 1k
VT1 t1_src 0 {t1 * vdd}
RT1 t1_src t1 1k
VT2 t2_src 0 {t2 * vdd}
RT2 t2_src t2 1k

* zero input through the source impedance
VINP inp_src 0 0.6
VINN inn_src 0 0.6

* copy a, driven by the ideal loop's bits
RINPA inp_src inp_a 100
RINNA inn_src inn_a 100
RDA da_src d_a 50
XBIASA vdda 0 ib1_a ib2_a bias
* trim decoder shared by the blocks
XDEC t0 t1 t2 th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 decoder

XINT1A inp_a inn_a s1p_a s1n_a x1p_a x1n_a vcm ib1_a mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int1
XDAC1A b_a bb_a vrefp vrefn s1p_a s1n_a mode vdda 0 dac_slow
XINT2A x1n_a x1p_a s2p_a s2n_a x2p_a x2n_a vcm ib2_a mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int2
XCOREA x2n_a x2p_a clk q_a d_a b_a bb_a s2p_a s2n_a bs_a mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vrefp vrefn vdda vddd 0 core
CBSA bs_a 0 100f

* copy b, the same bits with one adjacent pair swapped
RINPB inp_src inp_b 100
RINNB inn_src inn_b 100
RDB db_src d_b 50
XBIASB vdda 0 ib1_b ib2_b bias
XINT1B inp_b inn_b s1p_b s1n_b x1p_b x1n_b vcm ib1_b mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int1
XDAC1B b_b bb_b vrefp vrefn s1p_b s1n_b mode vdda 0 dac_slow
XINT2B x1n_b x1p_b s2p_b s2n_b x2p_b x2n_b vcm ib2_b mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int2
XCOREB x2n_b x2p_b clk q_b d_b b_b bb_b s2p_b s2n_b bs_b mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vrefp vrefn vdda vddd 0 core
CBSB bs_b 0 100f

* Both copies start with empty integrators at their own operating point. A first
* run ties each output to its summing node through a bench inductor and finds that
* point with the flip-flops, comparators and latches held at their start; the
* transient then starts from it, with the flip-flops at B = 0.
.if (settle > 0.5)
LS1PA x1p_a s1p_a 5e11
LS1NA x1n_a s1n_a 5e11
LS2PA x2p_a s2p_a 5e11
LS2NA x2n_a s2n_a 5e11
LS1PB x1p_b s1p_b 5e11
LS1NB x1n_b s1n_b 5e11
LS2PB x2p_b s2p_b 5e11
LS2NB x2n_b s2n_b 5e11
.endif
.include loop_filter_start.spice
.nodeset v(x1p_a)=0.6 v(x1n_a)=0.6 v(x2p_a)=0.6 v(x2n_a)=0.6 v(s1p_a)=0.6 v(s1n_a)=0.6 v(s2p_a)=0.6 v(s2n_a)=0.6
.nodeset v(x1p_b)=0.6 v(x1n_b)=0.6 v(x2p_b)=0.6 v(x2n_b)=0.6 v(s1p_b)=0.6 v(s1n_b)=0.6 v(s2p_b)=0.6 v(s2n_b)=0.6

.include circuits/int1.spice
.include circuits/int2.spice

.control
set num_threads=1
if settle > 0.5
  * Drop ngspice's last resort after gmin and source stepping, a 10 us transient of
  * the clocked copies that runs for minutes and ends at no operating point. A point
  * not found then ends the run, and the runner starts at VCM.
  optran 1 1 1 0 1u 0
  * Solve the point as a transient's first point, where .ic holds the regenerative
  * nodes, so that the solver does not have to settle the latches.
  tran 1p 2p
  wrdata loop_filter_start.dat v(x1p_a) v(x1n_a) v(x2p_a) v(x2n_a) v(s1p_a) v(s1n_a) v(s2p_a) v(s2n_a) v(x1p_b) v(x1n_b) v(x2p_b) v(x2n_b) v(s1p_b) v(s1n_b) v(s2p_b) v(s2n_b)
  quit
end
save v(x1p_a) v(x1n_a) v(x1p_b) v(x1n_b) v(x2p_a) v(x2n_a) v(x2p_b) v(x2n_b) v(s1p_a) v(s1n_a) v(s1p_b) v(s1n_b) v(s2p_a) v(s2n_a) v(s2p_b) v(s2n_b)
save v(xdac1a.p1c) v(xdac1a.n1c) v(xdac1b.p1c) v(xdac1b.n1c) v(xdac1a.p0c) v(xdac1a.n0c) v(xdac1b.p0c) v(xdac1b.n0c)
save v(xcorea.xdac.xp1.r3) v(xcorea.xdac.xn1.r3) v(xcoreb.xdac.xp1.r3) v(xcoreb.xdac.xn1.r3)
save v(xcorea.xdac.xp0.r3) v(xcorea.xdac.xn0.r3) v(xcoreb.xdac.xp0.r3) v(xcoreb.xdac.xn0.r3)
save v(xcorea.xdac.xp1.ref) v(xcorea.xdac.xn1.ref) v(xcoreb.xdac.xp1.ref) v(xcoreb.xdac.xn1.ref)
save v(xcorea.xdac.xp0.ref) v(xcorea.xdac.xn0.ref) v(xcoreb.xdac.xp0.ref) v(xcoreb.xdac.xn0.ref)
let tstep = period / stepdiv
let tstop = clocks * period
tran $&tstep $&tstop 0 $&tstep
wrdata impulse.dat v(x2n_a)-v(x2p_a) v(x2n_b)-v(x2p_b)

* DAC-side pulses of each path, copy b minus copy a, P side minus N side
if mode > 0.5
  let slow = (v(xdac1b.p1c) - v(s1p_b)) - (v(xdac1b.n1c) - v(s1n_b)) - (v(xdac1a.p1c) - v(s1p_a)) + (v(xdac1a.n1c) - v(s1n_a))
  let fast_r = (v(xcoreb.xdac.xp1.r3) - v(s2p_b)) - (v(xcoreb.xdac.xn1.r3) - v(s2n_b)) - (v(xcorea.xdac.xp1.r3) - v(s2p_a)) + (v(xcorea.xdac.xn1.r3) - v(s2n_a))
  let fast_c = (v(xcoreb.xdac.xp1.ref) - v(s2p_b)) - (v(xcoreb.xdac.xn1.ref) - v(s2n_b)) - (v(xcorea.xdac.xp1.ref) - v(s2p_a)) + (v(xcorea.xdac.xn1.ref) - v(s2n_a))
else
  let slow = (v(xdac1b.p0c) - v(s1p_b)) - (v(xdac1b.n0c) - v(s1n_b)) - (v(xdac1a.p0c) - v(s1p_a)) + (v(xdac1a.n0c) - v(s1n_a))
  let fast_r = (v(xcoreb.xdac.xp0.r3) - v(s2p_b)) - (v(xcoreb.xdac.xn0.r3) - v(s2n_b)) - (v(xcorea.xdac.xp0.r3) - v(s2p_a)) + (v(xcorea.xdac.xn0.r3) - v(s2n_a))
  let fast_c = (v(xcoreb.xdac.xp0.ref) - v(s2p_b)) - (v(xcoreb.xdac.xn0.ref) - v(s2n_b)) - (v(xcorea.xdac.xp0.ref) - v(s2p_a)) + (v(xcorea.xdac.xn0.ref) - v(s2n_a))
end
* and the states, copy b minus copy a
let dx1 = v(x1n_b) - v(x1p_b) - v(x1n_a) + v(x1p_a)
let dx2 = v(x2n_b) - v(x2p_b) - v(x2n_a) + v(x2p_a)
wrdata pulses.dat slow fast_r fast_c dx1 dx2
.endc
.end
