first-integrator supply rejection
.include circuits/int1.spice
.include circuits/int2.spice

* supply, the only source that ripples
VDD vdd 0 dc {vdd} ac 0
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

* 40 kHz mode, trim code 4, the code nearest the nominal capacitors
RMODE vdda mode 1k
RT2 vdda trim2 1k
RT1 trim1 0 1k
RT0 trim0 0 1k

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

.option sparse

* Start the operating point from every node's tt value, from which Newton converges at
* tt, slow and fast. Gmin stepping never does, and source stepping takes over where
* Newton fails. Each ac keeps its operating point as a plot, which is checked.
.include benches/front_end_nodeset.spice
.option gminsteps=0 keepopinfo

.control
set num_threads=1
save v(out1p) v(out1n) v(out2p) v(out2n) v(vcm)
set broken = 0

* signal gain
ac dec 10 1 40k
let signal = mag(v(out1p) - v(out1n))
set signal_plot = $curplot
setplot previous
source benches/common_mode.ctl
setplot $signal_plot

* Take the supply gain from a reset circuit, because source stepping from the previous
* solution fails.
reset
alter @vid[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1 40k
let supply = mag(v(out1p) - v(out1n))
set supply_plot = $curplot
setplot previous
source benches/common_mode.ctl
setplot $supply_plot

let rejection = db({$signal_plot}.signal / supply)
let worst = vecmin(rejection)
if $broken = 1
  echo "psrr: FAIL, an output common mode is over 10 mV from VCM"
  let worst = 0
end
echo "psrr_db = $&worst"
.endc
.end
