hsnm: hold static noise margin of one product bitcell in the retention bias (butterfly, largest square in the smaller lobe)
* One bitcell as it sits in retention: VSSA at the footer's bound vssa_max (the highest lift, cells/footer.sp),
* WWL = RWL = VSS, CS = VDDA; the floating lines at the levels their off drivers pull them to (WBL, WBLB at VSS,
* the worst for a node holding 1; RBL at VDDA); mismatch drawn per device.
* In rotated axes u = (Q-QB)/sqrt2, v = (Q+QB)/sqrt2 each inverter's curve is traced by forcing its
* input so that Q-QB = s*vdd (loop broken, one solution), hsnm_v = max gap along v / sqrt2, smaller lobe.
* The latch is never solved whole: each sweep holds one node through its forcing path (1 Ohm).
* VSSA_MAX, the footer's design constant (cells/footer.sp header): no lift at any corner exceeds it (vssa_lift rows)
.param vssa_max=0.15
VDDA vdda 0 {vdd}
VSSA vssa 0 {vssa_max}
VCS cs vdda 0
VWL wl 0 0
VWB wb 0 0
XC wb wb vdda wl wl cs vdda vssa 0 bitcell
* sweep variable s: Q - QB = s * vdd, s from -1 to 1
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
