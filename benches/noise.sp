front-end input-referred noise
.param mode=1 trim_code=4 band=40k
.csparam band={band}
.param t0={trim_code - 2 * floor(trim_code / 2)}
.param t1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param t2={floor(trim_code / 4)}
.include circuits/int1.spice
.include circuits/int2.spice

* supply
VDD vdd 0 {vdd}
RDD vdd vdda 1

* references and common mode, clean bench sources
VRP vrefp_s 0 0.8
RRP vrefp_s vrefp 100
CRP vrefp 0 100p
VRN vrefn_s 0 0.4
RRN vrefn_s vrefn 100
CRN vrefn 0 100p
VCM vcm_s 0 0.6
RCM vcm_s vcm 100
CCM vcm 0 100p

* differential input around 0.6 V, 100 Ohm a side
VID vd 0 dc 0 ac 1
VIC vic 0 0.6
EIP inp_s vic vd 0 0.5
EIN inn_s vic vd 0 -0.5
RIP inp_s inp 100
RIN inn_s inn 100

* 40 kHz mode and trim code 4, the code nearest the nominal capacitors, unless the
* model bench sets its own
VMODE mode_s 0 {mode * vdd}
RMODE mode_s mode 1k
VT2 trim2_s 0 {t2 * vdd}
RT2 trim2_s trim2 1k
VT1 trim1_s 0 {t1 * vdd}
RT1 trim1_s trim1 1k
VT0 trim0_s 0 {t0 * vdd}
RT0 trim0_s trim0 1k

* bit held high by two inverters on VDDA, as from the retiming flip-flop
XDBP b 0 vdda vdda sg13_lv_pmos w=2u l=0.13u
XDBN b 0 0 0 sg13_lv_nmos w=1u l=0.13u
XDBBP bb b vdda vdda sg13_lv_pmos w=2u l=0.13u
XDBBN bb b 0 0 sg13_lv_nmos w=1u l=0.13u

* bias, first integrator with its slow dac, second integrator as its load
XBIAS vdda 0 ib1 ib2 bias
* trim decoder shared by the blocks
XDEC trim0 trim1 trim2 th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 decoder

X1 inp inn sum1p sum1n out1p out1n vcm ib1 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int1
XDAC b bb vrefp vrefn sum1p sum1n mode vdda 0 dac_slow
X2 out1n out1p sum2p sum2n out2p out2n vcm ib2 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int2

* comparator input, wire estimate
CQP out2p 0 20f
CQN out2n 0 20f

* bench-only inductors across each capacitor bank for the operating point
L1P out1p sum1p 5e11
L1N out1n sum1n 5e11
L2P out2p sum2p 5e11
L2N out2n sum2n 5e11

* KLU gives wrong .noise results, so the sparse solver is asked for by name
.option sparse

* Start the operating point from every node's tt value, from which Newton converges at
* tt, slow and fast. Gmin stepping never does, and source stepping takes over where
* Newton fails. The noise analysis keeps its operating point as the plot op1, which is
* checked.
.include benches/front_end_nodeset.spice
.option gminsteps=0 keepopinfo

.control
set num_threads=1
set broken = 0

* Refer the differential output noise to the differential input.
noise v(out1p, out1n) VID dec 20 1 $&band
let total = inoise_total * 1e6
set noise_plot = $curplot
setplot op1
source benches/common_mode.ctl
setplot $noise_plot
if $broken = 1
  echo "noise: FAIL, an output common mode is over 10 mV from VCM"
  let total = 1000
end
echo "inoise_uvrms = $&total"

* Take the open-loop gain of each OTA at 1 Hz, output over summing node, for the model.
* The circuit is reset first, because source stepping from the previous solution fails.
reset
ac lin 1 1 1
let ota1 = mag(v(out1p) - v(out1n)) / mag(v(sum1p) - v(sum1n))
let ota2 = mag(v(out2p) - v(out2n)) / mag(v(sum2p) - v(sum2n))
let ota1_db = db(ota1)
let ota2_db = db(ota2)
echo "ota1_gain_db = $&ota1_db"
echo "ota2_gain_db = $&ota2_db"
.endc
.end
