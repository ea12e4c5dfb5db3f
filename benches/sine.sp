closed loop with a tone at the band edge
.param mode=1 trim_code=4 clocks=384 frequency=40k amplitude=0.5 stepdiv=50 phase=1 start=0
.csparam stepdiv={stepdiv}
.csparam clocks={clocks}
.csparam phase={phase}
.csparam start={start}
.csparam period={mode > 0.5 ? 97.65625n : 390.625n}
.param period={mode > 0.5 ? 97.65625n : 390.625n}
.param t0={trim_code - 2 * floor(trim_code / 2)}
.param t1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param t2={floor(trim_code / 4)}
.param ramp=1u
* The runner makes two runs (closed_loop in python/ocadel/harness.py). Phase 1 is the
* supply ramp at a T/50 step limit, because a latch that resolves at low supply stops
* ngspice with 'timestep too small' more often at larger steps. Phase 2 starts from
* phase 1's last state, which seam.spice holds by .ic, at T/25. Looser tolerances stop
* it where the comparator resolves a small input at slow (doc/design_notes.md). The
* shunts give every net the diagonal entry that KLU needs for an .ic. KLU factors the
* matrix with far less fill-in than the default solver.
.option method=gear reltol=1e-3 klu
.if (phase == 2)
.option rshunt=1e12
.endif
.include seam.spice

* supplies and references ramp up together from 0 V, and hold their level in phase 2
VDDA vdda_src 0 pwl(0 {start > 0 ? vdd : 0} {ramp} {vdd})
RDDA vdda_src vdda 1
* board decoupling at the pins
CDDA vdda 0 1n
VDDD vddd_src 0 pwl(0 {start > 0 ? vddd : 0} {ramp} {vddd})
RDDD vddd_src vddd 1
CDDD vddd 0 1n
VREFP vrefp_src 0 pwl(0 {start > 0 ? 0.8 : 0} {ramp} 0.8)
RREFP vrefp_src vrefp 100
CREFP vrefp 0 100p
VREFN vrefn_src 0 pwl(0 {start > 0 ? 0.4 : 0} {ramp} 0.4)
RREFN vrefn_src vrefn 100
CREFN vrefn 0 100p
VVCM vcm_src 0 pwl(0 {start > 0 ? 0.6 : 0} {ramp} 0.6)
RVCM vcm_src vcm 100
CVCM vcm 0 100p

* clock, rising edges at n T, written out edge by edge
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

* tone of amplitude times full scale, sine phase zero at t = 0
VCMIN cmin 0 pwl(0 {start > 0 ? 0.6 : 0} {ramp} 0.6)
VINP inp_src cmin sin(0 {0.2 * amplitude} {frequency} 0 0 {360 * frequency * start})
VINN inn_src cmin sin(0 {-0.2 * amplitude} {frequency} 0 0 {360 * frequency * start})
RINP inp_src inp 100
RINN inn_src inn 100

XDUT inp inn vrefp vrefn vcm clk mode t0 t1 t2 bs vdda vddd 0 sdm
CBS bs 0 100f

.include circuits/int1.spice
.include circuits/int2.spice
.include circuits/sdm.spice

.control
set num_threads=1
save v(bs) v(vddd)
let tstep = period / stepdiv
let tstop = clocks * period - start
* phase 1 keeps every net for phase 2's start
if phase = 1
  save all
end
tran $&tstep $&tstop 0 $&tstep
if phase = 1
  write seam.raw
end
wrdata sine.dat v(bs) v(vddd)
.endc
.end
