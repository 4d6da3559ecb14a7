`timescale 1ps/1ps
module tb_reset;
  localparam int T = 38462;
  localparam int HALF = T / 2;

  logic clk = 1'b0, rst_n = 1'bx, cmp_p = 1'bx, cmp_n = 1'bx;
  logic smp, clkc, rtop, valid;
  logic [9:0] ph, pl;
  logic [10:0] dout;
  sar_logic dut (.*);

  int errors = 0, checks = 0;
  int unsigned lcg = 32'd777;
  function automatic int unsigned rnd();
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return lcg >> 8;
  endfunction

  always #(HALF) clk = ~clk;

  // comparator, unknown until clocked
  always @(posedge clkc) begin
    #(3000);
    cmp_p = rnd() % 2;
    cmp_n = ~cmp_p;
  end

  // no X or Z on any output
  bit armed = 0;
  wire [33:0] outs = {smp, clkc, ph, pl, dout, valid};
  always @(outs) if (armed && $isunknown(outs)) begin
    errors++;
    if (errors < 10) $display("FAIL unknown output at %0t: %b", $time, outs);
  end
  always #(500) if (armed) begin
    checks++;
    if ($isunknown(outs)) begin
      errors++;
      if (errors < 10) $display("FAIL unknown output at %0t: %b", $time, outs);
    end
  end

  task automatic expect_reset_state(input string at);
    checks++;
    if (outs !== 34'd0 || rtop !== 1'b1) begin
      errors++;
      $display("FAIL %s: outputs %b rtop %b, all low and rtop high expected", at, outs, rtop);
    end
  endtask

  // hold, then the first conversion
  // E0 is the first rising edge after the release, and valid rises on E24 as the second
  // conversion starts
  task automatic after_release(input string name);
    int n;
    n = -1;
    while (n < 26) begin
      @(posedge clk);
      n++;
      #(1000);
      checks++;
      if (n <= 10 && (smp !== 1'b0 || clkc !== 1'b0)) begin
        errors++;
        $display("FAIL %s: edge E%0d in the hold: smp %b clkc %b", name, n, smp, clkc);
      end
      if (n <= 10 && (ph !== 10'd0 || pl !== 10'd0)) begin
        errors++;
        $display("FAIL %s: edge E%0d in the hold: pairs moved", name, n);
      end
      if (n >= 2 && n <= 10 && rtop !== 1'b0) begin
        errors++;
        $display("FAIL %s: edge E%0d in the hold: top plates held", name, n);
      end
      if (n == 11 && smp !== 1'b1) begin
        errors++;
        $display("FAIL %s: smp not high at E11, the end of an 11-cycle hold", name);
      end
      if (n < 24 && valid !== 1'b0) begin
        errors++;
        $display("FAIL %s: valid high at E%0d, before the first conversion ended", name, n);
      end
      if (n >= 24 && valid !== 1'b1) begin
        errors++;
        $display("FAIL %s: valid low at E%0d, after the first conversion", name, n);
      end
      #(HALF - 2000);
      checks++;
      if (n <= 10 && (smp !== 1'b0 || clkc !== 1'b0)) begin
        errors++;
        $display("FAIL %s: E%0d high phase in the hold: smp %b clkc %b", name, n, smp, clkc);
      end
      #(4000);
      checks++;
      if (n == 10 && rtop !== 1'b1) begin
        errors++;
        $display("FAIL %s: top plates not held in the low phase of E10, before the first sample", name);
      end
      if (n >= 2 && n <= 9 && rtop !== 1'b0) begin
        errors++;
        $display("FAIL %s: E%0d low phase in the hold: top plates held", name, n);
      end
    end
  endtask

  initial begin
    // power-up with rst_n unknown
    #(3 * T + 1234);
    rst_n = 1'b0;
    #(1000);            // no clock edge in this ns
    armed = 1;
    expect_reset_state("power-up reset");
    #(2 * T);
    expect_reset_state("power-up reset, clocked");
    @(posedge clk);
    #(7000);
    rst_n = 1'b1;
    after_release("power-up");

    // reset in the middle of a conversion, while clkc is high and pairs have moved
    wait (smp === 1'b1);
    repeat (6) @(posedge clk);
    #(5000);
    checks++;
    if (clkc !== 1'b1 || (ph | pl) == 10'd0) begin
      errors++;
      $display("FAIL mid-conversion: clkc %b, pairs %b %b: not the state to test", clkc, ph, pl);
    end
    rst_n = 1'b0;
    #(1000);            // no clock edge in this ns
    expect_reset_state("reset asserted with clkc high");
    #(T + 3000);
    expect_reset_state("reset held");
    @(negedge clk);
    #(4000);
    rst_n = 1'b1;
    after_release("mid-conversion reset");

    // a short reset pulse (a quarter cycle) during the next sampling phase
    wait (smp === 1'b1);
    repeat (3) @(posedge clk);
    #(2000);
    rst_n = 1'b0;
    #(1000);            // no clock edge in this ns
    expect_reset_state("short reset pulse");
    #(T / 4);
    rst_n = 1'b1;
    after_release("short reset");

    if (errors == 0) $display("PASS tb_reset checks=%0d", checks);
    else $display("FAIL tb_reset errors=%0d checks=%0d", errors, checks);
    $finish;
  end
endmodule
