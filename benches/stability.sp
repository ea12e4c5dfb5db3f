integrator loop stability
.include circuits/int1.spice
.include circuits/int2.spice

* supplies and references
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 1
VREFP vrefp_src 0 0.8
RREFP vrefp_src vrefp 100
CREFP vrefp 0 100p
VREFN vrefn_src 0 0.4
RREFN vrefn_src vrefn 100
CREFN vrefn 0 100p
VCM vcm_src 0 0.6
RCM vcm_src vcm 100
CCM vcm 0 100p

* common-mode injection at each ota's reference input
VCMI1 vcm1 vcm dc 0 ac 0
VCMI2 vcm2 vcm dc 0 ac 0

* mode and trim pins at the control block's first setting
.param mode=1 code=0
VMODE mode_src 0 {mode * vdd}
RMODE mode_src mode 1k
VT0 t0_src 0 {(code - 2 * floor(code / 2)) * vdd}
RT0 t0_src t0 1k
VT1 t1_src 0 {(floor(code / 2) - 2 * floor(code / 4)) * vdd}
RT1 t1_src t1 1k
VT2 t2_src 0 {floor(code / 4) * vdd}
RT2 t2_src t2 1k

* input at +FS, which balances the slow DAC at B = 1
VINP inp_src 0 0.8
RINP inp_src inp 100
VINN inn_src 0 0.4
RINN inn_src inn 100

* bias and the trim decoder shared by the blocks
XBIAS vdda 0 ib1 ib2 bias
XDEC t0 t1 t2 th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 decoder

* first integrator with its slow DAC, broken between its ota and its loads
X1 inp inn sum1p sum1n drive1p drive1n out1p out1n vcm1 ib1 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int1_open
VI1P out1p drive1p dc 0 ac 0
VI1N out1n drive1n dc 0 ac 0
II1P 0 out1p dc 0 ac 0
II1N 0 out1n dc 0 ac 0
XDAC b bb vrefp vrefn sum1p sum1n mode vdda 0 dac_slow

* second integrator, input from the first, broken the same way
X2 out1n out1p sum2p sum2n drive2p drive2n out2p out2n vcm2 ib2 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int2_open
VI2P out2p drive2p dc 0 ac 0
VI2N out2n drive2n dc 0 ac 0
II2P 0 out2p dc 0 ac 0
II2N 0 out2n dc 0 ac 0

* Hold the clock low, so the comparator stays in reset on the second integrator and
* the flip-flop's master keeps B, which drives both DACs.
VCLK clk_src 0 0
RCLK clk_src clk 50
VD d_src 0 {vdd}
RD d_src d 1k
XCORE out2n out2p clk q d b bb sum2p sum2n bs mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vrefp vrefn vdda vddd 0 core
CBS bs 0 100f

* bench-only inductors across each capacitor bank for the operating point
L1P out1p sum1p 5e11
L1N out1n sum1n 5e11
L2P out2p sum2p 5e11
L2N out2n sum2n 5e11

* Pull both latches of the core toward B = 1 and Q = 1. Source stepping can otherwise
* end on a latch's metastable point. The flip-flop's left B at 0.2 of VDDA at slow,
* 0 C, and the SR latch's drew 83 uA more than a held latch at tt. Once a latch
* holds, its pulls carry no current.
RHOLD1 vdda xcore.xff.m1 1meg
RHOLD2 xcore.xff.m2 0 1meg
RHOLD3 vdda xcore.xlat.qi 1meg
RHOLD4 xcore.xlat.qb 0 1meg

* Start Newton from the tt solution at the same mode and code (make nodeset), from
* which it converges at tt, slow and fast. The inductors make each ota a follower,
* which also has railed solutions, so the control block checks every point. Where
* Newton fails, source stepping takes over, because gmin stepping never converges
* here. The 1 TOhm shunts keep the 10 kHz mode's idle resistor legs from a singular
* matrix (1 pA at most, against microamps in every branch). Each ac keeps its
* operating point as a plot, so no separate op is run.
.include benches/stability_nodeset.spice
.option gminsteps=0 rshunt=1e12 keepopinfo

.control
set num_threads=1
save v(vdda) v(vcm) v(b) v(drive1p) v(drive1n) v(out1p) v(out1n) v(sum1p) v(sum1n) i(VI1P) i(VI1N)
+ v(drive2p) v(drive2n) v(out2p) v(out2n) v(sum2p) v(sum2n) i(VI2P) i(VI2N) i(VDDA)
+ v(vcm1) v(vcm2) v(x1.xota.cmsense) v(x2.xota.cmsense)

set worst_dm = 1000
set worst_cm = 1000
set broken = 0

