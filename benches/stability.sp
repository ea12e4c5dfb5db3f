integrator loop stability
.include circuits/int1.spice
.include circuits/int2.spice

* supplies and references
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 1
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

* bias currents into the ota diodes
IB1 vdda ib1 5u
IB2 vdda ib2 5u

* mode and trim code, set again in the control block
VMODE mode 0 0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0

* modulator input at common mode
VINP inp_src 0 0.6
RINP inp_src inp 100
VINN inn_src 0 0.6
RINN inn_src inn 100

* first integrator, broken between its ota and its loads
* trim decoder shared by the blocks
XDEC trim0 trim1 trim2 th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 decoder

X1 inp inn sum1p sum1n drive1p drive1n out1p out1n vcm1 ib1 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int1_open
VI1P out1p drive1p dc 0 ac 0
VI1N out1n drive1n dc 0 ac 0
II1P 0 out1p dc 0 ac 0
II1N 0 out1n dc 0 ac 0

* slow dac legs at B = 1; bench resistors stand in for the dac switches and leave the
* unselected leg open at its reference end
RSD1P vrefn d1p0 1
RSD1N vrefp d1n0 1
RSE1P vrefn e1p0 1e9
RSE1N vrefp e1n0 1e9
XRD1P1 d1p0 d1p1 0 rsil w=0.5u l=574.4u
XRD1P2 d1p1 d1p2 0 rsil w=0.5u l=574.4u
XRD1P3 d1p2 d1p3 0 rsil w=0.5u l=574.4u
XRD1P4 d1p3 sum1p 0 rsil w=0.5u l=574.4u
XRD1N1 d1n0 d1n1 0 rsil w=0.5u l=574.4u
XRD1N2 d1n1 d1n2 0 rsil w=0.5u l=574.4u
XRD1N3 d1n2 d1n3 0 rsil w=0.5u l=574.4u
XRD1N4 d1n3 sum1n 0 rsil w=0.5u l=574.4u
XRE1P1 e1p0 e1p1 0 rsil w=0.5u l=2375.7u
XRE1P2 e1p1 e1p2 0 rsil w=0.5u l=2375.7u
XRE1P3 e1p2 e1p3 0 rsil w=0.5u l=2375.7u
XRE1P4 e1p3 sum1p 0 rsil w=0.5u l=2375.7u
XRE1N1 e1n0 e1n1 0 rsil w=0.5u l=2375.7u
XRE1N2 e1n1 e1n2 0 rsil w=0.5u l=2375.7u
XRE1N3 e1n2 e1n3 0 rsil w=0.5u l=2375.7u
XRE1N4 e1n3 sum1n 0 rsil w=0.5u l=2375.7u

* bench-only inductors across the first bank for the operating point
L1P out1p sum1p 5e11
L1N out1n sum1n 5e11

* second integrator, input from the first, broken the same way
X2 out1n out1p sum2p sum2n drive2p drive2n out2p out2n vcm2 ib2 mode th1 th2 th3 th4 th5 th6 th7 thb1 thb2 thb3 thb4 thb5 thb6 thb7 vdda 0 int2_open
VI2P out2p drive2p dc 0 ac 0
VI2N out2n drive2n dc 0 ac 0
II2P 0 out2p dc 0 ac 0
II2N 0 out2n dc 0 ac 0

