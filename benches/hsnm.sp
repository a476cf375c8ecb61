hsnm: hold static noise margin of one product bitcell (butterfly, largest square in the smaller lobe)
* One bitcell in hold (WWL = RWL = 0, CS = VDDA, write and read lines at VDDA), mismatch drawn per device.
* In rotated axes u = (Q-QB)/sqrt2, v = (Q+QB)/sqrt2 each inverter's curve is traced by forcing its
* input so that Q-QB = s*vdd (loop broken, one solution), hsnm_v = max gap along v / sqrt2, smaller lobe.
* The latch is never solved whole: each sweep holds one node through its forcing path (1 Ohm).
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCS cs vdda 0
VWL wl 0 0
XC vdda vdda vdda wl wl cs vdda vssa 0 bitcell
* sweep variable s: Q - QB = s * (vdd - 0), s from -1 to 1
VS s 0 0
* curve 1 (INV1, QB -> Q): force QB = Q - s*vdd; curve 2 (INV2, Q -> QB): force Q = QB + s*vdd
B1 f1 0 V = v(xc.q) - v(s)*{vdd}
B2 f2 0 V = v(xc.qb) + v(s)*{vdd}
R1 f1 xc.qb 1
R2 f2 xc.q 1e13
.control
set num_threads=1
dc VS -1 1 0.002
let va = (v(xc.q) + v(xc.qb))/sqrt(2)
alter R1 = 1e13
alter R2 = 1
dc VS -1 1 0.002
let vb = (v(xc.q) + v(xc.qb))/sqrt(2)
let d = dc1.va - vb
let lobe_a = vecmax(d)/sqrt(2)
let lobe_b = -vecmin(d)/sqrt(2)
let h = lobe_a
if lobe_b lt lobe_a
  let h = lobe_b
end
echo "hsnm_lobe_a_v = $&lobe_a"
echo "hsnm_lobe_b_v = $&lobe_b"
echo "hsnm_v = $&h"
.endc
.end
