quantizer core, 1 mV decisions after large opposite ones
.param tper = 97.65625n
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

* 40 kHz mode at 10.24 MHz
VMODE mode 0 {vdd}

* Trim code 4 on the thermometer lines, each through about the output resistance of a
* minimum decoder gate, so that the core is the only block in the deck.
VTH1 th1_src 0 {vdd}
VTH2 th2_src 0 {vdd}
VTH3 th3_src 0 {vdd}
VTH4 th4_src 0 {vdd}
VTH5 th5_src 0 0
VTH6 th6_src 0 0
VTH7 th7_src 0 0
VTHB1 thb1_src 0 0
VTHB2 thb2_src 0 0
VTHB3 thb3_src 0 0
VTHB4 thb4_src 0 0
VTHB5 thb5_src 0 {vdd}
VTHB6 thb6_src 0 {vdd}
VTHB7 thb7_src 0 {vdd}
RTH1 th1_src th1 5k
RTH2 th2_src th2 5k
RTH3 th3_src th3 5k
RTH4 th4_src th4 5k
RTH5 th5_src th5 5k
RTH6 th6_src th6 5k
RTH7 th7_src th7 5k
RTHB1 thb1_src thb1 5k
RTHB2 thb2_src thb2 5k
RTHB3 thb3_src thb3 5k
RTHB4 thb4_src thb4 5k
RTHB5 thb5_src thb5 5k
RTHB6 thb6_src thb6 5k
RTHB7 thb7_src thb7 5k

* clock, rising edges at tper/2 + k*tper
VCLK clk_src 0 pulse(0 {vdd} {tper/2} 0.2n 0.2n {tper/2 - 0.2n} {tper})
RCLK clk_src clk 50

* Drive the second integrator's outputs through 300 Ohm. The input changes a quarter
* period after each falling edge: +50 mV for edges 0 to 2, -1 mV at edge 3, -50 mV
* for edges 4 to 6, +1 mV at edge 7 and +50 mV after.
VINP inp_src 0 pwl(0 0.625 {3.25*tper} 0.625 {3.25*tper + 1n} 0.5995 {4.25*tper} 0.5995 {4.25*tper + 1n} 0.575
+ {7.25*tper} 0.575 {7.25*tper + 1n} 0.6005 {8.25*tper} 0.6005 {8.25*tper + 1n} 0.625)
VINN inn_src 0 pwl(0 0.575 {3.25*tper} 0.575 {3.25*tper + 1n} 0.6005 {4.25*tper} 0.6005 {4.25*tper + 1n} 0.625
+ {7.25*tper} 0.625 {7.25*tper + 1n} 0.5995 {8.25*tper} 0.5995 {8.25*tper + 1n} 0.575)
RINP inp_src qinp 300
RINN inn_src qinn 300

* summing nodes of the second integrator
VSUM sum 0 0.6
RSUMP fbp sum 100
CSUMP fbp 0 5p
RSUMN fbn sum 100
CSUMN fbn 0 5p

XDUT qinp qinn clk q q b bb fbp fbn bs mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vrefp vrefn vdda vddd 0 core

* slow DAC switch gates on B and BB, and wire estimates
XMBP vrefp b vrefp vdda sg13_lv_pmos w=4u l=0.13u
XMBN vrefn b vrefn 0 sg13_lv_nmos w=2u l=0.13u
XMBBP vrefp bb vrefp vdda sg13_lv_pmos w=4u l=0.13u
XMBBN vrefn bb vrefn 0 sg13_lv_nmos w=2u l=0.13u
CWB b 0 20f
CWBB bb 0 20f
CWQ q 0 10f

* bitstream pin
CBS bs 0 100f

* Step limit in the two 1 mV decisions. Each pulse has a corner every 0.1 ns for 10 ns
* from 2 ns before rising edges 3 and 7, and ngspice lands on every corner. Elsewhere a
* 1 ns limit is enough, but in these windows it makes the latch resolve up to 0.12 ns
* early at slow.
VSTEP3 step3 0 pulse(0 1 {3.5*tper - 2n} 0.1n 0.1n 0.1n 0.4n 25)
RSTEP3 step3 0 1k
VSTEP7 step7 0 pulse(0 1 {7.5*tper - 2n} 0.1n 0.1n 0.1n 0.4n 25)
RSTEP7 step7 0 1k

.control
set num_threads=1
save clk q bs qinp qinn fbp vdda_src vvdda#branch xdut.xdac.xp1.ref xdut.xdac.xn1.ref
tran 0.05n 927.7n 0 1n

