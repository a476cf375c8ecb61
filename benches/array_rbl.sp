array_rbl bench: read of the far cell of the extracted array (row 15, column 15)
* Supplies ramp (state from the ramp, no .op); row 15 writes a 1 into column 15 (CS15 low, WWL15 high, WBL15 = VDD),
* then RBL15 is precharged by the macro's precharge device and released, CS15 falls and RWL15 rises through kit
* buffers at the decoder edge; rbl_half_ns is RWL15 50 % at that edge to RBL15 at VDDA/2 (999 if RBL15 never gets there).

* supplies: VDDA = VDD ramp; VSSA is the array's own source node (footer inside the array, RET_N high)
Vdd vdd 0 PWL(0 0 20n {vdd})

* row 15 controls and column 15 write data: PWL with 100 ps edges into kit buffers supplied from VDD
Vcs  csin  0 PWL(0 0 20n {vdd} 40n {vdd} 40.1n 0 44.5n 0 44.6n {vdd} 60n {vdd} 60.1n 0)
Vwwl wwlin 0 PWL(0 0 41n 0 41.1n {vdd} 45n {vdd} 45.1n 0)
Vrwl rwlin 0 PWL(0 0 60.5n 0 60.6n {vdd})
Vpre prein 0 PWL(0 0 59n 0 59.1n {vdd})
Vwd  wdin  0 PWL(0 0 20n {vdd})
Xbcs  cs15  csin  vdd 0 sg13g2_buf_4
Xbwwl wwl15 wwlin vdd 0 sg13g2_buf_4
Xbrwl rwl15 rwlin vdd 0 sg13g2_buf_4
Xbpre pre_n prein vdd 0 sg13g2_buf_1
Xbwd  wbl15 wdin  vdd 0 sg13g2_buf_2
Xiwd  wblb15 wdin vdd 0 sg13g2_inv_2
* the precharge of RBL15: the macro's device (cells/precharge.sp, W 0.6 um L 0.3 um), off from 59 ns
XMpre rbl15 pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* the array: other columns' write lines on VSS, their read lines and RBLR held at VDDA (precharged),
* other rows in hold (word lines on VSS, CS on VDDA), RET_N on VDDA (switch on)
Xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wbl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wblb15 vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl15 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 rwl15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd cs15 vdd vdd
+ vssa 0 array

.save v(vdd) v(rwl15) v(rbl15) v(cs15) v(wwl15) v(vssa)

.control
set num_threads=1
tran 10p 66n 0 20p
let vd = 0
meas tran vd find v(vdd) at=58n
let vh = vd/2
let t0 = -1
let t1 = -1
meas tran t0 when v(rwl15)=$&vh rise=1 from=59n
meas tran t1 when v(rbl15)=$&vh fall=1 from=59n
* RBL15 must still be precharged (above VDDA - 50 mV) when RWL15 rises
let vpre = 0
meas tran vpre find v(rbl15) at=60.5n
let rbl_half_ns = (t1 - t0)*1e9
if (t0 lt 0) or (t1 le t0) or (vpre lt vd - 0.05)
  let rbl_half_ns = 999
end
echo "rbl_half_ns = $&rbl_half_ns"
.endc
.end
