*ng_script output common mode of both integrators
* Read after an operating point of the noise, psrr and stability decks, which find this
* file through the sourcepath that signoff sets to the project's root. A follower also
* has a railed solution, so an output over 10 mV from VCM sets broken to 1. The caller
* clears broken first and voids its figures when it is set.

* compare both outputs with VCM
let cm1 = (v(out1p) + v(out1n)) / 2 - v(vcm)
let cm2 = (v(out2p) + v(out2n)) / 2 - v(vcm)
let cm1_mv = cm1 * 1e3
let cm2_mv = cm2 * 1e3
echo "output common mode $&cm1_mv and $&cm2_mv mV from VCM"

* flag a railed point
if abs(cm1) > 10m
  set broken = 1
end
if abs(cm2) > 10m
  set broken = 1
end
