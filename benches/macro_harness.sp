* macro_harness: the bench side of every whole-macro bench of sram16x16 (included by the decks).
* Each input pin is driven through a kit buffer (real edges) from a bench source node s_<pin>;
* each Q is loaded by a kit buffer input and 5 fF; VREF comes through 1 kOhm from 0.75 x VDD.
* The bench buffers and loads run from their own supply vdrv, so the macro's pins (VDD, VDDA)
* carry only the macro's current. The deck defines vdd, vdda, vdrv and the s_* sources.
*
* Time base of every whole-macro bench: cycle n starts at the CLK rise t0 + n tcyc; edges tr.
* The read is self-timed from the CLK rise, so the cycle follows the supply: at each supply it
* leaves the slowest corner there its access, the precharge in the CLK-low phase and the 0.2 ns
* sampling margin (ss, 0.9 V, 0 C: access 7.0 ns, schematic, first cut; 0.8 V is the stretch
* row's supply). t0 leaves the supply ramp (100 ns) and the power-up settling 50 ns. The decks
* write t0 and tcyc as the columns v(t0_ns) and v(tcyc_ns) of their q.txt, which
* tools/readback.tcl reads, so the deck and the read-back share one time base.
* Every whole-macro transient steps at most tcyc/50 (0.2 ns at 10 ns): with 1 ns the step control
* took 0.26 ns steps across the replica detector's trip and then stopped ('timestep too small')
* at the next step (pattern, fs 1.32 V, 351.4 ns; tt 1.2 V, 421.8 ns; doc/failures.md N2).
.param t0=150n tr=100p tcyc={vdd > 1.05 ? 10n : (vdd > 0.85 ? 16n : 24n)}
* TMAX of every whole-macro transient: tcyc/tmaxdiv (make robust runs tmaxdiv 25 and 100 beside it)
.param tmaxdiv=50
VT0 t0_ns 0 {t0/1n}
VTC tcyc_ns 0 {tcyc/1n}
XBCLK CLK s_clk vdrv 0 sg13g2_buf_4
XBCE CE s_ce vdrv 0 sg13g2_buf_1
XBWE WE s_we vdrv 0 sg13g2_buf_1
XBRET RET s_ret vdrv 0 sg13g2_buf_1
XBA0 A0 s_a0 vdrv 0 sg13g2_buf_1
XBA1 A1 s_a1 vdrv 0 sg13g2_buf_1
XBA2 A2 s_a2 vdrv 0 sg13g2_buf_1
XBA3 A3 s_a3 vdrv 0 sg13g2_buf_1
XBD0 D0 s_d0 vdrv 0 sg13g2_buf_1
XBD1 D1 s_d1 vdrv 0 sg13g2_buf_1
XBD2 D2 s_d2 vdrv 0 sg13g2_buf_1
XBD3 D3 s_d3 vdrv 0 sg13g2_buf_1
XBD4 D4 s_d4 vdrv 0 sg13g2_buf_1
XBD5 D5 s_d5 vdrv 0 sg13g2_buf_1
XBD6 D6 s_d6 vdrv 0 sg13g2_buf_1
XBD7 D7 s_d7 vdrv 0 sg13g2_buf_1
XBD8 D8 s_d8 vdrv 0 sg13g2_buf_1
XBD9 D9 s_d9 vdrv 0 sg13g2_buf_1
XBD10 D10 s_d10 vdrv 0 sg13g2_buf_1
XBD11 D11 s_d11 vdrv 0 sg13g2_buf_1
XBD12 D12 s_d12 vdrv 0 sg13g2_buf_1
XBD13 D13 s_d13 vdrv 0 sg13g2_buf_1
XBD14 D14 s_d14 vdrv 0 sg13g2_buf_1
XBD15 D15 s_d15 vdrv 0 sg13g2_buf_1
* sense reference: kref x VDD (it follows the supply ramps) through the host's 1 kOhm; kref 0.75 as
* the plan sets it (runs at 0.72 and 0.78 move it with --at kref=...)
.param kref=0.75
BREF vref_s 0 V = kref*V(vdd)
RREF vref_s VREF 1k
XDUT CLK CE WE RET A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VREF vdd vdda 0 sram16x16
* output loads
XLQ0 ql0 Q0 vdrv 0 sg13g2_buf_1
XLQ1 ql1 Q1 vdrv 0 sg13g2_buf_1
XLQ2 ql2 Q2 vdrv 0 sg13g2_buf_1
XLQ3 ql3 Q3 vdrv 0 sg13g2_buf_1
XLQ4 ql4 Q4 vdrv 0 sg13g2_buf_1
XLQ5 ql5 Q5 vdrv 0 sg13g2_buf_1
XLQ6 ql6 Q6 vdrv 0 sg13g2_buf_1
XLQ7 ql7 Q7 vdrv 0 sg13g2_buf_1
XLQ8 ql8 Q8 vdrv 0 sg13g2_buf_1
XLQ9 ql9 Q9 vdrv 0 sg13g2_buf_1
XLQ10 ql10 Q10 vdrv 0 sg13g2_buf_1
XLQ11 ql11 Q11 vdrv 0 sg13g2_buf_1
XLQ12 ql12 Q12 vdrv 0 sg13g2_buf_1
XLQ13 ql13 Q13 vdrv 0 sg13g2_buf_1
XLQ14 ql14 Q14 vdrv 0 sg13g2_buf_1
XLQ15 ql15 Q15 vdrv 0 sg13g2_buf_1
CLQ0 Q0 0 5f
CLQ1 Q1 0 5f
CLQ2 Q2 0 5f
CLQ3 Q3 0 5f
CLQ4 Q4 0 5f
CLQ5 Q5 0 5f
CLQ6 Q6 0 5f
CLQ7 Q7 0 5f
CLQ8 Q8 0 5f
CLQ9 Q9 0 5f
CLQ10 Q10 0 5f
CLQ11 Q11 0 5f
CLQ12 Q12 0 5f
CLQ13 Q13 0 5f
CLQ14 Q14 0 5f
CLQ15 Q15 0 5f
