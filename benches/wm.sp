wm: write margin of one product bitcell (wordline write-trip, both directions)
* One bitcell, CS low, lines set to write the opposite of the held value, WWL ramped slowly
* (vdd in 10 us) after a supply ramp and a write that set the old state; the trip is the WWL
* voltage where Q and QB cross; wm_v = vdd - trip, the worse of 1-over-0 and 0-over-1 (-1: no flip).
* t (us): 0-1 supply ramp; 1.2-1.8 write Q=0; 2 CS low; 2.2-12.2 WWL ramp writes 1; 12.4 WWL low;
*        12.5 CS high; 12.7 lines swap; 13 CS low; 13.2-23.2 WWL ramp writes 0.
VDDA vdda 0 PWL(0 0 1u {vdd})
VSSA vssa 0 0
* line drivers: PWL with 10 ns edges through 1 kOhm (bench source impedance)
VWBL  wbl0  0 PWL(0 0 2.1u 0 2.11u {vdd} 12.7u {vdd} 12.71u 0)
VWBLB wblb0 0 PWL(0 0 1u {vdd} 2.1u {vdd} 2.11u 0 12.7u 0 12.71u {vdd})
RWBL  wbl0  wbl  1k
RWBLB wblb0 wblb 1k
VWWL wwl0 0 PWL(0 0 1.2u 0 1.21u {vdd} 1.8u {vdd} 1.81u 0 2.2u 0 12.2u {vdd} 12.4u {vdd} 12.41u 0
+ 13.2u 0 23.2u {vdd} 23.3u {vdd})
RWWL wwl0 wwl 1k
VCS cs0 0 PWL(0 0 1u {vdd} 2u {vdd} 2.01u 0 12.5u 0 12.51u {vdd} 13u {vdd} 13.01u 0)
RCS cs0 cs 1k
VRWL rwl 0 0
XC wbl wblb vdda wwl rwl cs vdda vssa 0 bitcell
.save v(wwl) v(xc.q) v(xc.qb) v(vdda)
* trapezoidal integration for this bench: with the configuration's gear method (reltol 1e-3 or
* 1e-4) one or two of 100 samples at ff or tt, 0 C, stopped with 'timestep too small' while the
* cell flipped on the slowly ramped wordline (doc/failures.md)
.options method=trap
.control
set num_threads=1
tran 2n 23.3u 0 10n
* the old state must be set before each ramp, and the new one held after it
meas tran q_before1 find v(xc.q) at=2.15u
meas tran q_after1  find v(xc.q) at=12.6u
meas tran q_after2  find v(xc.q) at=23.25u
meas tran vdd_v find v(vdda) at=23.25u
let ok1 = (q_before1 lt 0.2*vdd_v) and (q_after1 gt 0.8*vdd_v)
let ok2 = (q_after1 gt 0.8*vdd_v) and (q_after2 lt 0.2*vdd_v)
let wm1 = -1
let wm0 = -1
if ok1
  meas tran trip1 find v(wwl) when v(xc.q)=v(xc.qb) rise=1 from=2.2u to=12.4u
  let wm1 = vdd_v - trip1
end
if ok2
  meas tran trip0 find v(wwl) when v(xc.q)=v(xc.qb) fall=1 from=13.2u to=23.3u
  let wm0 = vdd_v - trip0
end
let wm = wm1
if wm0 lt wm1
  let wm = wm0
end
echo "wm_write1_v = $&wm1"
echo "wm_write0_v = $&wm0"
echo "wm_v = $&wm"
.endc
.end
