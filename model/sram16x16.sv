// sram16x16: real-number SystemVerilog model of the 16-word x 16-bit SRAM macro (IHP SG13G2).
//
// For the sensor's digital simulations. It has the macro's ports (README.md, "Ports and timing")
// with the supplies and VREF as `real` volts against VSS, and three real outputs the transistors
// do not have: the read energy accumulated since time 0 and the retention leakage of a bit and of
// the whole macro. Every figure comes from the parameter table of the corner (model/params/, made
// by `make model` from block simulations: tools/model_params.tcl, benches/model_read.sp,
// benches/model_leak.sp and benches/model_periph.sp); the model computes nothing of its own beyond
// interpolation.
//
// The equations (v = VDD - VSS at the CLK rise, t = TEMP_C; each term interpolated linearly in v
// between the table's supply points, held at the end points outside them, at each of the table's
// two temperatures (0 and 85 C), then linearly in t between them, held outside them):
//   read access  t_access(v, t) = t_reg(v, t)        CLK rise -> the control's read register
//                               + t_dec(v, t)        register -> decode -> far-row read wordline RWL 50 %
//                               + t_bl(v, t)         RWL -> replica bitline past the detector's trip -> SAE 50 %
//                               + t_sq(v, t, edge)   SAE -> sense latch -> output latch -> Q 50 %, rising or falling
//                a Q bit that rises lands at the sum with t_sq_rise, one that falls with t_sq_fall,
//                a bit that does not change does not move;
//   read energy  E_READ_J += e_read(v, t) at every read asked (CE = 1, WE = 0 at a CLK rise);
//                (held outside 0 to 85 C, the operating range: the nearest simulated figure, not a
//                line drawn past it; the delay's slope in t changes sign with the supply, so a
//                line carried on would invent a figure no run made);
//   leakage      ln I_BIT_A and ln I_MACRO_A bilinear in VDDA and TEMP_C between the table's points
//                (retention state: RET high, CLK stopped, VDD = VDDA, worst of all-0, all-1 and
//                checkerboard), held at the supply end points, extrapolated in temperature along the
//                end segment. I_MACRO_A is the whole macro from both supply pins: the array side on
//                VDDA (cells, replica column, read-bitline precharge; worst pattern) and the periphery
//                on VDD (control, input registers, row decoder, sense and output latches, write
//                drivers; benches/model_periph.sp, DC, the top's own cells).
// A table from before the temperature layout (no P_RT entries: one temperature, the corner's) is read
// as such: its delays are held at every TEMP_C and its I_MACRO_A is the array side only; the model
// says so at time 0 (unless QUIET). tools/model_params.tcl writes only the new layout.
//
// Unknowns, never silence. Q goes X (all bits) and the words named go X when:
//   - an input that the cycle uses is X at a CLK rise (CE; with CE = 1: WE, A, RET, and D in a
//     write), or CLK itself rises from 0 to X: with WE possibly 1, every word whose address agrees
//     with A's known bits goes X; D X in a write makes those bits of the word X (an idle cycle
//     uses no input but CE, so its other inputs may be X);
//   - an access is asked with VDD or VDDA below the operating supply (0.9 V less VOP_TOL), or with
//     VREF outside k x VDD, k = 0.75 +/- 0.05: the accessed word goes X too (the row's CS is low in
//     an access, which leaves QB dynamic; an access out of its supply range may lose the row);
//   - RET is used outside its sequence (README: raise after a CLK rise with CE low; lower it one
//     idle cycle before the next access): RET rising (or going X) in a cycle that began with an
//     access, an access at a CLK rise while RET is high or X, an access at the first CLK rise
//     after RET fell before an idle one; the accessed word goes X with Q;
//   - VDDA falls below the retention level (0.7 V less VRET_TOL): every stored word goes X;
//   - VDD falls below the retention level: Q goes X (the output latches lose their state).
// A message names each case ($display, prefixed "sram16x16:"), unless QUIET is set.
//
// Not modelled: write timing (a write lands at its CLK rise), setup and hold times, the supply
// ramp rate (at most 1 V/us, README), the precharge and the short-CLK-high behaviour (F6: the
// transistors finish a read whose CLK-high phase is shorter than the access; so does the model).
`timescale 1ns / 1ps

module sram16x16 #(
    parameter string CORNER = "tt",    // tt ss ff sf fs: the parameter table of the process corner
    parameter real   TEMP_C = 27.0,    // junction temperature (C): the delays, the read energy and the leakage
    parameter bit    QUIET  = 1'b0     // 1: no messages for the X cases
) (
    input  wire CLK,
    input  wire CE,
    input  wire WE,
    input  wire RET,
    input  wire A0, A1, A2, A3,
    input  wire D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15,
    output wire Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9, Q10, Q11, Q12, Q13, Q14, Q15,
    input  real VREF,
    input  real VDD,
    input  real VDDA,
    input  real VSS,
    output real E_READ_J,              // read energy accumulated since time 0 (J)
    output real I_BIT_A,               // retention leakage a bit, worst pattern, at VDDA and TEMP_C (A)
    output real I_MACRO_A              // retention leakage of the whole macro, VDDA and VDD pins (A): see the head
);

  // ---- operating conditions (README, specification)
  localparam real VOP = 0.9;           // lowest operating supply
  localparam real VOP_TOL = 0.02;      // an access below VOP - VOP_TOL is out of range
  localparam real VRET = 0.7;          // retention supply
  localparam real VRET_TOL = 0.02;     // below VRET - VRET_TOL the array loses its data
  localparam real KREF = 0.75;         // VREF = KREF x VDD
  localparam real KREF_TOL = 0.05;

  // ---- the parameter tables: one function a corner, p_<corner>(index), generated files
  // index = quantity * 32 + point; a missing entry reads -1
  localparam int NV = 5;               // supply points of the read terms
  localparam int NRT = 2;              // temperature points of the read terms (a table may hold one)
  localparam int NLV = 7;              // supply points of the leakage
  localparam int NLT = 4;              // temperature points of the leakage
  localparam int P_VDD = 0;            // the read terms' supply points (V)
  localparam int P_TREG = 1;           // t_reg (ns), point = temperature point * NV + supply point
  localparam int P_TDEC = 2;           // t_dec (ns)
  localparam int P_TBL = 3;            // t_bl (ns)
  localparam int P_TSQR = 4;           // t_sq, Q rising (ns)
  localparam int P_TSQF = 5;           // t_sq, Q falling (ns)
  localparam int P_EREAD = 6;          // e_read (pJ), points as P_TREG
  localparam int P_LV = 7;             // the leakage's supply points (V)
  localparam int P_LT = 8;             // the leakage's temperature points (C)
  localparam int P_IBIT = 9;           // I bit (pA), point = supply point * NLT + temperature point
  localparam int P_IMAC = 10;          // I of the whole macro (nA), VDDA + VDD, same points
  localparam int P_RT = 11;            // the read terms' temperature points (C): 0 and 85
  localparam int P_IPER = 12;          // I of the periphery (nA), VDD pin, same points as P_IBIT

`include "sram16x16_tt.svh"
`include "sram16x16_ss.svh"
`include "sram16x16_ff.svh"
`include "sram16x16_sf.svh"
`include "sram16x16_fs.svh"

  function automatic real tab(input int quantity, input int point);
    int i;
    i = quantity * 32 + point;
    if (CORNER == "tt") return p_tt(i);
    if (CORNER == "ss") return p_ss(i);
    if (CORNER == "ff") return p_ff(i);
    if (CORNER == "sf") return p_sf(i);
    if (CORNER == "fs") return p_fs(i);
    return -1.0;
  endfunction

  // the table's count of read temperature points: 2 (0 and 85 C), or 1 for a table from before them
  // (neither P_RT entry there); a table with one of them only is garbled (the table check)
  function automatic int n_rt();
    return (tab(P_RT, 0) != -1.0 || tab(P_RT, 1) != -1.0) ? NRT : 1;
  endfunction

  // a read term at supply v at the table's temperature point kt: linear between the supply points,
  // held outside them
  function automatic real at_vdd(input int quantity, input real v, input int kt);
    real v0, v1;
    int b;
    b = kt * NV;
    if (v <= tab(P_VDD, 0)) return tab(quantity, b);
    for (int k = 1; k < NV; k++) begin
      v0 = tab(P_VDD, k - 1);
      v1 = tab(P_VDD, k);
      if (v <= v1) return tab(quantity, b + k - 1) + (tab(quantity, b + k) - tab(quantity, b + k - 1)) * (v - v0) / (v1 - v0);
    end
    return tab(quantity, b + NV - 1);
  endfunction

  // a read term at supply v and temperature t: linear in t between the two temperature points, held
  // outside them (0 to 85 C is the operating range; see the head)
  function automatic real at_vt(input int quantity, input real v, input real t);
    real t0, t1, f;
    if (n_rt() < 2) return at_vdd(quantity, v, 0);
    t0 = tab(P_RT, 0);
    t1 = tab(P_RT, 1);
    f = (t - t0) / (t1 - t0);
    if (f < 0.0) f = 0.0;
    if (f > 1.0) f = 1.0;
    return (1.0 - f) * at_vdd(quantity, v, 0) + f * at_vdd(quantity, v, 1);
  endfunction

  // a leakage at supply v and temperature t: ln I bilinear; supply held at the ends, temperature
  // extrapolated along the end segment (leakage grows about exponentially with temperature)
  function automatic real leak(input int quantity, input real v, input real t);
    int kv, kt;
    real fv, ft, l00, l01, l10, l11;
    kv = 0;
    for (int k = 1; k < NLV - 1; k++) if (v > tab(P_LV, k)) kv = k;
    fv = (v - tab(P_LV, kv)) / (tab(P_LV, kv + 1) - tab(P_LV, kv));
    if (fv < 0.0) fv = 0.0;
    if (fv > 1.0) fv = 1.0;
    kt = 0;
    for (int k = 1; k < NLT - 1; k++) if (t > tab(P_LT, k)) kt = k;
    ft = (t - tab(P_LT, kt)) / (tab(P_LT, kt + 1) - tab(P_LT, kt));
    l00 = $ln(tab(quantity, kv * NLT + kt));
    l01 = $ln(tab(quantity, kv * NLT + kt + 1));
    l10 = $ln(tab(quantity, (kv + 1) * NLT + kt));
    l11 = $ln(tab(quantity, (kv + 1) * NLT + kt + 1));
    return $exp((1.0 - fv) * ((1.0 - ft) * l00 + ft * l01) + fv * ((1.0 - ft) * l10 + ft * l11));
  endfunction

  // the figures the equations name, for a reader of the model (and its bench)
  function automatic real t_access_ns(input real v, input bit rising);
    return at_vt(P_TREG, v, TEMP_C) + at_vt(P_TDEC, v, TEMP_C) + at_vt(P_TBL, v, TEMP_C) + at_vt(rising ? P_TSQR : P_TSQF, v, TEMP_C);
  endfunction

  function automatic real e_read_j(input real v);
    return at_vt(P_EREAD, v, TEMP_C) * 1e-12;
  endfunction

  // the table must be whole: every entry the model reads is there and positive
  initial begin : table_check
    int bad;
    bad = 0;
    if (!(CORNER == "tt" || CORNER == "ss" || CORNER == "ff" || CORNER == "sf" || CORNER == "fs"))
      $fatal(1, "sram16x16: CORNER \"%s\" is none of tt ss ff sf fs", CORNER);
    for (int k = 0; k < NV; k++) if (!(tab(P_VDD, k) > 0.0)) bad++;
    for (int q = P_TREG; q <= P_EREAD; q++) for (int k = 0; k < n_rt() * NV; k++) if (!(tab(q, k) > 0.0)) bad++;
    if (n_rt() == 2) begin
      if (!(tab(P_RT, 0) >= 0.0 && tab(P_RT, 1) > tab(P_RT, 0))) bad++;
      for (int k = 0; k < NLV * NLT; k++) if (!(tab(P_IPER, k) > 0.0 && tab(P_IMAC, k) >= tab(P_IPER, k))) bad++;
    end else if (!QUIET)
      $display("sram16x16: the parameter table of corner %s is from before the temperature layout: its delays are held at every TEMP_C, and I_MACRO_A is the array side only", CORNER);
    for (int k = 0; k < NLV; k++) if (!(tab(P_LV, k) > 0.0)) bad++;
    for (int k = 0; k < NLT; k++) if (!(tab(P_LT, k) >= 0.0)) bad++;
    for (int k = 0; k < NLV * NLT; k++) if (!(tab(P_IBIT, k) > 0.0 && tab(P_IMAC, k) > 0.0)) bad++;
    for (int k = 1; k < NV; k++) if (!(tab(P_VDD, k) > tab(P_VDD, k - 1))) bad++;
    for (int k = 1; k < NLV; k++) if (!(tab(P_LV, k) > tab(P_LV, k - 1))) bad++;
    for (int k = 1; k < NLT; k++) if (!(tab(P_LT, k) > tab(P_LT, k - 1))) bad++;
    if (bad > 0) $fatal(1, "sram16x16: the parameter table of corner %s has %0d missing or disordered entries", CORNER, bad);
  end

  // ---- state
  logic [15:0] mem[16];                // the array
  logic [15:0] q_r;                    // the output latches
  int unsigned seq;                    // the latest read (or X event): older pending Q edges are dropped
  logic [63:0] pkt_r, pkt_f;           // pending Q edges: {seq, mask, value}, rising and falling bits
  logic clk_q, ret_q;                  // CLK and RET as last seen
  bit busy;                            // the cycle in progress began with an access (or a possible one)
  bit need_idle;                       // RET has fallen and no idle CLK rise has come since
  bit array_lost, periph_lost;         // VDDA / VDD below the retention level
  real e_acc;

  wire [3:0] a = {A3, A2, A1, A0};
  wire [15:0] d = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  assign {Q15, Q14, Q13, Q12, Q11, Q10, Q9, Q8, Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = q_r;
  assign E_READ_J = e_acc;
  assign I_BIT_A = leak(P_IBIT, VDDA - VSS, TEMP_C) * 1e-12;
  assign I_MACRO_A = leak(P_IMAC, VDDA - VSS, TEMP_C) * 1e-9;

  initial begin
    for (int r = 0; r < 16; r++) mem[r] = 'x;
    q_r = 'x;
    seq = 0;
    pkt_r = '0;
    pkt_f = '0;
    clk_q = 1'b0;
    ret_q = 1'b0;
    busy = 1'b0;
    need_idle = 1'b0;
    array_lost = 1'b1;
    periph_lost = 1'b1;
    e_acc = 0.0;
  end

  // ---- Q: unknown now, dropping every pending edge
  task automatic q_unknown(input string why);
    seq = seq + 1;
    q_r = 'x;
    if (!QUIET) $display("sram16x16: %0t: Q unknown: %s", $realtime, why);
  endtask

  // 1 where a bit of x is known
  function automatic logic [3:0] known(input logic [3:0] x);
    for (int i = 0; i < 4; i++) known[i] = (x[i] === 1'b0 || x[i] === 1'b1);
  endfunction

  // the words an access at address addr may reach (all those that agree with its known bits) go X
  task automatic words_unknown(input logic [3:0] addr, input string why);
    for (int r = 0; r < 16; r++)
      if ((((r[3:0] ^ addr) & known(addr)) === 4'b0000)) mem[r] = 'x;
    if (!QUIET) $display("sram16x16: %0t: word(s) at address %b unknown: %s", $realtime, addr, why);
  endtask

  // ---- a CLK rise (or a rise to X)
  task automatic clk_rise();
    real v, va;
    bit may_write, bad, out_of_range;
    string why;
    v = VDD - VSS;
    va = VDDA - VSS;
    if (CE === 1'b0) begin
      // no operation: registers are clock-gated, no input is used; an idle cycle ends RET's sequence
      busy = 1'b0;
      if (RET === 1'b0) need_idle = 1'b0;
      return;
    end
    busy = 1'b1;
    may_write = (WE !== 1'b0);
    bad = 1'b0;
    out_of_range = 1'b0;
    why = "";
    if (CLK !== 1'b1) begin bad = 1'b1; why = "CLK rose to X"; end
    else if (CE !== 1'b1) begin bad = 1'b1; why = "CE is X at a CLK rise"; end
    else if (WE !== 1'b0 && WE !== 1'b1) begin bad = 1'b1; why = "WE is X in an access"; end
    if (RET !== 1'b0) begin bad = 1'b1; out_of_range = 1'b1; why = "access with RET high or X"; end
    else if (need_idle) begin bad = 1'b1; out_of_range = 1'b1; why = "access before the idle cycle after RET"; end
    if (v < VOP - VOP_TOL || va < VOP - VOP_TOL) begin
      bad = 1'b1; out_of_range = 1'b1; why = $sformatf("access below the operating supply (VDD %.3f V, VDDA %.3f V)", v, va);
    end
    if (VREF - VSS < (KREF - KREF_TOL) * v || VREF - VSS > (KREF + KREF_TOL) * v) begin
      bad = 1'b1; out_of_range = 1'b1; why = $sformatf("access with VREF %.3f V outside k x VDD, k %.2f +/- %.2f", VREF - VSS, KREF, KREF_TOL);
    end
    if (WE === 1'b0 && CE === 1'b1) e_acc = e_acc + e_read_j(v);
    if (bad) begin
      q_unknown(why);
      if (may_write || out_of_range) words_unknown(a, why);
      return;
    end
    if (WE === 1'b1) begin
      // write: the word lands at the CLK rise; an unknown address may have written any word it names
      if (^a === 1'bx) begin
        q_unknown("A is X in a write");
        words_unknown(a, "A is X in a write");
      end else begin
        mem[a] = d;
        if (^d === 1'bx) q_unknown("D is X in a write (those bits of the word are X)");
      end
    end else begin
      // read: each Q bit that changes lands t_access after the rise, rising and falling bits apart
      logic [15:0] w, up, dn;
      real tr, tf;
      if (^a === 1'bx) begin
        q_unknown("A is X in a read");
        return;
      end
      w = mem[a];
      tr = t_access_ns(v, 1'b1);
      tf = t_access_ns(v, 1'b0);
      for (int i = 0; i < 16; i++) begin
        up[i] = (w[i] === 1'b1 && q_r[i] !== 1'b1) || (w[i] !== 1'b0 && w[i] !== 1'b1 && q_r[i] !== w[i] && tr <= tf);
        dn[i] = (w[i] === 1'b0 && q_r[i] !== 1'b0) || (w[i] !== 1'b0 && w[i] !== 1'b1 && q_r[i] !== w[i] && tf < tr);
      end
      seq = seq + 1;
      // tr and tf come from the table, whose entries the table check holds positive
      /* verilator lint_off ZERODLY */
      pkt_r <= #(tr) {seq, up, w};
      pkt_f <= #(tf) {seq, dn, w};
      /* verilator lint_on ZERODLY */
    end
  endtask

  // ---- one process for every event, so that simultaneous events resolve in a fixed order:
  // supplies, then RET, then CLK, then the Q edges that land. (Not combinational logic: an event
  // process that keeps state, which Verilator's lint reads as a latch.)
  /* verilator lint_off LATCH */
  always @(CLK, RET, VDD, VDDA, VSS, pkt_r, pkt_f) begin : events
    // supplies
    if (VDDA - VSS < VRET - VRET_TOL) begin
      if (!array_lost) begin
        for (int r = 0; r < 16; r++) mem[r] = 'x;
        if (!QUIET) $display("sram16x16: %0t: every word unknown: VDDA %.3f V below the retention level", $realtime, VDDA - VSS);
        q_unknown("VDDA below the retention level");
      end
      array_lost = 1'b1;
    end else array_lost = 1'b0;
    if (VDD - VSS < VRET - VRET_TOL) begin
      if (!periph_lost) q_unknown("VDD below the retention level");
      periph_lost = 1'b1;
    end else periph_lost = 1'b0;
    // RET: it may rise only in a cycle that began idle; while it is high (or X), and until an idle
    // CLK rise after it fell, no access may come
    if (RET !== ret_q) begin
      if (ret_q === 1'b0 && busy) begin
        q_unknown("RET raised in a cycle that began with an access");
        words_unknown(a, "RET raised during an access");
      end
      if (RET !== 1'b0 && RET !== 1'b1 && !QUIET) $display("sram16x16: %0t: RET is X", $realtime);
      if (RET !== 1'b0) need_idle = 1'b1;
      ret_q = RET;
    end
    // CLK
    if (CLK !== clk_q) begin
      if (clk_q === 1'b0) clk_rise();
      clk_q = CLK;
    end
    // Q edges that land now, unless a later read or an X event has overtaken them (applying a
    // landed packet again is harmless: it sets the same bits)
    if (pkt_r[63:32] == seq) q_r = (q_r & ~pkt_r[31:16]) | (pkt_r[15:0] & pkt_r[31:16]);
    if (pkt_f[63:32] == seq) q_r = (q_r & ~pkt_f[31:16]) | (pkt_f[15:0] & pkt_f[31:16]);
  end
  /* verilator lint_on LATCH */

endmodule
