// tb_sram16x16: self-checking bench of the sram16x16 model (model/sram16x16.sv), run by `make
// model-tb` (Icarus) and so by `make check`. It prints every failure, then PASS and FAIL counts,
// and ends with $fatal (non-zero exit) on any failure.
//
// Parts, in order (the first part is the reset test: from the first write and read of the
// power-up on, any unknown Q fails until the X cases begin):
//   1. power-up from 0 V (1 V/us) with A, D and WE unknown while CE is low; first write, first read
//   2. every address written and read with sixteen distinct words, then with their complements;
//      the Q edges of one read timed against the model's own equation, read energy counted
//   3. operation at 0.9 V (the data kept), reads slower than at 1.2 V
//   4. retention in the README's order: idle cycle, clock stopped, VDD = VDDA to 0.7 V at 1 V/us,
//      RET high, a hold of 10 ms (a record far too long for the transistors), RET low, back up,
//      idle cycle, read back
//   5. March C- over all 16 addresses with four data backgrounds
//   6. the leakage outputs against the table at its points and between them
//   7. every X case of the model: each shows X on Q (and on the words it names), then the macro
//      works again after a rewrite
// Five instances, one a corner, share the inputs: each loads its table, and each Q must agree
// with the typical one's after every read has landed.
`timescale 1ns / 1ps

module tb_sram16x16;
  localparam real TCYC = 20.0;         // ns; longer than every access in the tables at 0.9 V
  localparam real KREF = 0.75;

  logic clk = 1'b0, ce = 1'b0, we, ret = 1'b0;
  logic [3:0] a;
  logic [15:0] d;
  real vdd = 0.0, vdda = 0.0, vref = 0.0, vss = 0.0;
  wire [15:0] q, q_ss, q_ff, q_sf, q_fs;
  real e_tt, ibit_tt, imac_tt;
  real e_ss, ibit_ss, imac_ss, e_ff, ibit_ff, imac_ff, e_sf, ibit_sf, imac_sf, e_fs, ibit_fs, imac_fs;

  int n_pass = 0, n_fail = 0;

  // the table's four read terms at supply point kv summed at temperature point kt (rising or falling Q)
  function automatic real tsum_at(input int kt, input int kv, input bit rising);
    int k;
    k = kt * u.NV + kv;
    return u.tab(u.P_TREG, k) + u.tab(u.P_TDEC, k) + u.tab(u.P_TBL, k) + u.tab(rising ? u.P_TSQR : u.P_TSQF, k);
  endfunction

  // the same at the typical instance's TEMP_C (27 C): linear between the two temperature points, or
  // the one point of a table from before them
  function automatic real tsum(input int kv, input bit rising);
    real f;
    if (u.n_rt() < 2) return tsum_at(0, kv, rising);
    f = (27.0 - u.tab(u.P_RT, 0)) / (u.tab(u.P_RT, 1) - u.tab(u.P_RT, 0));
    return (1.0 - f) * tsum_at(0, kv, rising) + f * tsum_at(1, kv, rising);
  endfunction
  bit monitor = 1'b0;                  // the reset test: any X on Q fails while it is set

  sram16x16 #(.CORNER("tt"), .TEMP_C(27.0), .QUIET(1'b0)) u (
      .CLK(clk), .CE(ce), .WE(we), .RET(ret), .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]),
      .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
      .D8(d[8]), .D9(d[9]), .D10(d[10]), .D11(d[11]), .D12(d[12]), .D13(d[13]), .D14(d[14]), .D15(d[15]),
      .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
      .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]), .Q15(q[15]),
      .VREF(vref), .VDD(vdd), .VDDA(vdda), .VSS(vss), .E_READ_J(e_tt), .I_BIT_A(ibit_tt), .I_MACRO_A(imac_tt));

`define CORNER_INSTANCE(NAME, QW, E, IB, IM) \
  sram16x16 #(.CORNER(NAME), .TEMP_C(27.0), .QUIET(1'b1)) u_``QW ( \
      .CLK(clk), .CE(ce), .WE(we), .RET(ret), .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), \
      .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]), \
      .D8(d[8]), .D9(d[9]), .D10(d[10]), .D11(d[11]), .D12(d[12]), .D13(d[13]), .D14(d[14]), .D15(d[15]), \
      .Q0(QW[0]), .Q1(QW[1]), .Q2(QW[2]), .Q3(QW[3]), .Q4(QW[4]), .Q5(QW[5]), .Q6(QW[6]), .Q7(QW[7]), \
      .Q8(QW[8]), .Q9(QW[9]), .Q10(QW[10]), .Q11(QW[11]), .Q12(QW[12]), .Q13(QW[13]), .Q14(QW[14]), .Q15(QW[15]), \
      .VREF(vref), .VDD(vdd), .VDDA(vdda), .VSS(vss), .E_READ_J(E), .I_BIT_A(IB), .I_MACRO_A(IM));
  `CORNER_INSTANCE("ss", q_ss, e_ss, ibit_ss, imac_ss)
  `CORNER_INSTANCE("ff", q_ff, e_ff, ibit_ff, imac_ff)
  `CORNER_INSTANCE("sf", q_sf, e_sf, ibit_sf, imac_sf)
  `CORNER_INSTANCE("fs", q_fs, e_fs, ibit_fs, imac_fs)

  // ---- checks
  task automatic pass_fail(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %0t: %s", $realtime, what);
    end
  endtask

  task automatic check_q(input logic [15:0] want, input string what);
    pass_fail(q === want, $sformatf("%s: Q %h, want %h", what, q, want));
    pass_fail(q_ss === q && q_ff === q && q_sf === q && q_fs === q,
              $sformatf("%s: corners disagree: tt %h ss %h ff %h sf %h fs %h", what, q, q_ss, q_ff, q_sf, q_fs));
  endtask

  // the typical instance alone (the corners' accesses differ)
  task automatic check_q_tt(input logic [15:0] want, input string what);
    pass_fail(q === want, $sformatf("%s: Q %h, want %h", what, q, want));
  endtask

  task automatic check_q_all_x(input string what);
    pass_fail(q === 16'hxxxx, $sformatf("%s: Q %h, want all X", what, q));
  endtask

  always @(q) if (monitor && ^q === 1'bx) pass_fail(1'b0, $sformatf("reset test: Q unknown (%h) after the first write and read", q));

  // ---- supplies: VDD and VDDA together at 1 V/us (10 mV every 10 ns), VREF = k x VDD
  task automatic ramp(input real target);
    while (vdd < target - 0.005 || vdd > target + 0.005) begin
      #10;
      if (vdd < target) vdd = (target - vdd < 0.01) ? target : vdd + 0.01;
      else vdd = (vdd - target < 0.01) ? target : vdd - 0.01;
      vdda = vdd;
      vref = KREF * vdd;
    end
  endtask

  // ---- one cycle: inputs change while CLK is low, CLK rises at the half-cycle mark
  task automatic cycle(input logic c, input logic w, input logic [3:0] addr, input logic [15:0] data);
    ce = c;
    we = w;
    a = addr;
    d = data;
    #(TCYC / 2);
    clk = 1'b1;
    #(TCYC / 2);
    clk = 1'b0;
  endtask

  task automatic idle();
    cycle(1'b0, 1'bx, 4'bxxxx, 16'hxxxx);
  endtask

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    cycle(1'b1, 1'b1, addr, data);
  endtask

  // a read, then Q checked at the end of its cycle (the access has landed by then)
  task automatic read(input logic [3:0] addr, input logic [15:0] want, input string what);
    cycle(1'b1, 1'b0, addr, 16'hxxxx);
    check_q(want, $sformatf("%s: read %0d", what, addr));
  endtask

  function automatic logic [15:0] word(input int adr);
    logic [3:0] n;
    n = adr[3:0];
    return {~n, n, ~n, n};             // sixteen different words, every address bit in four data bits
  endfunction

  function automatic logic [15:0] board(input int adr);
    return adr[0] ? 16'h5555 : 16'hAAAA;
  endfunction

  // ---- March C- over the 16 words, data background bg
  task automatic march(input logic [15:0] bg);
    for (int i = 0; i < 16; i++) write(i[3:0], bg);
    for (int i = 0; i < 16; i++) begin read(i[3:0], bg, "march up r0"); write(i[3:0], ~bg); end
    for (int i = 0; i < 16; i++) begin read(i[3:0], ~bg, "march up r1"); write(i[3:0], bg); end
    for (int i = 15; i >= 0; i--) begin read(i[3:0], bg, "march down r0"); write(i[3:0], ~bg); end
    for (int i = 15; i >= 0; i--) begin read(i[3:0], ~bg, "march down r1"); write(i[3:0], bg); end
    for (int i = 0; i < 16; i++) read(i[3:0], bg, "march r0");
  endtask

  task automatic rewrite_all();
    for (int i = 0; i < 16; i++) write(i[3:0], word(i));
  endtask

  real t0, tr, tf, e0;

  initial begin
    $timeformat(-9, 3, " ns", 12);
    we = 1'bx;
    a = 4'bxxxx;
    d = 16'hxxxx;
    // ---- 1. power-up; the host holds CE low, the other inputs are unknown
    #50;
    ramp(1.2);
    #200;
    idle();
    idle();
    write(4'd0, 16'h1234);
    read(4'd0, 16'h1234, "first read");
    monitor = 1'b1;

    // ---- 2. distinct words and their complements at every address
    for (int i = 0; i < 16; i++) write(i[3:0], word(i));
    for (int i = 0; i < 16; i++) read(i[3:0], word(i), "words");
    for (int i = 0; i < 16; i++) write(i[3:0], ~word(i));
    for (int i = 0; i < 16; i++) read(i[3:0], ~word(i), "complements");
    // timing of one read that moves every bit (0x0000 -> 0xFFFF and back): rising bits land at
    // t_access(rise), falling ones at t_access(fall), nothing moves before
    write(4'd3, 16'h0000);
    write(4'd4, 16'hFFFF);
    read(4'd3, 16'h0000, "timing setup");
    tr = u.t_access_ns(1.2, 1'b1);
    tf = u.t_access_ns(1.2, 1'b0);
    pass_fail(tr > 0.3 && tr < 8.0 && tf > 0.3 && tf < 8.0, $sformatf("access at 1.2 V %.3f / %.3f ns, outside 0.3..8 ns", tr, tf));
    // the equation against the table itself: at the 1.2 V point the sum of its four terms (at
    // TEMP_C, 27 C: between the sums at the table's two temperatures, 27/85 of the way), at 1.15 V
    // the mean of the sums at 1.1 and 1.2 V
    begin
      real s11, s12, f12;
      s12 = tsum(3, 1'b1);
      s11 = tsum(2, 1'b1);
      f12 = tsum(3, 1'b0);
      pass_fail(u.tab(u.P_VDD, 3) == 1.2 && tr > s12 - 1e-9 && tr < s12 + 1e-9, $sformatf("access at 1.2 V %.4f ns, the table's terms add to %.4f", tr, s12));
      pass_fail(u.t_access_ns(1.15, 1'b1) > 0.5 * (s11 + s12) - 1e-9 && u.t_access_ns(1.15, 1'b1) < 0.5 * (s11 + s12) + 1e-9,
                $sformatf("access at 1.15 V %.4f ns, want %.4f (linear between the points)", u.t_access_ns(1.15, 1'b1), 0.5 * (s11 + s12)));
      pass_fail(tf > f12 - 1e-9 && tf < f12 + 1e-9, "falling access at 1.2 V is not the sum of the table's terms with t_sq falling");
    end
    ce = 1'b1; we = 1'b0; a = 4'd4; d = 16'hxxxx;
    #(TCYC / 2);
    clk = 1'b1;
    t0 = $realtime;
    #(tr - 0.01);
    check_q_tt(16'h0000, "rising bits before t_access");
    #0.02;
    check_q_tt(16'hFFFF, "rising bits at t_access");
    #(TCYC / 2 - tr - 0.01);
    clk = 1'b0;
    ce = 1'b1; we = 1'b0; a = 4'd3;
    #(TCYC / 2);
    clk = 1'b1;
    #(tf - 0.01);
    check_q_tt(16'hFFFF, "falling bits before t_access");
    #0.02;
    check_q_tt(16'h0000, "falling bits at t_access");
    #(TCYC / 2 - tf - 0.01);
    clk = 1'b0;
    $display("model access at tt 1.2 V: Q rising %.3f ns, Q falling %.3f ns", tr, tf);
    // energy: 16 reads add 16 x e_read(1.2 V)
    e0 = e_tt;
    for (int i = 0; i < 16; i++) read(i[3:0], i == 3 ? 16'h0000 : (i == 4 ? 16'hFFFF : ~word(i)), "energy reads");
    pass_fail((e_tt - e0) > 0.0 && ((e_tt - e0) - 16.0 * u.e_read_j(1.2)) < 1e-6 * (e_tt - e0)
              && ((e_tt - e0) - 16.0 * u.e_read_j(1.2)) > -1e-6 * (e_tt - e0),
              $sformatf("energy of 16 reads %.4g J, want 16 x %.4g J", e_tt - e0, u.e_read_j(1.2)));
    $display("model read energy at tt 1.2 V: %.4f pJ a word", u.e_read_j(1.2) * 1e12);

    // ---- 3. at 0.9 V (the cycle stays 20 ns)
    rewrite_all();
    ramp(0.9);
    #200;
    for (int i = 0; i < 16; i++) read(i[3:0], word(i), "0.9 V");
    pass_fail(u.t_access_ns(0.9, 1'b1) > tr && u.t_access_ns(0.9, 1'b0) > tf, "access at 0.9 V is not slower than at 1.2 V");
    pass_fail(u.t_access_ns(0.9, 1'b1) < TCYC / 2 && u.t_access_ns(0.9, 1'b0) < TCYC / 2, "access at 0.9 V longer than this bench's CLK-high phase");
    $display("model access at tt 0.9 V: Q rising %.3f ns, Q falling %.3f ns", u.t_access_ns(0.9, 1'b1), u.t_access_ns(0.9, 1'b0));
    for (int i = 0; i < 16; i++) write(i[3:0], ~word(i));
    for (int i = 0; i < 16; i++) read(i[3:0], ~word(i), "0.9 V complements");
    ramp(1.2);
    #200;

    // ---- 4. retention: checkerboard, idle cycle, clock stopped, 0.7 V, RET, a 10 ms hold
    for (int i = 0; i < 16; i++) write(i[3:0], board(i));
    read(4'd15, board(15), "before retention");
    idle();
    #2;
    ramp(0.7);
    #100;
    ret = 1'b1;
    #100;
    pass_fail(ibit_tt > 0.0 && imac_tt > ibit_tt, $sformatf("leakage at 0.7 V: bit %.4g A, macro %.4g A", ibit_tt, imac_tt));
    $display("model retention leakage at tt 0.7 V 27 C: %.2f pA a bit, %.3f nA the macro", ibit_tt * 1e12, imac_tt * 1e9);
    #10_000_000;
    ret = 1'b0;
    #100;
    ramp(1.2);
    #100;
    idle();
    for (int i = 0; i < 16; i++) read(i[3:0], board(i), "after a 10 ms retention");
    for (int i = 0; i < 16; i++) write(i[3:0], ~board(i));
    for (int i = 0; i < 16; i++) read(i[3:0], ~board(i), "after retention, inverse");

    // ---- 5. March C-, four data backgrounds
    march(16'h0000);
    march(16'h5555);
    march(16'h3333);
    march(16'h0F0F);

    // ---- 6. leakage against the table: at its points exactly, ln-linear between them
    begin
      real i0, i1, im, t0c, t1c;
      t0c = u.tab(u.P_LT, 1);
      t1c = u.tab(u.P_LT, 2);
      i0 = u.leak(u.P_IBIT, 0.7, t0c);
      i1 = u.leak(u.P_IBIT, 0.7, t1c);
      im = u.leak(u.P_IBIT, 0.7, 0.5 * (t0c + t1c));
      pass_fail(i0 > 0.999999 * u.tab(u.P_IBIT, 1) && i0 < 1.000001 * u.tab(u.P_IBIT, 1)
                && i1 > 0.999999 * u.tab(u.P_IBIT, 2) && i1 < 1.000001 * u.tab(u.P_IBIT, 2),
                $sformatf("leakage at the table's points %.6g, %.6g pA, the table's %.6g, %.6g", i0, i1, u.tab(u.P_IBIT, 1), u.tab(u.P_IBIT, 2)));
      pass_fail(im > 0.999 * $exp(0.5 * ($ln(i0) + $ln(i1))) && im < 1.001 * $exp(0.5 * ($ln(i0) + $ln(i1))),
                $sformatf("leakage between %.1f and %.1f C %.4g pA, want the geometric mean of %.4g and %.4g", t0c, t1c, im, i0, i1));
      pass_fail(u.leak(u.P_IBIT, 1.0, t0c) > i0, "leakage does not grow with the supply");
      pass_fail(u.leak(u.P_IBIT, 0.7, 85.0) > u.leak(u.P_IBIT, 0.7, 27.0), "leakage does not grow with temperature");
      pass_fail(u_q_ff.leak(u.P_IBIT, 0.7, 85.0) > 0.0, "no fast-corner leakage");
      $display("model retention leakage at ff 0.7 V 85 C: %.2f pA a bit (row i_retention: <= 600 pA)", u_q_ff.leak(u.P_IBIT, 0.7, 85.0));
    end

    // ---- 6b. the read terms in temperature: the table's points exactly, linear between them, held
    // outside 0 to 85 C (a table from before the temperature layout has one point: said, not tested)
    if (u.n_rt() == 2) begin
      real t0c, t1c, a0, a1, am;
      t0c = u.tab(u.P_RT, 0);
      t1c = u.tab(u.P_RT, 1);
      pass_fail(t0c == 0.0 && t1c == 85.0, $sformatf("the read terms' temperature points %.1f and %.1f C, want 0 and 85", t0c, t1c));
      a0 = u.at_vt(u.P_TBL, 1.05, t0c);
      a1 = u.at_vt(u.P_TBL, 1.05, t1c);
      am = u.at_vt(u.P_TBL, 1.05, 0.25 * t0c + 0.75 * t1c);
      pass_fail(a0 > 0.5 * (u.tab(u.P_TBL, 1) + u.tab(u.P_TBL, 2)) - 1e-9 && a0 < 0.5 * (u.tab(u.P_TBL, 1) + u.tab(u.P_TBL, 2)) + 1e-9
                && a1 > 0.5 * (u.tab(u.P_TBL, u.NV + 1) + u.tab(u.P_TBL, u.NV + 2)) - 1e-9
                && a1 < 0.5 * (u.tab(u.P_TBL, u.NV + 1) + u.tab(u.P_TBL, u.NV + 2)) + 1e-9,
                $sformatf("t_bl at 1.05 V: %.4f ns at %.0f C and %.4f ns at %.0f C, not the means of the table's 1.0 and 1.1 V points", a0, t0c, a1, t1c));
      pass_fail(am > 0.25 * a0 + 0.75 * a1 - 1e-9 && am < 0.25 * a0 + 0.75 * a1 + 1e-9,
                $sformatf("t_bl at 1.05 V three quarters of the way to %.0f C %.4f ns, want %.4f", t1c, am, 0.25 * a0 + 0.75 * a1));
      pass_fail(u.at_vt(u.P_TBL, 1.05, -40.0) == a0 && u.at_vt(u.P_TBL, 1.05, 125.0) == a1
                && u.at_vt(u.P_EREAD, 1.2, 125.0) == u.tab(u.P_EREAD, u.NV + 3),
                "the read terms are not held outside the table's temperatures");
      pass_fail(u.at_vt(u.P_TREG, 1.2, 27.0) != u.at_vt(u.P_TREG, 1.2, 85.0), "the read terms do not follow the temperature");
      // the whole macro is the array's VDDA (at most 256 bits' worth, the bit counting its write
      // drivers too) plus the periphery's VDD, at each table point (6 digits in the table)
      for (int k = 0; k < u.NLV * u.NLT; k++)
        pass_fail(u.tab(u.P_IPER, k) > 0.0 && u.tab(u.P_IMAC, k) >= u.tab(u.P_IPER, k)
                  && u.tab(u.P_IMAC, k) - u.tab(u.P_IPER, k) < 256e-3 * u.tab(u.P_IBIT, k) * 1.001 + 1e-5 * u.tab(u.P_IMAC, k),
                  $sformatf("leakage point %0d: macro %.4g nA, periphery %.4g nA, bit %.4g pA: the macro is not the array plus the periphery", k,
                            u.tab(u.P_IMAC, k), u.tab(u.P_IPER, k), u.tab(u.P_IBIT, k)));
      $display("model access at tt 1.05 V: Q rising %.3f ns at 0 C, %.3f ns at 85 C", u.at_vt(u.P_TREG, 1.05, 0.0) + u.at_vt(u.P_TDEC, 1.05, 0.0)
               + u.at_vt(u.P_TBL, 1.05, 0.0) + u.at_vt(u.P_TSQR, 1.05, 0.0), u.at_vt(u.P_TREG, 1.05, 85.0) + u.at_vt(u.P_TDEC, 1.05, 85.0)
               + u.at_vt(u.P_TBL, 1.05, 85.0) + u.at_vt(u.P_TSQR, 1.05, 85.0));
    end else
      $display("tb_sram16x16: the tt table is from before the temperature layout: the read terms in temperature are not tested");

    // ---- 7. the X cases; each ends with the macro working again
    monitor = 1'b0;
    rewrite_all();
    // A unknown in a read: Q X, no word touched
    cycle(1'b1, 1'b0, 4'b01x0, 16'hxxxx);
    check_q_all_x("A X in a read");
    read(4'd4, word(4), "after A X in a read");
    read(4'd6, word(6), "after A X in a read");
    // A unknown in a write: the two words it may name go X, no other
    cycle(1'b1, 1'b1, 4'b00x1, 16'h0000);
    check_q_all_x("A X in a write");
    read(4'd1, 16'hxxxx, "word 1 after A 00x1 in a write");
    read(4'd3, 16'hxxxx, "word 3 after A 00x1 in a write");
    read(4'd5, word(5), "word 5 after A 00x1 in a write");
    rewrite_all();
    // WE unknown: Q X and the addressed word X
    cycle(1'b1, 1'bx, 4'd7, 16'h0000);
    check_q_all_x("WE X");
    read(4'd7, 16'hxxxx, "word 7 after WE X");
    read(4'd8, word(8), "word 8 after WE X");
    rewrite_all();
    // CE unknown with WE low: Q X, the words kept
    read(4'd2, word(2), "before CE X");
    cycle(1'bx, 1'b0, 4'd9, 16'hxxxx);
    check_q_all_x("CE X");
    read(4'd9, word(9), "word 9 after CE X in a read");
    // D unknown in some bits: those bits X
    write(4'd10, 16'b0101_xxxx_1100_0011);
    check_q_all_x("D partly X in a write");
    read(4'd10, 16'b0101_xxxx_1100_0011, "D partly X");
    rewrite_all();
    // CLK rising to X in an access
    read(4'd11, word(11), "before CLK X");
    ce = 1'b1; we = 1'b0; a = 4'd11;
    #(TCYC / 2);
    clk = 1'bx;
    #(TCYC / 2);
    check_q_all_x("CLK rose to X");
    clk = 1'b0;
    read(4'd11, word(11), "after CLK X");
    // a read below the operating supply: Q X, the row lost
    ramp(0.85);
    #100;
    cycle(1'b1, 1'b0, 4'd12, 16'hxxxx);
    check_q_all_x("read at 0.85 V");
    ramp(1.2);
    #100;
    read(4'd12, 16'hxxxx, "word 12 after a read at 0.85 V");
    read(4'd13, word(13), "word 13 after a read at 0.85 V");
    rewrite_all();
    // VREF outside k x VDD
    vref = 0.65 * vdd;
    cycle(1'b1, 1'b0, 4'd14, 16'hxxxx);
    check_q_all_x("VREF at 0.65 x VDD");
    vref = KREF * vdd;
    rewrite_all();
    read(4'd14, word(14), "after VREF out of range");
    // VDDA below the retention level: every word X
    read(4'd0, word(0), "before VDDA drop");
    idle();
    ret = 1'b1;
    #100;
    ramp(0.7);
    while (vdda > 0.6) begin #10; vdda = vdda - 0.01; end
    check_q_all_x("VDDA at 0.6 V");
    while (vdda < 0.7) begin #10; vdda = vdda + 0.01; end
    ramp(1.2);
    ret = 1'b0;
    #100;
    idle();
    for (int i = 0; i < 16; i++) read(i[3:0], 16'hxxxx, "after VDDA at 0.6 V");
    rewrite_all();
    read(4'd1, word(1), "after VDDA drop and rewrite");
    // VDD (periphery) below the retention level: Q X, the words kept (VDDA held)
    idle();
    ret = 1'b1;
    #100;
    while (vdd > 0.6) begin #10; vdd = vdd - 0.01; vref = KREF * vdd; end
    check_q_all_x("VDD at 0.6 V");
    while (vdd < 1.2) begin #10; vdd = vdd + 0.01; vref = KREF * vdd; end
    ret = 1'b0;
    #100;
    idle();
    read(4'd1, word(1), "after VDD at 0.6 V, VDDA held");
    // RET raised during a read: Q X, even though the read would have landed
    ce = 1'b1; we = 1'b0; a = 4'd2;
    #(TCYC / 2);
    clk = 1'b1;
    #0.2;
    ret = 1'b1;
    #(TCYC / 2 - 0.2);
    clk = 1'b0;
    check_q_all_x("RET raised during a read");
    ret = 1'b0;
    idle();
    read(4'd2, 16'hxxxx, "word 2 after RET raised during a read");
    rewrite_all();
    // RET raised during a write: the word X
    ce = 1'b1; we = 1'b1; a = 4'd5; d = 16'h0000;
    #(TCYC / 2);
    clk = 1'b1;
    #1;
    ret = 1'b1;
    #(TCYC / 2 - 1);
    clk = 1'b0;
    ret = 1'b0;
    idle();
    read(4'd5, 16'hxxxx, "word 5 after RET raised during a write");
    rewrite_all();
    // an access while RET is high
    idle();
    ret = 1'b1;
    #5;
    cycle(1'b1, 1'b0, 4'd6, 16'hxxxx);
    check_q_all_x("read with RET high");
    ret = 1'b0;
    // an access at the first CLK rise after RET fell (no idle cycle)
    idle();
    ret = 1'b1;
    #5;
    idle();
    ret = 1'b0;
    cycle(1'b1, 1'b0, 4'd7, 16'hxxxx);
    check_q_all_x("read right after RET fell");
    idle();
    rewrite_all();
    read(4'd7, word(7), "after RET sequence errors and a rewrite");
    // RET unknown at an access
    ret = 1'bx;
    cycle(1'b1, 1'b0, 4'd8, 16'hxxxx);
    check_q_all_x("RET X at an access");
    ret = 1'b0;
    idle();
    rewrite_all();
    read(4'd8, word(8), "after RET X");
    // an idle cycle with every other input unknown changes nothing
    cycle(1'b0, 1'bx, 4'bxxxx, 16'hxxxx);
    check_q(word(8), "idle cycle with unknown inputs");

    $display("tb_sram16x16: PASS %0d FAIL %0d", n_pass, n_fail);
    if (n_fail > 0) $fatal(1, "tb_sram16x16: %0d checks failed", n_fail);
    $finish;
  end
endmodule