let period = 97.65625n
let supply = v(vdda_src)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* check every decision against the input sign, and BS half a period later
let errors = 0
let k = 0
while k < 9
  let expect = 1
  if (k >= 3) & (k <= 6)
    let expect = 0
  end
  let tcheck = period * (k + 0.95)
  meas tran qk find v(q) at=$&tcheck
  if abs(qk - expect * supply) > 0.2 * supply
    let errors = errors + 1
  end
  if k < 8
    let tcheck = tcheck + 0.5 * period
    meas tran bsk find v(bs) at=$&tcheck
    if abs(bsk - expect * supply) > 0.2 * supply
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "decision_errors = $&errors"

* resolve time at edge 3 (Q falls) and edge 7 (Q rises)
let from3 = 3.5 * period - 2n
let to3 = from3 + 0.5 * period
meas tran tclk3 when v(clk)=$&half rise=1 from=$&from3
meas tran tq3 when v(q)=$&low fall=last from=$&from3 to=$&to3
let from7 = 7.5 * period - 2n
let to7 = from7 + 0.5 * period
meas tran tclk7 when v(clk)=$&half rise=1 from=$&from7
meas tran tq7 when v(q)=$&high rise=last from=$&from7 to=$&to7
let fall_ns = (tq3 - tclk3) * 1e9
let rise_ns = (tq7 - tclk7) * 1e9
echo "resolve_fall_ns = $&fall_ns"
echo "resolve_rise_ns = $&rise_ns"
let resolve = max(fall_ns, rise_ns)
echo "resolve_ns = $&resolve"

* kickback on the inputs in the 1 mV cycle
let kick = (v(qinp) - v(qinn) - 1m) * 1e3
let to7k = from7 + 20n
meas tran kickmax max kick from=$&from7 to=$&to7k
meas tran kickmin min kick from=$&from7 to=$&to7k
let kickback = max(abs(kickmax), abs(kickmin))
echo "kickback_mv = $&kickback"

* DAC reference ends after the falling edges at 4T (B falls) and 8T (B rises)
* dac_delay_ns: falling clock edge to the later mid-level crossing of the two ends
* dac_skew_ps: time between the two ends' mid-level crossings, worse edge
* dac_cm_mv: largest move of the two ends' mean from its level before the edge,
* within 5 ns, which Cff couples into both summing nodes as a common-mode kick
let refcm = (v(xdut.xdac.xp1.ref) + v(xdut.xdac.xn1.ref)) / 2
let dac = 0
let skew = 0
let cmmove = 0
let edge = 4
while edge < 9
  let from = edge * period - 2n
  meas tran tfall when v(clk)=$&half fall=1 from=$&from
  meas tran tp when v(xdut.xdac.xp1.ref)=0.6 cross=1 from=$&tfall
  meas tran tn when v(xdut.xdac.xn1.ref)=0.6 cross=1 from=$&tfall
  let dac = max(dac, max(tp - tfall, tn - tfall))
  let skew = max(skew, abs(tp - tn))
  let tbefore = tfall - 0.1n
  let tafter = tfall + 5n
  meas tran cmbefore find refcm at=$&tbefore
  meas tran cmhigh max refcm from=$&tfall to=$&tafter
  meas tran cmlow min refcm from=$&tfall to=$&tafter
  let cmmove = max(cmmove, max(cmhigh - cmbefore, cmbefore - cmlow))
  let edge = edge + 4
end
let dac_ns = dac * 1e9
let skew_ps = skew * 1e12
let cm_mv = cmmove * 1e3
echo "dac_delay_ns = $&dac_ns"
echo "dac_skew_ps = $&skew_ps"
echo "dac_cm_mv = $&cm_mv"

* charge into FBP after the falling edge at 8T, 50% of the Cff step
let charge = integ((v(fbp) - 0.6) / 100) + 5p * (v(fbp) - 0.6)
let from = 8 * period - 2n
meas tran tfall when v(clk)=$&half fall=1 from=$&from
let tsettle = tfall + 3n
meas tran q0 find charge at=$&tfall
meas tran q1 find charge at=$&tsettle
let qmid = (q0 + q1) / 2
meas tran tq when charge=$&qmid cross=1 from=$&tfall
let cff_ns = (tq - tfall) * 1e9
let step_fc = abs(q1 - q0) * 1e15
echo "cff_delay_ns = $&cff_ns"
echo "cff_step_fc = $&step_fc"

* average analog supply current over whole clocks
let t1 = period
let t9 = 9 * period
meas tran ivdda avg i(vvdda) from=$&t1 to=$&t9
let ivdda_ua = -ivdda * 1e6
echo "ivdda_ua = $&ivdda_ua"
.endc
.end
