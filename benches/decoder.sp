trim decoder truth table
VDD vdda 0 {vdd}
* code ramps 0..7, one code every 20 ns
VT0 t0 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
VT1 t1 0 pulse(0 {vdd} 40n 0.2n 0.2n 39.8n 80n)
VT2 t2 0 pulse(0 {vdd} 80n 0.2n 0.2n 79.8n 160n)
X1 t0 t1 t2 h1 h2 h3 h4 h5 h6 h7 b1 b2 b3 b4 b5 b6 b7 vdda 0 decoder
.control
set num_threads=1
tran 0.1n 160n
let errors = 0
let supply = v(vdda)[length(v(vdda)) - 1]
let code = 0
while code < 8
  let tsample = 20n * code + 15n
  let k = 1
  while k < 8
    let expect = 0
    if code >= k
      let expect = supply
    end
    meas tran vh find v(h$&k) at=$&tsample
    meas tran vb find v(b$&k) at=$&tsample
    if abs(vh - expect) > 0.1 * supply
      let errors = errors + 1
    end
    if abs(vb - (supply - expect)) > 0.1 * supply
      let errors = errors + 1
    end
    let k = k + 1
  end
  let code = code + 1
end
echo "errors = $&errors"
.endc
.end
