butterfly: hold butterfly of one product bitcell in the retention bias, with and without the array source lift
* The hsnm bench's cell and method (benches/hsnm.sp), no mismatch, writing its two curves for the datasheet:
* WWL = RWL = VSS, CS = VDDA, WBL = WBLB = VSS (their off drivers), RBL = VDDA. Each inverter's curve is
* traced with the loop broken by forcing its input so that Q - QB = s*vdd (s from -1 to 1, one solution a
* step). Run twice: VSSA at the footer's bound vssa_max = 0.15 V (cells/footer.sp), then VSSA = 0.
* butterfly.txt (wrdata, scale s): q_a_lift, qb_a_lift (curve of INV1, QB -> Q), q_b_lift, qb_b_lift (INV2,
* Q -> QB), and the same four with _nolift. Figures: hsnm_lift_v, hsnm_nolift_v (as hsnm_v in the hsnm bench).
* Read by tools/sweeps.tcl (butterfly sweep); no row judges it.
.param vssa_max=0.15
VDDA vdda 0 {vdd}
VSSA vssa 0 {vssa_max}
VCS cs vdda 0
VWL wl 0 0
VWB wb 0 0
XC wb wb vdda wl wl cs vdda vssa 0 bitcell
* sweep variable s: Q - QB = s * vdd
VS s 0 0
* curve a (INV1, QB -> Q): force QB = Q - s*vdd; curve b (INV2, Q -> QB): force Q = QB + s*vdd
B1 f1 0 V = v(xc.q) - v(s)*{vdd}
B2 f2 0 V = v(xc.qb) + v(s)*{vdd}
R1 f1 xc.qb 1
R2 f2 xc.q 1e13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* VSSA at its bound: curves a (dc1) and b (dc2)
dc VS -1 1 0.002
alter R1 = 1e13
alter R2 = 1
dc VS -1 1 0.002
* VSSA = 0: curves a (dc3) and b (dc4)
alter VSSA = 0
alter R1 = 1
alter R2 = 1e13
dc VS -1 1 0.002
alter R1 = 1e13
alter R2 = 1
dc VS -1 1 0.002
let q_a_lift = dc1.v(xc.q)
let qb_a_lift = dc1.v(xc.qb)
let q_b_lift = dc2.v(xc.q)
let qb_b_lift = dc2.v(xc.qb)
let q_a_nolift = dc3.v(xc.q)
let qb_a_nolift = dc3.v(xc.qb)
let q_b_nolift = v(xc.q)
let qb_b_nolift = v(xc.qb)
* the hold margin of each bias, as the hsnm bench takes it: the largest gap between the curves along
* v = (Q + QB)/sqrt2 at equal u = (Q - QB)/sqrt2, over sqrt2, smaller lobe
let d = (q_a_lift + qb_a_lift - q_b_lift - qb_b_lift)/sqrt(2)
let la = vecmax(d)/sqrt(2)
let lb = -vecmin(d)/sqrt(2)
let hsnm_lift = la
if lb lt la
  let hsnm_lift = lb
end
let d = (q_a_nolift + qb_a_nolift - q_b_nolift - qb_b_nolift)/sqrt(2)
let la = vecmax(d)/sqrt(2)
let lb = -vecmin(d)/sqrt(2)
let hsnm_nolift = la
if lb lt la
  let hsnm_nolift = lb
end
wrdata butterfly.txt q_a_lift qb_a_lift q_b_lift qb_b_lift q_a_nolift qb_a_nolift q_b_nolift qb_b_nolift
echo "hsnm_lift_v = $&hsnm_lift"
echo "hsnm_nolift_v = $&hsnm_nolift"
.endc
.end
