integrator restart from a rail
.include circuits/int1.spice
.include circuits/int2.spice
.param start=0.6 mode=1
.csparam supply={vdd}
.csparam level1={balance1}
.csparam level2={balance2}

* Drive each input at the level that balances its DAC. A small imbalance alone
* integrates into a differential error while a railed ota leaves its summing node to
* the resistors. The first estimate is full scale times the ratio of the input leg to
* the DAC leg, from the 40 kHz leg lengths of Rin (int1.spice) over Rdac1
* (dac_slow.spice) and of Rint2 (int2.spice) over Rfast (dac_fast.spice), and the
* control section below measures the level at the corner.
.param balance1={0.2 * 2252.4 / 2231.2}
.param balance2={0.2 * 3358.8 / 3766.8}

* supplies and references
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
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
VCM vcm_src 0 0.6
RCM vcm_src vcm 100
CCM vcm 0 100p

* 40 kHz mode, trim code 4
VMODE mode_src 0 {mode * vdd}
RMODE mode_src mode 1k
RT2 vdda t2 1k
RT1 t1 0 1k
RT0 t0 0 1k
XDEC t0 t1 t2 th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 decoder

* first integrator, its input balancing the slow DAC at B = 1, loaded by a second
* integrator
XBIAS1 vdda 0 ib1 ibl bias
VINP inp_src 0 {0.6 + balance1}
RINP inp_src inp 100
VINN inn_src 0 {0.6 - balance1}
RINN inn_src inn 100
XBP b 0 vdda vdda sg13_lv_pmos w=2u l=0.13u
XBN b 0 0 0 sg13_lv_nmos w=1u l=0.13u
XBBP bb b vdda vdda sg13_lv_pmos w=2u l=0.13u
XBBN bb b 0 0 sg13_lv_nmos w=1u l=0.13u
X1 inp inn s1p s1n x1p x1n vcm ib1 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int1
XDAC b bb vrefp vrefn s1p s1n mode vdda 0 dac_slow
XL x1n x1p slp sln xlp xln vcm ibl mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int2
CLP xlp 0 20f
CLN xln 0 20f

* Second integrator from a source that balances the fast DAC at B = 1. The clock is
* held low, so the comparator stays in reset on the outputs and the flip-flop keeps B.
XBIAS2 vdda 0 ibd ib2 bias
XD ibd ibd 0 0 sg13_lv_nmos w=16u l=2u ng=16
VI2P i2p_src 0 {0.6 + balance2}
RI2P i2p_src i2p 100
VI2N i2n_src 0 {0.6 - balance2}
RI2N i2n_src i2n 100
X2 i2p i2n s2p s2n x2p x2n vcm ib2 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int2
VCLK clk_src 0 0
RCLK clk_src clk 50
VD d_src 0 {vdd}
RD d_src d 1k
XCORE x2n x2p clk q d bc bbc s2p s2n bs mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vrefp vrefn vdda vddd 0 core
CBS bs 0 100f

* both integrators' outputs at the start level, the flip-flop at B = 1
.ic v(x1p)={start} v(x1n)={start} v(x2p)={start} v(x2n)={start}
.ic v(xcore.xff.m1)={vdd} v(xcore.xff.m2)=0 v(xcore.xff.m3)={vdd}

* Start Newton from the tt solution at the same start level (make nodeset). Without
* these guesses Newton and gmin stepping failed at the first point and source
* stepping took most of the run. Both remain the fallback.
.include benches/restart_nodeset.spice

* KLU and reltol 1e-3 take two thirds off the run, and a 20 ns step limit a quarter of
* what is left. The figure is judged at 10 mV on the 5 ns grid of linearize.
.option method=gear reltol=1e-3 klu

.control
set num_threads=1
save x1p x1n x2p x2n
let limit = 10m

* Measure the balance at this corner. The levels from resistor lengths leave up to
* 0.15% of imbalance at the crossings, enough for the rest run to drift 44 mV. Two
* short runs from common mode, the second with both inputs 1 mV higher, give each
* output's drift and its slope against the input, and each input then moves to the
* level that nulls its drift.
let nudge = 1m
foreach pass 0 1
  if $pass = 1
    let moved1 = level1 + nudge
    let moved2 = level2 + nudge
    alterparam balance1 = $&moved1
    alterparam balance2 = $&moved2
  end
  alterparam start = 0.6
  reset
  tran 5n 600n 0 20n
  linearize x1p x1n x2p x2n
  let out1 = v(x1p) - v(x1n)
  let out2 = v(x2p) - v(x2n)
  if $pass = 0
    set first = $curplot
  else
    set second = $curplot
  end
end
let drift1 = ({$first}.out1[120] - {$first}.out1[60]) / 300n
let drift2 = ({$first}.out2[120] - {$first}.out2[60]) / 300n
let gain1 = (({$second}.out1[120] - {$second}.out1[60]) / 300n - drift1) / nudge
let gain2 = (({$second}.out2[120] - {$second}.out2[60]) / 300n - drift2) / nudge
let rate1 = drift1 * 1e-3
let rate2 = drift2 * 1e-3
echo "restart: drifts at rest $&rate1 and $&rate2 mV/us"
let level1 = level1 - drift1 / gain1
let level2 = level2 - drift2 / gain2
let shown1 = level1 * 1e3
let shown2 = level2 * 1e3
echo "restart: balance levels $&shown1 and $&shown2 mV"
alterparam balance1 = $&level1
alterparam balance2 = $&level2

* rest from common mode, then the low and the high rail
foreach level 0 1 2
  let value = 0.6
  if $level = 1
    let value = 0
  end
  if $level = 2
    let value = supply
  end
  alterparam start = $&value
  reset
  tran 5n 2.5u 0 20n
  linearize x1p x1n x2p x2n
  if $level = 0
    set rest = $curplot
  end
  if $level = 1
    set low = $curplot
  end
  if $level = 2
    set high = $curplot
  end
end

* Compare each railed run with the rest run on the same time grid. The figure is the
* time after which both integrators' common mode and differential output stay within
* 10 mV of rest; a run still outside at the end of the 2.5 us fails the row.
let worst = 0
foreach run $low $high
  let time = {$run}.time
  let points = length(time)
  foreach stage 1 2
    let cm = ({$run}.x{$stage}p + {$run}.x{$stage}n - {$rest}.x{$stage}p - {$rest}.x{$stage}n) / 2
    let dm = {$run}.x{$stage}p - {$run}.x{$stage}n - {$rest}.x{$stage}p + {$rest}.x{$stage}n
    let error = (abs(cm) + abs(dm) + abs(abs(cm) - abs(dm))) / 2
    let last = error[points - 1] * 1e3
    let over = error > limit
    let index = vector(points)
    let lastover = vecmax(over * index)
    let settled = 0
    if vecmax(over) > 0
      let settled = time[lastover + 1] * 1e6
    end
    if last > limit * 1e3
      let settled = 1000
      echo "restart: $run int$stage is still $&last mV from rest at the end"
    end
    echo "restart: $run int$stage settles in $&settled us"
    if settled > worst
      let worst = settled
    end
  end
end
echo "settle_us = $&worst"
.endc
.end
