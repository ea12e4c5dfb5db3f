bias start-up from 0 V
.csparam ramp = {ramp_us*1e-6}
.csparam supply = {vdd}

* supply ramp from 0 V
VDD vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
RDD vdd vdda 1

* Load each output like an ota at trim code 4: its diode of 16 fingers and the gates
* of the replica and common-mode tail mirrors, 32 more fingers.
XBIAS vdda 0 ib1 ib2 bias
VM1 ib1 load1 0
VM2 ib2 load2 0
XL1 load1 load1 0 0 sg13_lv_nmos w=16u l=2u ng=16
XL2 load2 load2 0 0 sg13_lv_nmos w=16u l=2u ng=16
XG1 0 load1 0 0 sg13_lv_nmos w=32u l=2u ng=32
XG2 0 load2 0 0 sg13_lv_nmos w=32u l=2u ng=32

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdda) i(vm1) @n.xbias.xmst.nsg13_lv_nmos[ids]

* run 10 us past the ramp, step limit a 2000th of the run
let tstop = 1.1 * ramp + 10u
let tmax = tstop / 2000
tran $&tmax $&tstop 0 $&tmax

* final values
let last = length(i(vm1)) - 1
let ifinal = i(vm1)[last]
let istart = abs(@n.xbias.xmst.nsg13_lv_nmos[ids][last])
let level = 0.9 * supply
meas tran t90 when v(vdda)=$&level rise=1

* last exit from the 10% and 1% bands
let outside = abs(i(vm1) - ifinal) - 0.1 * abs(ifinal)
meas tran tlast when outside=0 cross=last
let outside = abs(i(vm1) - ifinal) - 0.01 * abs(ifinal)
meas tran tfine when outside=0 cross=last
let settle = (tlast - t90) * 1e6
if settle < 0
  let settle = 0
end
let fine = (tfine - t90) * 1e6
if fine < 0
  let fine = 0
end
echo "startup: IB1 $&ifinal A at the end, start-up branch $&istart A, 1% band reached $&fine us after 90% supply"

* stuck or still starting counts as a failure
if ifinal < 2.5u
  echo "startup: FAIL, IB1 ends under half of its 5 uA design value"
  let settle = 1000
end
if istart > 0.01 * ifinal
  echo "startup: FAIL, start-up branch still carries over 1% of IB1"
  let settle = 1000
end
echo "settle_us = $&settle"
.endc
.end
