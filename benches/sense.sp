sense bench: 16 sense latches with output latches on one VREF net (offset, kickback, SAE to Q, vrefcap)
* X0's RBL ramps slowly from VREF-62 mV to VREF+62 mV (2 mV a SAE cycle, 61 cycles); the cycle where OUT takes over from
* OUTB gives sense_offset_mv; kickback_mv is the peak VREF excursion with all 16 latches firing; t_sae_q_ns is SAE 50 % to
* Q 50 % of X1 (RBL = VREF -/+ 100 mV alternately) into a kit buffer + 5 fF; vrefcap_pf from a second vrefcap ramped 40 mV in 2 ns.

* supplies: ramp, then hold (state from the ramp, no .op)
Vdd vdd 0 PWL(0 0 20n {vdd})
* VREF: kref x VDD (the macro's 0.75) through 1 kOhm onto the decoupling capacitor
.param kref=0.75
Vrefs vrefs 0 PWL(0 0 20n {kref*vdd})
Rref vrefs vref 1k
Xcap vref 0 vrefcap

* SAE: a kit buffer with real edges drives the 16 latches (period 4 ns, high 1.5 ns)
Vsaein saein 0 PULSE(0 {vdd} 40n 100p 100p 1.5n 4n)
Xsaeb sae saein vdd 0 sg13g2_buf_8

* RBL inputs, each through 5 kOhm onto a 20 fF bitline estimate (17 cell drains + wire)
* X0: slow ramp across VREF (2.0 mV a cycle)
Vin0 in0 0 PWL(0 0 20n {kref*vdd-0.062} 38n {kref*vdd-0.062} 284n {kref*vdd+0.062})
Rin0 in0 rbl0 5k
* X1: VREF - 100 mV (reads 1) in even cycles, VREF + 100 mV (reads 0) in odd cycles
Vin1 in1 0 PULSE({kref*vdd-0.1} {kref*vdd+0.1} 42n 100p 100p 3.9n 8n)
Rin1 in1 rbl1 5k
* X2..X15: VREF - 150 mV, a word of ones: every VREF-side device wins, the worst kickback on VREF
Vinr inr 0 PWL(0 0 20n {kref*vdd-0.15})
Rin2 inr rbl2 5k
Rin3 inr rbl3 5k
Rin4 inr rbl4 5k
Rin5 inr rbl5 5k
Rin6 inr rbl6 5k
Rin7 inr rbl7 5k
Rin8 inr rbl8 5k
Rin9 inr rbl9 5k
Rin10 inr rbl10 5k
Rin11 inr rbl11 5k
Rin12 inr rbl12 5k
Rin13 inr rbl13 5k
Rin14 inr rbl14 5k
Rin15 inr rbl15 5k

* 16 sense latches, output latches, each Q into a kit buffer input + 5 fF
Xsa0 sae rbl0 vref out0 outb0 vdd 0 sense
Xol0 out0 outb0 q0 vdd 0 outlatch
Xld0 qb0 q0 vdd 0 sg13g2_buf_1
Cq0 q0 0 5f
Crb0 rbl0 0 20f
Xsa1 sae rbl1 vref out1 outb1 vdd 0 sense
Xol1 out1 outb1 q1 vdd 0 outlatch
Xld1 qb1 q1 vdd 0 sg13g2_buf_1
Cq1 q1 0 5f
Crb1 rbl1 0 20f
Xsa2 sae rbl2 vref out2 outb2 vdd 0 sense
Xol2 out2 outb2 q2 vdd 0 outlatch
Xld2 qb2 q2 vdd 0 sg13g2_buf_1
Cq2 q2 0 5f
Crb2 rbl2 0 20f
Xsa3 sae rbl3 vref out3 outb3 vdd 0 sense
Xol3 out3 outb3 q3 vdd 0 outlatch
Xld3 qb3 q3 vdd 0 sg13g2_buf_1
Cq3 q3 0 5f
Crb3 rbl3 0 20f
Xsa4 sae rbl4 vref out4 outb4 vdd 0 sense
Xol4 out4 outb4 q4 vdd 0 outlatch
Xld4 qb4 q4 vdd 0 sg13g2_buf_1
Cq4 q4 0 5f
Crb4 rbl4 0 20f
Xsa5 sae rbl5 vref out5 outb5 vdd 0 sense
Xol5 out5 outb5 q5 vdd 0 outlatch
Xld5 qb5 q5 vdd 0 sg13g2_buf_1
Cq5 q5 0 5f
Crb5 rbl5 0 20f
Xsa6 sae rbl6 vref out6 outb6 vdd 0 sense
Xol6 out6 outb6 q6 vdd 0 outlatch
Xld6 qb6 q6 vdd 0 sg13g2_buf_1
Cq6 q6 0 5f
Crb6 rbl6 0 20f
Xsa7 sae rbl7 vref out7 outb7 vdd 0 sense
Xol7 out7 outb7 q7 vdd 0 outlatch
Xld7 qb7 q7 vdd 0 sg13g2_buf_1
Cq7 q7 0 5f
Crb7 rbl7 0 20f
Xsa8 sae rbl8 vref out8 outb8 vdd 0 sense
Xol8 out8 outb8 q8 vdd 0 outlatch
Xld8 qb8 q8 vdd 0 sg13g2_buf_1
Cq8 q8 0 5f
Crb8 rbl8 0 20f
Xsa9 sae rbl9 vref out9 outb9 vdd 0 sense
Xol9 out9 outb9 q9 vdd 0 outlatch
Xld9 qb9 q9 vdd 0 sg13g2_buf_1
Cq9 q9 0 5f
Crb9 rbl9 0 20f
Xsa10 sae rbl10 vref out10 outb10 vdd 0 sense
Xol10 out10 outb10 q10 vdd 0 outlatch
Xld10 qb10 q10 vdd 0 sg13g2_buf_1
Cq10 q10 0 5f
Crb10 rbl10 0 20f
Xsa11 sae rbl11 vref out11 outb11 vdd 0 sense
Xol11 out11 outb11 q11 vdd 0 outlatch
Xld11 qb11 q11 vdd 0 sg13g2_buf_1
Cq11 q11 0 5f
Crb11 rbl11 0 20f
Xsa12 sae rbl12 vref out12 outb12 vdd 0 sense
Xol12 out12 outb12 q12 vdd 0 outlatch
Xld12 qb12 q12 vdd 0 sg13g2_buf_1
Cq12 q12 0 5f
Crb12 rbl12 0 20f
Xsa13 sae rbl13 vref out13 outb13 vdd 0 sense
Xol13 out13 outb13 q13 vdd 0 outlatch
Xld13 qb13 q13 vdd 0 sg13g2_buf_1
Cq13 q13 0 5f
Crb13 rbl13 0 20f
Xsa14 sae rbl14 vref out14 outb14 vdd 0 sense
Xol14 out14 outb14 q14 vdd 0 outlatch
Xld14 qb14 q14 vdd 0 sg13g2_buf_1
Cq14 q14 0 5f
Crb14 rbl14 0 20f
Xsa15 sae rbl15 vref out15 outb15 vdd 0 sense
Xol15 out15 outb15 q15 vdd 0 outlatch
Xld15 qb15 q15 vdd 0 sg13g2_buf_1
Cq15 q15 0 5f
Crb15 rbl15 0 20f

* capacitance of one vrefcap at kref x VDD: 40 mV ramp in 2 ns, C = I / (dV/dt)
Vcm cms 0 PWL(0 0 20n {kref*vdd-0.02} 30n {kref*vdd-0.02} 32n {kref*vdd+0.02})
Rcm cms cm 10
Xcm cm 0 vrefcap

.save v(vdd) v(vref) v(sae) v(rbl0) v(out0) v(outb0) v(q0) v(rbl1) v(out1) v(outb1) v(q1) i(Vcm) i(Vdd)
.save v(out2) v(outb2) v(out15) v(outb15) v(rbl2) v(vrefs)

.control
set num_threads=1
tran 10p 286n 0 10p
let ok = 1
* supply and threshold
meas tran vd find v(vdd) at=39n
let vh = vd/2
meas tran vr0 find v(vrefs) at=39n
* --- vrefcap: C = |I| * 2 ns / 40 mV
let iavg = 0
meas tran iavg avg i(Vcm) from=30.8n to=31.8n
let vrefcap_pf = abs(iavg)*2e-9/0.04*1e12
if vrefcap_pf lt 0.01
  let vrefcap_pf = -1
end
* --- offset of X0: the last cycle that reads 1 (OUTB low) and the first that reads 0 (OUT low) must lie
* within 3 cycles (6 mV); the threshold is the mean input of those two cycles (2 mV steps: +/- 1 mV)
let klast1 = -1
let kfirst0 = -1
let nunres = 0
let nflip = 0
let prev = 1
let k = 0
while k lt 61
  let ts = 40n + k*4n + 1.3n
  let dob = 1e9
  meas tran dob find v(outb0) at=$&ts
  let do = 1e9
  meas tran do find v(out0) at=$&ts
  let one = (dob lt vh) and (do gt vh)
  let zero = (do lt vh) and (dob gt vh)
  if (one eq 0) and (zero eq 0)
    let nunres = nunres + 1
  end
  if one eq 1
    let klast1 = k
  end
  if (zero eq 1) and (kfirst0 lt 0)
    let kfirst0 = k
  end
  if one ne prev
    let nflip = nflip + 1
  end
  let prev = one
  let k = k + 1
end
let sense_offset_mv = 1e9
if (klast1 ge 0) and (kfirst0 gt 0) and (abs(klast1 - kfirst0) le 3) and (klast1 lt 60)
  let ta = 40n + klast1*4n
  let tb = 40n + kfirst0*4n
  meas tran va find v(rbl0) at=$&ta
  meas tran vb find v(rbl0) at=$&tb
  let sense_offset_mv = ((va+vb)/2 - vr0)*1000
end
* a cycle still unresolved 1.3 ns after SAE is allowed at the threshold only (metastable), twice at most
if nunres gt 2
  let ok = 0
  let sense_offset_mv = 1e9
end
echo "sense_flips = $&nflip"
echo "sense_unresolved = $&nunres"
* --- kickback: peak excursion of VREF from its source value while the latches fire, after VREF has
* settled from the ramp (from 100 ns: 16 time constants of 1 kOhm x vrefcap)
meas tran vrest find v(vref) at=39.9n
meas tran vrmax max v(vref) from=100n to=284n
meas tran vrmin min v(vref) from=100n to=284n
let kickback_mv = 1000*vrmax - 1000*vr0
if (vr0 - vrmin) gt (vrmax - vr0)
  let kickback_mv = 1000*vr0 - 1000*vrmin
end
let vref_err_mv = 1000*(vrest - vr0)
* --- SAE 50 % to Q 50 %, X1, cycle 30 (reads 1: Q rises) and cycle 31 (reads 0: Q falls)
let t_sae_q_ns = 1e9
let tq1 = 1e9
let tq0 = 1e9
meas tran ts30 when v(sae)=$&vh rise=31
meas tran tq1 when v(q1)=$&vh rise=1 td=$&ts30
meas tran ts31 when v(sae)=$&vh rise=32
meas tran tq0 when v(q1)=$&vh fall=1 td=$&ts31
let d1 = tq1 - ts30
let d0 = tq0 - ts31
if (d1 gt 0) and (d0 gt 0) and (d1 lt 3.9n) and (d0 lt 3.9n)
  let t_sae_q_ns = 1e9*d1
  if d0 gt d1
    let t_sae_q_ns = 1e9*d0
  end
end
let t_sae_q1_ns = 1e9*d1
let t_sae_q0_ns = 1e9*d0
* --- reset: OUT and OUTB high just before the last SAE rise, no static current with SAE low
let tr = 40n + 60*4n - 0.1n
meas tran ro0 find v(out0) at=$&tr
meas tran rb0 find v(outb0) at=$&tr
meas tran ro1 find v(out1) at=$&tr
meas tran rb1 find v(outb1) at=$&tr
meas tran ro2 find v(out2) at=$&tr
meas tran rb2 find v(outb2) at=$&tr
let reset_ok = (ro0 gt 0.95*vd) and (rb0 gt 0.95*vd) and (ro1 gt 0.95*vd) and (rb1 gt 0.95*vd) and (ro2 gt 0.95*vd) and (rb2 gt 0.95*vd)
let ta2 = tr - 0.8n
meas tran idd_rst avg i(Vdd) from=$&ta2 to=$&tr
let idd_reset_ua = -1e6*idd_rst
print sense_offset_mv kickback_mv vref_err_mv t_sae_q_ns t_sae_q1_ns t_sae_q0_ns vrefcap_pf reset_ok idd_reset_ua ok
.endc
.end