* fast dac legs and feedforward capacitor at B = 1, same arrangement
RSF2P vrefn f2p0 1
RSF2N vrefp f2n0 1
RSG2P vrefn g2p0 1e9
RSG2N vrefp g2n0 1e9
XRF2P1 f2p0 f2p1 0 rsil w=0.5u l=1168.6u
XRF2P2 f2p1 f2p2 0 rsil w=0.5u l=1168.6u
XRF2P3 f2p2 f2p3 0 rsil w=0.5u l=1168.6u
XRF2P4 f2p3 sum2p 0 rsil w=0.5u l=1168.6u
XRF2N1 f2n0 f2n1 0 rsil w=0.5u l=1168.6u
XRF2N2 f2n1 f2n2 0 rsil w=0.5u l=1168.6u
XRF2N3 f2n2 f2n3 0 rsil w=0.5u l=1168.6u
XRF2N4 f2n3 sum2n 0 rsil w=0.5u l=1168.6u
XRG2P1 g2p0 g2p1 0 rsil w=0.5u l=4827.1u
XRG2P2 g2p1 g2p2 0 rsil w=0.5u l=4827.1u
XRG2P3 g2p2 g2p3 0 rsil w=0.5u l=4827.1u
XRG2P4 g2p3 sum2p 0 rsil w=0.5u l=4827.1u
XRG2N1 g2n0 g2n1 0 rsil w=0.5u l=4827.1u
XRG2N2 g2n1 g2n2 0 rsil w=0.5u l=4827.1u
XRG2N3 g2n2 g2n3 0 rsil w=0.5u l=4827.1u
XRG2N4 g2n3 sum2n 0 rsil w=0.5u l=4827.1u
XCF2P sum2p vrefn cap_cmim w=21.15u l=21.15u
XCF2N sum2n vrefp cap_cmim w=21.15u l=21.15u

* bench-only inductors across the second bank
L2P out2p sum2p 5e11
L2N out2n sum2n 5e11

* comparator input estimate
CQP out2p 0 30f
CQN out2n 0 30f

* Start the operating point near common mode. The bench inductors tie each ota's inputs
* to its outputs at DC, so a railed state with the input pair off is also a solution.
.nodeset v(sum1p)=0.6 v(sum1n)=0.6 v(out1p)=0.6 v(out1n)=0.6 v(drive1p)=0.6 v(drive1n)=0.6
.nodeset v(sum2p)=0.6 v(sum2n)=0.6 v(out2p)=0.6 v(out2n)=0.6 v(drive2p)=0.6 v(drive2n)=0.6
+ v(x1.xota.firstp)=0.8 v(x1.xota.firstn)=0.8 v(x1.xota.tail)=0.3 v(x1.xota.cmctl)=0.7 v(x1.xota.cmsense)=0.6
+ v(x2.xota.firstp)=0.8 v(x2.xota.firstn)=0.8 v(x2.xota.tail)=0.3 v(x2.xota.cmctl)=0.7 v(x2.xota.cmsense)=0.6

.control
set num_threads=1
save v(vdda) v(drive1p) v(drive1n) v(out1p) v(out1n) v(sum1p) v(sum1n) i(VI1P) i(VI1N)
+ v(drive2p) v(drive2n) v(out2p) v(out2n) v(sum2p) v(sum2n) i(VI2P) i(VI2N) i(VDDA)
+ v(vcm1) v(vcm2) v(x1.xota.cmsense) v(x2.xota.cmsense) v(x1.xota.cmctl) v(x2.xota.cmctl)
op
let supply = v(vdda)
set vs = "$&supply"
let current = (-i(VDDA) - 10u) * 1e6
echo "idd_two_ota_ua = $&current"
destroy all

set worst_dm = 1000
set worst_cm = 1000