* Sweep mode and the extreme trim codes, where the feedback factor and load are
* extreme. A new mode or code needs a reset, and the deck is read at the first.
set loaded = 1
foreach setting 1.0 1.7 0.0 0.7
  let mode_value = floor($setting)
  let code = floor(($setting - mode_value) * 10 + 0.01)
  alterparam mode = $&mode_value
  alterparam code = $&code
  set mode_now = "$&mode_value"
  set code_now = "$&code"
  if $loaded = 0
    reset
  end
  set loaded = 0

  foreach stage 1 2
    * Drive 0 is Tian's voltage pair and drive 1 his current pair at the ota outputs,
    * which break the differential loop. Drive 2 is at the reference input of the
    * common-mode amplifier, whose loop closes inside the ota from the sense node
    * through the amplifier to both the tail share and the output sinks. Its loop gain
    * is the sense node's response over the amplifier's input difference, and since
    * the drive also reaches the load replica (XMR2), the figure includes that path.
    * The first integrator's halves are nearly symmetric, so its common-mode drive runs
    * with the voltage pair, which moves its margins by at most 0.11 deg (slow). The
    * second integrator's load, the core at B = 1, is not, and there the shared sweep
    * moved the margins by up to 0.6 deg, so its drive runs alone.
    if $stage = 1
      set drives = ( 0 1 )
      set cmdrive = 0
    else
      set drives = ( 0 1 2 )
      set cmdrive = 2
    end
    foreach drive $drives
      * Clear the previous drive. Every ac finds its point afresh from the nodesets.
      foreach source VI1P VI1N II1P II1N VI2P VI2N II2P II2N VCMI1 VCMI2
        alter $source acmag = 0
      end
      if $drive = 0
        alter VI{$stage}P acmag = 1
        alter VI{$stage}N acmag = 1
        alter VI{$stage}N acphase = 180
        if $stage = 1
          alter VCMI1 acmag = 1
        end
      end
      if $drive = 1
        alter II{$stage}P acmag = 1
        alter II{$stage}N acmag = 1
        alter II{$stage}N acphase = 180
      end
      if $drive = 2
        alter VCMI{$stage} acmag = 1
      end
      ac dec 20 1 1g
      set acplot = $curplot

      * The point must sit at common mode with B = 1.
      setplot previous
      let bit = v(b) / v(vdda)
      let current = -i(VDDA) * 1e6
      echo "mode $mode_now code $code_now int$stage drive $drive: B at $&bit of VDDA, $&current uA from VDDA"
      source benches/common_mode.ctl
      if bit < 0.9
        set broken = 1
      end
      setplot $acplot

      * loop gains of each drive
      if $drive = 0
        let forward = v(out{$stage}p) - v(out{$stage}n)
        let back = v(drive{$stage}p) - v(drive{$stage}n)
        let gain = back / (v(sum{$stage}n) - v(sum{$stage}p))
        let tv = -back / forward
        set vplot = $curplot
      end
      if $drive = 1
        let through = i(VI{$stage}P) - i(VI{$stage}N)
        let ti = through / (2 - through)
        let tvv = {$vplot}.tv
        let loopgain = (tvv * ti - 1) / (tvv + ti + 2)
        set dmplot = $curplot
      end
      if $drive = $cmdrive
        let sense = v(x{$stage}.xota.cmsense)
        let loopgain = sense / (v(vcm{$stage}) - sense)
        set cmplot = $curplot
      end
    end

    foreach kind 0 1
      if $kind = 0
        set loop = dm
        setplot $dmplot
      else
        set loop = cm
        setplot $cmplot
      end

      * Find the phase margin at every falling unity crossing, all crossings at once on
      * vectors, because a loop over the points costs more than the sweeps.
      let magnitude = mag(loopgain)
      let phase = cph(loopgain) * 180 / pi
      let f = frequency
      let last = length(magnitude) - 1
      let m0 = magnitude[0,last - 1]
      let m1 = magnitude[1,last]
      let p0 = phase[0,last - 1]
      let p1 = phase[1,last]
      let f0 = real(f[0,last - 1])
      let f1 = real(f[1,last])
      let falling = (m0 ge 1) * (m1 lt 1)
      let share = falling * (m0 - 1) / (falling * (m0 - m1) + 1 - falling)
      let here = 180 + p0 + share * (p1 - p0)
      let here = here - 360 * floor((here + 180) / 360)
      let here = falling * here + (1 - falling) * 1000
      let margin = vecmin(here)

      * frequency of the first crossing with the least margin
      let index = vector(last)
      let first = vecmin(index + last * (here ne margin))
      let crossing = falling[first] * (f0[first] + share[first] * (f1[first] - f0[first]))
      let crossing_mhz = crossing / 1e6
      echo "mode $mode_now code $code_now int$stage $loop: pm $&margin deg at $&crossing_mhz MHz"
      if $kind = 0
        if margin < $worst_dm
          set worst_dm = "$&margin"
        end
      else
        if margin < $worst_cm
          set worst_cm = "$&margin"
        end
      end
    end

    * Print the ota gain at 1 kHz and its unity-gain frequency, with its load. Below
    * about 100 Hz the injected voltage sets the drive node, so the ratio there is not
    * the ota's gain.
    setplot $vplot
    let again = mag(gain)
    let f = frequency
    let last = length(again) - 1
    let dc_db = 20 * log10(again[60])
    let a0 = again[0,last - 1]
    let a1 = again[1,last]
    let f0 = real(f[0,last - 1])
    let f1 = real(f[1,last])
    let falling = (a0 ge 1) * (a1 lt 1)
    let index = vector(last)
    let first = vecmin(index + last * (1 - falling))
    let unity = 0
    if first < last
      let share = (a0[first] - 1) / (a0[first] - a1[first])
      let unity = f0[first] + share * (f1[first] - f0[first])
    end
    let unity_mhz = unity / 1e6
    echo "mode $mode_now code $code_now int$stage ota: gain $&dc_db dB at 1 kHz, unity $&unity_mhz MHz"
    destroy all
  end
end

* a railed point or a lost B voids both margins
if $broken = 1
  echo "stability: FAIL, an output common mode is over 10 mV from VCM or B is not held high"
  set worst_dm = 0
  set worst_cm = 0
end
echo "dm_pm_deg = $worst_dm"
echo "cm_pm_deg = $worst_cm"
.endc
.end
