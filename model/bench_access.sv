// bench_access: the sram16x16 model's read access at one corner, supply and temperature, with the schedule of
// benches/access.sp, for the model bench (tools/model_bench.tcl): from a supply ramp, write 0x0000
// to address 15 and 0xFFFF to address 14, then six reads alternating 15, 14 so that every Q falls
// and rises; t_access_model_ns is the worst CLK rise to Q change over reads 2..6, every bit that
// changes. The cycle follows the supply as in benches/macro_harness.sp (10 ns from 1.05 V, 16 ns
// from 0.85 V, else 24 ns). Prints `name = value` lines; $fatal when a read is wrong or X.
`timescale 1ns / 1ps

`ifndef BENCH_CORNER
`define BENCH_CORNER "tt"
`endif
`ifndef BENCH_VDD
`define BENCH_VDD 1.2
`endif
`ifndef BENCH_TEMP
`define BENCH_TEMP 27
`endif

// the corner, supply and temperature come as macros (iverilog -DBENCH_CORNER='"ss"' -DBENCH_VDD=0.9 -DBENCH_TEMP=0)
module bench_access;
  localparam real VDD_V = `BENCH_VDD;
  localparam real TCYC = VDD_V > 1.05 ? 10.0 : (VDD_V > 0.85 ? 16.0 : 24.0);
  logic clk = 1'b0, ce = 1'b0, we = 1'b0, ret = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'h0000;
  real vdd = 0.0;
  real vref, e, ib, im;
  wire [15:0] q;
  assign vref = 0.75 * vdd;

  sram16x16 #(.CORNER(`BENCH_CORNER), .TEMP_C(`BENCH_TEMP), .QUIET(1'b0)) u (
      .CLK(clk), .CE(ce), .WE(we), .RET(ret), .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]),
      .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
      .D8(d[8]), .D9(d[9]), .D10(d[10]), .D11(d[11]), .D12(d[12]), .D13(d[13]), .D14(d[14]), .D15(d[15]),
      .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
      .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]), .Q12(q[12]), .Q13(q[13]), .Q14(q[14]), .Q15(q[15]),
      .VREF(vref), .VDD(vdd), .VDDA(vdd), .VSS(0.0), .E_READ_J(e), .I_BIT_A(ib), .I_MACRO_A(im));

  real t_rise, t_worst;
  bit timing;
  logic [15:0] q_prev;
  // every Q change in a timed read: its time after the CLK rise
  always @(q) if (timing && q !== q_prev && $realtime - t_rise > t_worst) t_worst = $realtime - t_rise;

  // a cycle: the inputs change at the CLK fall (now); Q of the previous read is checked just before
  // the rise (as benches/access.sp's read-back samples it), then CLK rises and falls
  task automatic cycle(input logic c, input logic w, input logic [3:0] addr, input logic [15:0] data, input bit timed,
                       input bit check, input logic [15:0] want);
    ce = c; we = w; a = addr; d = data;
    #(TCYC / 2 - 0.2);
    if (check && q !== want) $fatal(1, "bench_access: a read gave %h, want %h", q, want);
    #0.2;
    q_prev = q;
    timing = timed;
    clk = 1'b1;
    t_rise = $realtime;
    #(TCYC / 2);
    clk = 1'b0;
  endtask

  initial begin
    t_worst = 0.0;
    timing = 1'b0;
    for (int k = 1; k <= 100; k++) begin #1; vdd = VDD_V * k / 100.0; end
    #50;
    cycle(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0, 1'b0, 16'h0000);
    cycle(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0, 1'b0, 16'h0000);
    cycle(1'b1, 1'b1, 4'd15, 16'h0000, 1'b0, 1'b0, 16'h0000);
    cycle(1'b1, 1'b1, 4'd14, 16'hFFFF, 1'b0, 1'b0, 16'h0000);
    // reads 1..6: 15, 14, 15, ...; reads 2..6 timed; each checked before the next rise
    for (int n = 0; n < 6; n++)
      cycle(1'b1, 1'b0, n % 2 == 0 ? 4'd15 : 4'd14, 16'h0000, n > 0, n > 0, n % 2 == 0 ? 16'hFFFF : 16'h0000);
    cycle(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0, 1'b1, 16'hFFFF);
    timing = 1'b0;
    if (!(t_worst > 0.0)) $fatal(1, "bench_access: no Q edge was timed");
    $display("t_access_model_ns = %.4f", t_worst);
    $display("t_access_model_rise_ns = %.4f", u.t_access_ns(VDD_V, 1'b1));
    $display("t_access_model_fall_ns = %.4f", u.t_access_ns(VDD_V, 1'b0));
    $display("e_read_model_pj = %.4f", u.e_read_j(VDD_V) * 1e12);
    $finish;
  end
endmodule
