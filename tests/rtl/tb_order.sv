`timescale 1ps/1ps
module tb_order;
`include "weights.svh"
  localparam int T = 38462;          // 26 MHz
  localparam int HALF = T / 2;
  localparam int NCONV = 12;         // conversions scripted
  localparam int NEDGE = 11 + 13 * NCONV + 1;  // ends in cycle 1 of one more conversion

  logic clk = 1'b0, rst_n, cmp_p = 1'b0, cmp_n = 1'b0;
  logic smp, clkc, rtop, valid;
  logic [9:0] ph, pl;
  logic [10:0] dout;
  sar_logic dut (.*);

  int errors = 0, checks = 0;
  int weight [10];
  initial begin
    weight = '{SAR_W0, SAR_W1, SAR_W2, SAR_W3, SAR_W4, SAR_W5, SAR_W6, SAR_W7, SAR_W8, SAR_W9};
  end

  // scripted {cmp_p, cmp_n} for decision k of conversion m
  logic [1:0] ans [NCONV + 1][1:11];
  int delay_ps [NCONV + 1][1:11];
  int unsigned lcg = 32'd12345;
  function automatic int unsigned rnd();
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return lcg >> 8;
  endfunction

  initial begin
    for (int m = 0; m <= NCONV; m++)
      for (int k = 1; k <= 11; k++) begin
        case (m)
          0: ans[m][k] = 2'b10;                          // every decision 1
          1: ans[m][k] = 2'b01;                          // every decision 0
          2: ans[m][k] = (k % 2) ? 2'b10 : 2'b01;        // 1 0 1 0 ...
          3: ans[m][k] = (k % 2) ? 2'b01 : 2'b10;        // 0 1 0 1 ...
          4: ans[m][k] = (k == 1) ? 2'b10 : 2'b01;       // only d1
          5: ans[m][k] = (k == 10) ? 2'b10 : 2'b01;      // only d10
          6: ans[m][k] = (k == 11) ? 2'b10 : 2'b01;      // only d11 (the LSB)
          7: ans[m][k] = (k % 3 == 0) ? 2'b11 : 2'b10;   // invalid answers read as 0
          8: ans[m][k] = (k % 3 == 1) ? 2'b00 : 2'b10;   // undecided answers read as 0
          default: ans[m][k] = 2'(rnd() % 4);
        endcase
        delay_ps[m][k] = 300 + int'(rnd() % 16000);   // decides within 16.3 ns of clkc rising
      end
  end

  function automatic bit dec(input int m, input int k);
    return ans[m][k][1] & ~ans[m][k][0];
  endfunction

  function automatic int code(input int m);
    int s = 0;
    for (int k = 1; k <= 10; k++) s += dec(m, k) * 2 * weight[10 - k];
    return s + dec(m, 11);
  endfunction

  // clock, reset and comparator
  int nrise = -1000;   // index of the last rising edge after rst_n rose (E0 = 0)
  bit released = 0;
  always #(HALF) clk = ~clk;
  initial begin
    rst_n = 1'b1;
    #(100);
    rst_n = 1'b0;
    #(3 * T + 7000);
    rst_n = 1'b1;      // between edges
    released = 1;
  end
  always @(posedge clk) if (released) nrise = (nrise < 0) ? 0 : nrise + 1;

  int npulse = 0;      // clkc pulses since release
  always @(posedge clkc) begin : comparator
    int g, m, k;
    g = nrise - 11;
    m = g / 13;
    k = g % 13 - 1;    // cycle k + 1 evaluates d_k
    npulse++;
    if (g < 0 || k < 1 || k > 11 || m >= NCONV) begin
      $display("FAIL clkc pulse at edge %0d outside cycles 2 .. 12", nrise);
      errors++;
    end else begin
      #(delay_ps[m][k]);
      {cmp_p, cmp_n} = ans[m][k];
    end
  end

  // predicted outputs
  // cycle c of conversion m starts on rising edge 11 + 13m + c after the release of rst_n
  task automatic check(input int n, input bit high, input string at);
    int g, m, c, applied;
    logic e_smp, e_clkc, e_rtop, e_valid;
    logic [9:0] e_ph, e_pl;
    logic [10:0] e_dout;
    g = n - 11;
    e_smp = 0; e_clkc = 0; e_valid = 0; e_dout = 0; e_ph = 0; e_pl = 0;
    // top plates held in reset, until the first falling edge after the synchroniser, and in
    // the low phase of cycle 12
    e_rtop = (g < 0) ? (n <= 0 || (n == 1 && high) || (n == 10 && !high)) : 0;
    if (g >= 0) begin
      m = g / 13;
      c = g % 13;
      e_smp = (c == 0) || (c == 1 && high);
      e_clkc = (c >= 2) && high;
      e_rtop = (c == 12) && !high;
      applied = (c < 2) ? 0 : (c == 12 && !high) ? 0 : (c >= 12) ? 10 : (high ? c - 2 : c - 1);
      for (int k = 1; k <= applied; k++)
        if (dec(m, k)) e_pl[10 - k] = 1'b1; else e_ph[10 - k] = 1'b1;
      if (m >= 1) begin
        e_valid = 1;
        e_dout = 11'(code(m - 1));
      end
    end
    checks++;
    if ({smp, clkc, rtop, ph, pl, dout, valid} !== {e_smp, e_clkc, e_rtop, e_ph, e_pl, e_dout, e_valid}) begin
      errors++;
      if (errors <= 20)
        $display("FAIL edge %0d %s (cycle %0d): smp %b/%b clkc %b/%b rtop %b/%b ph %b/%b pl %b/%b dout %0d/%0d valid %b/%b (got/expected)",
                 n, at, (g >= 0) ? g % 13 : g, smp, e_smp, clkc, e_clkc, rtop, e_rtop, ph, e_ph,
                 pl, e_pl, dout, e_dout, valid, e_valid);
    end
  endtask

  always @(posedge clk) if (released) begin : sample   // done within the cycle
    int n;
    n = nrise;
    #(3000) check(n, 1, "after rise");
    #(HALF - 4000) check(n, 1, "before fall");
    #(4000) check(n, 0, "after fall");
    #(HALF - 4000) check(n, 0, "before rise");
  end


  // every output change, within 3 ns of its edge
  realtime t_rise = -1.0e9, t_fall = -1.0e9;
  always @(posedge clk) t_rise = $realtime;
  always @(negedge clk) t_fall = $realtime;
  logic [34:0] prev_out;
  wire [34:0] outs = {rtop, smp, clkc, ph, pl, dout, valid};
  initial prev_out = 'x;

  // whether bit b of outs (valid 0, dout 1 .. 11, pl 12 .. 21, ph 22 .. 31, clkc 32, smp 33,
  // rtop 34) may change to v now
  function automatic bit change_ok(input int b, input logic v);
    int g, c, i;
    bit after_rise, after_fall;
    after_rise = clk === 1'b1 && ($realtime - t_rise) <= 3000;
    after_fall = clk === 1'b0 && ($realtime - t_fall) <= 3000;
    g = nrise - 11;
    if (b == 34 && g < 0)                      // rtop: released, then held before the first sample
      return v ? (after_fall && nrise == 10) : (after_fall && nrise == 1);
    if (g < 0) return 0;                       // nothing else moves in the hold
    c = g % 13;
    if (b == 34) return v ? (after_fall && c == 12) : (after_rise && c == 0);        // rtop
    if (b == 33) return v ? (after_rise && c == 0) : (after_fall && c == 1);        // smp
    if (b == 32) return v ? (after_rise && c >= 2) : (after_fall && c >= 2);        // clkc
    if (b >= 12) begin                                                               // ph, pl
      i = (b >= 22) ? b - 22 : b - 12;
      if (!v) return after_fall && c == 12;    // back to vcm once d11 is captured
      return after_fall && c == 11 - i && (dec(g / 13, 10 - i) == (b < 22));
    end
    return after_rise && c == 0 && g >= 13;    // dout, valid
  endfunction

  always @(outs) if (released) begin
    for (int b = 0; b < 35; b++)
      if (outs[b] !== prev_out[b] && prev_out[b] !== 1'bx) begin
        checks++;
        if (!change_ok(b, outs[b])) begin
          errors++;
          if (errors <= 20)
            $display("FAIL output bit %0d changed to %b at %0t (edge %0d, cycle %0d, clk %b)",
                     b, outs[b], $time, nrise, (nrise - 11) % 13, clk);
        end
      end
    prev_out = outs;
  end

  initial begin
    wait (nrise == NEDGE);
    if (npulse != 11 * NCONV) begin
      $display("FAIL %0d clkc pulses, expected %0d", npulse, 11 * NCONV);
      errors++;
    end
    if (errors == 0) $display("PASS tb_order checks=%0d conversions=%0d W=%0d", checks, NCONV, SAR_WTOTAL);
    else $display("FAIL tb_order errors=%0d checks=%0d", errors, checks);
    $finish;
  end
endmodule
