`timescale 1ps/1ps
module tb_codes;
`include "weights.svh"
  localparam int T = 38462;
  localparam int HALF = T / 2;
  localparam real FS = 1.2;          // differential full scale, V
  localparam int NFIX = 16;
  localparam int NRND = 48;
  localparam int NIN = NFIX + NRND;

  logic clk = 1'b0, rst_n, cmp_p = 1'b0, cmp_n = 1'b0;
  logic smp, clkc, rtop, valid;
  logic [9:0] ph, pl;
  logic [10:0] dout;
  sar_logic dut (.*);

  int weight [10];
  real vin [NIN];
  real lsb;
  int errors = 0, checks = 0, exact = 0, worst = 0;
  int unsigned lcg = 32'd2024;

  initial begin
    weight = '{SAR_W0, SAR_W1, SAR_W2, SAR_W3, SAR_W4, SAR_W5, SAR_W6, SAR_W7, SAR_W8, SAR_W9};
    lsb = FS / SAR_WTOTAL;
    vin[0] = -1.3;                  // beyond the low end: code 0
    vin[1] = -FS;                   // the low end
    vin[2] = -FS + 0.5 * lsb;
    vin[3] = -FS + 1.5 * lsb;
    vin[4] = -0.5 * lsb;            // mid-scale, both sides of the middle transition
    vin[5] = 0.3 * lsb;
    vin[6] = 1.5 * lsb;
    vin[7] = -1.5 * lsb;
    vin[8] = FS - 1.5 * lsb;
    vin[9] = FS - 0.5 * lsb;        // the high end: code 2W - 1
    vin[10] = FS;
    vin[11] = 1.3;                  // beyond the high end
    vin[12] = 0.8 * FS;
    vin[13] = -0.8 * FS;
    vin[14] = 0.13 * FS;
    vin[15] = 0.5 * FS + 0.25 * lsb;
    for (int i = NFIX; i < NIN; i++) begin
      lcg = lcg * 32'd1664525 + 32'd1013904223;
      vin[i] = FS * (2.0 * (real'(lcg >> 8) / 16777216.0) - 1.0);
    end
  end

  function automatic int ideal(input real v);
    real x;
    x = v / FS * SAR_WTOTAL + SAR_WTOTAL;
    if (x < 0.0) return 0;
    if (x >= 2 * SAR_WTOTAL - 1) return 2 * SAR_WTOTAL - 1;
    return int'($floor(x));
  endfunction

  always #(HALF) clk = ~clk;
  initial begin
    rst_n = 1'b1;
    #(100);
    rst_n = 1'b0;
    #(2 * T + 5000);
    rst_n = 1'b1;
  end

  // ideal array and comparator
  int nsamp = 0;     // falling edges of smp so far
  real held = 0.0;   // differential input held on the top plates
  bit was_high = 0;
  always @(posedge smp) was_high = 1;
  always @(negedge smp) if ($realtime > 0 && smp === 1'b0 && was_high) begin
    held = (nsamp < NIN) ? vin[nsamp] : 0.0;
    nsamp++;
  end
  // pl lowers topp - topn by FS * w / W and ph raises it as much
  function automatic real vtop();
    real v = held;
    for (int i = 0; i < 10; i++) begin
      if (pl[i] === 1'b1 && ph[i] === 1'b1) begin
        $display("FAIL pair %0d has ph and pl both set", i);
        errors++;
      end
      if (pl[i] === 1'b1) v -= FS * weight[i] / SAR_WTOTAL;
      if (ph[i] === 1'b1) v += FS * weight[i] / SAR_WTOTAL;
    end
    return v;
  endfunction

  always @(posedge clkc) begin
    #(2000);
    cmp_p = (vtop() > 0.0);
    cmp_n = ~cmp_p;
  end

  // code of the previous sample, read as smp rises
  int ncode = 0;
  always @(posedge smp) begin
    #(1000);
    if (valid !== 1'b1) begin
      if (nsamp != 0) begin
        $display("FAIL valid low at a cycle 0 after %0d samples", nsamp);
        errors++;
      end
    end else if (ncode < NIN) begin : score
      int e, err;
      if (nsamp != ncode + 1) begin
        $display("FAIL code %0d scored after %0d samples", ncode, nsamp);
        errors++;
      end
      e = ideal(vin[ncode]);
      err = int'(dout) - e;
      checks++;
      if (err == 0) exact++;
      if ((err < 0 ? -err : err) > worst) worst = (err < 0 ? -err : err);
      if (err > 1 || err < -1 || $isunknown(dout)) begin
        errors++;
        $display("FAIL input %0d vin %f V: dout %0d, ideal %0d", ncode, vin[ncode], dout, e);
      end else if (err != 0)
        $display("note: input %0d vin %f V: dout %0d, ideal %0d", ncode, vin[ncode], dout, e);
      ncode++;
    end
  end

  initial begin
    #(T * (11 + 13 * (NIN + 1) + 8));
    if (checks != NIN) begin
      $display("FAIL %0d codes scored, expected %0d", checks, NIN);
      errors++;
    end
    if (errors == 0)
      $display("PASS tb_codes checks=%0d exact=%0d worst=%0d W=%0d", checks, exact, worst, SAR_WTOTAL);
    else $display("FAIL tb_codes errors=%0d checks=%0d", errors, checks);
    $finish;
  end
endmodule