* sweep mode and the extreme trim codes, where the feedback factor and load are extreme
foreach setting 1.0 1.7 0.0 0.7
  let mode_value = floor($setting)
  let code = ($setting - mode_value) * 10 + 0.01
  let code = floor(code)
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  let vmode = mode_value * $vs
  let vt0 = bit0 * $vs
  let vt1 = bit1 * $vs
  let vt2 = bit2 * $vs
  alter VMODE dc = $&vmode
  alter VTRIM0 dc = $&vt0
  alter VTRIM1 dc = $&vt1
  alter VTRIM2 dc = $&vt2
  set mode_now = "$&mode_value"
  if mode_value > 0.5
    let fast_leg = 1
    let slow_leg = 1e9
  else
    let fast_leg = 1e9
    let slow_leg = 1
  end
  foreach switch RSD1P RSD1N RSF2P RSF2N
    alter $switch r = $&fast_leg
  end
  foreach switch RSE1P RSE1N RSG2P RSG2N
    alter $switch r = $&slow_leg
  end
  set code_now = "$&code"

  foreach stage 1 2
    * Kind 0 is the differential loop, broken at the ota outputs by Tian's injection
    * pair. Kind 1 is the common-mode loop, which closes inside the ota. Its gain is
    * the product of two closed-loop ratios at the control node, from the reference
    * drive (control to sense) and from a common-mode current at the outputs (sense to
    * control), because a drive at the reference alone also moves the error amplifier's
    * own common mode and reads its tail's output conductance as loop gain.
    foreach kind 0 1
      if $kind = 0
        set loop = dm
        alter VI{$stage}P acmag = 1
        alter VI{$stage}N acmag = 1
        alter VI{$stage}N acphase = 180
        ac dec 20 1 1g
        let forward = v(out{$stage}p) - v(out{$stage}n)
        let back = v(drive{$stage}p) - v(drive{$stage}n)
        let gain = back / (v(sum{$stage}n) - v(sum{$stage}p))
        let tv = -back / forward
        set vplot = $curplot
        alter VI{$stage}P acmag = 0
        alter VI{$stage}N acmag = 0
        alter II{$stage}P acmag = 1
        alter II{$stage}N acmag = 1
        alter II{$stage}N acphase = 180
        ac dec 20 1 1g
        let through = i(VI{$stage}P) - i(VI{$stage}N)
        let ti = through / (2 - through)
        let tvv = {$vplot}.tv
        let loopgain = (tvv * ti - 1) / (tvv + ti + 2)
        alter II{$stage}P acmag = 0
        alter II{$stage}N acmag = 0
      else
        set loop = cm
        alter VCMI{$stage} acmag = 1
        ac dec 20 1 1g
        let from_control = v(x{$stage}.xota.cmsense) / v(x{$stage}.xota.cmctl)
        set cplot = $curplot
        alter VCMI{$stage} acmag = 0
        alter II{$stage}P acmag = 1
        alter II{$stage}N acmag = 1
        ac dec 20 1 1g
        let to_control = v(x{$stage}.xota.cmctl) / v(x{$stage}.xota.cmsense)
        let loopgain = -to_control * {$cplot}.from_control
        alter II{$stage}P acmag = 0
        alter II{$stage}N acmag = 0
      end

      * phase margin at every falling unity crossing
      let magnitude = mag(loopgain)
      let phase = cph(loopgain) * 180 / pi
      let f = frequency
      let points = length(magnitude)
      let k = 1
      let margin = 1000
      let crossing = 0
      while k < points
        if magnitude[k - 1] >= 1
          if magnitude[k] < 1
            let share = (magnitude[k - 1] - 1) / (magnitude[k - 1] - magnitude[k])
            let here = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
            let here = here - 360 * floor((here + 180) / 360)
            if here < margin
              let margin = here
              let crossing = real(f[k - 1]) + share * real(f[k] - f[k - 1])
            end
          end
        end
        let k = k + 1
      end
      let crossing_mhz = crossing / 1e6
      echo "mode $mode_now code $code_now int$stage $loop: pm $&margin deg at $&crossing_mhz MHz"

      * ota gain at 1 Hz and unity-gain frequency with its load
      if $kind = 0
        let again = mag({$vplot}.gain)
        let dc_db = 20 * log10(again[0])
        let j = 1
        let unity = 0
        while j < points
          if again[j - 1] >= 1
            if again[j] < 1
              if unity = 0
                let share = (again[j - 1] - 1) / (again[j - 1] - again[j])
                let unity = real(f[j - 1]) + share * real(f[j] - f[j - 1])
              end
            end
          end
          let j = j + 1
        end
        let unity_mhz = unity / 1e6
        echo "mode $mode_now code $code_now int$stage ota: gain $&dc_db dB, unity $&unity_mhz MHz"
      end

      if $kind = 0
        if margin < $worst_dm
          set worst_dm = "$&margin"
        end
      else
        if margin < $worst_cm
          set worst_cm = "$&margin"
        end
      end
      destroy all
    end
  end
end

echo "dm_pm_deg = $worst_dm"
echo "cm_pm_deg = $worst_cm"
.endc
.end
