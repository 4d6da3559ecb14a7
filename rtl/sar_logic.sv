`timescale 1ns / 1ps

module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp_p,
    input  logic        cmp_n,
    output logic        smp,
    output logic        clkc,
    output logic        rtop,
    output logic [9:0]  ph,
    output logic [9:0]  pl,
    output logic [10:0] dout,
    output logic        valid
);

`include "weights.svh"

  // weights file checks
  localparam int WSUM = SAR_W0 + SAR_W1 + SAR_W2 + SAR_W3 + SAR_W4 +
                        SAR_W5 + SAR_W6 + SAR_W7 + SAR_W8 + SAR_W9;

  if (SAR_NCAP != 10) begin : g_bad_ncap
    $error("sar_logic: the weights file has SAR_NCAP != 10");
  end
  if (SAR_WTOTAL != WSUM + 1) begin : g_bad_wtotal
    $error("sar_logic: SAR_WTOTAL is not 1 + the sum of the weights");
  end
  if (2 * SAR_WTOTAL - 1 > 2047) begin : g_bad_width
    $error("sar_logic: 2W - 1 does not fit the 11-bit dout");
  end

  // reset synchroniser
  logic rst_m, rst_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_s, rst_m} <= 2'b00;
    else        {rst_s, rst_m} <= {rst_m, 1'b1};

  // cycle counter
  // out of reset the counter starts at cycle 3 with run low, so smp and clkc stay low for the
  // 11 cycles in which the bootstrap capacitors charge, at power-up as after every reset
  logic [3:0] cyc;
  logic       run;
  logic       last;
  assign last = (cyc == 4'd12);

  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      cyc <= 4'd3;
      run <= 1'b0;
    end else begin
      cyc <= last ? 4'd0 : cyc + 4'd1;
      run <= run | last;
    end

  // sampling pulse
  // each edge of smp comes from a flip-flop of its own, to keep smp free of glitches
  logic smp_r;
  logic smp_f;
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) smp_r <= 1'b0;
    else        smp_r <= last | (cyc == 4'd0);
  always_ff @(negedge clk or negedge rst_s)
    if (!rst_s) smp_f <= 1'b0;
    else        smp_f <= (cyc == 4'd1);
  assign smp = smp_r & ~smp_f;

  // return and top-plate reset
  // the pairs return to vcm at the falling edge of cycle 12, after d11 is captured, and the top
  // plates are held at vcm for that half cycle, so that the sampling switch closes onto plates
  // already at vcm instead of racing the vcm switches; in reset the top plates are held too
  logic ret;
  always_ff @(negedge clk or negedge rst_s)
    if (!rst_s) ret <= 1'b1;
    else        ret <= last;
  assign rtop = ret & ~smp_r;

  // comparator clock
  // the logic never waits for the comparator, and an undecided (0 0) or invalid (1 1) answer
  // reads as 0 for the redundancy to absorb
  logic en;  // negedge: high through the low phases of cycles 1 .. 11, so clkc pulses in 2 .. 12
  always_ff @(negedge clk or negedge rst_s)
    if (!rst_s) en <= 1'b0;
    else        en <= run & (cyc >= 4'd1) & (cyc <= 4'd11);
  assign clkc = clk & en;

  // ---- decision capture: each comparator output into its own negedge flip-flop ----
  logic cp, cn, d;
  always_ff @(negedge clk or negedge rst_s)
    if (!rst_s) begin
      cp <= 1'b0;
      cn <= 1'b0;
    end else begin
      cp <= cmp_p;
      cn <= cmp_n;
    end
  assign d = cp & ~cn;

  // ---- pair drive ----
  logic       go;    // the falling edge at the end of this cycle captures d1 .. d10
  logic [9:0] act;   // negedge thermometer: pair i has had its decision captured
  logic [9:0] P, H;  // posedge: pair i stored at vrefl (P) or vrefh (H) on its p side
  assign go = run & (cyc >= 4'd2) & (cyc <= 4'd11);

  always_ff @(negedge clk or negedge rst_s)
    if (!rst_s) act <= '0;
    else        act <= {go, act[9:1] & {9{go}}};

  // The window: clk through a chain of the kit's delay cells, inverted. Synthesis instantiates
  // the cells (dlygate4sd1_1: its transistors are of the sizes the other cells use; the slower
  // dlygate4sd3_1 has 0.5 um long pfets whose ss model stops ngspice at -40 C); simulation of the
  // RTL models the chain as one 1 ns delay. A new decision reaches its pair only after d has
  // settled, and a stored side masks the live term of the other. Pairs move 1.3 to 1.5 ns after
  // the falling edge at tt and 2.3 to 2.7 ns at ss_cold, which the DAC settling time covers.
  localparam int NDLY = 5;
  logic [NDLY:0] clk_dly;
  logic win;
  assign clk_dly[0] = clk;
`ifdef SYNTHESIS
  for (genvar j = 0; j < NDLY; j++) begin : g_win_dly
    sky130_fd_sc_hd__dlygate4sd1_1 u_dly (.A(clk_dly[j]), .X(clk_dly[j+1]));
  end
`else
  assign #1 clk_dly[NDLY] = clk;
  assign clk_dly[NDLY-1:1] = '0;
`endif
  assign win = ~clk_dly[NDLY];

  // ret also clears P and H at the rising edge of cycle 0
  assign pl = (P & ~{10{ret}}) | (act & ~H & {10{win & d}});
  assign ph = (H & ~{10{ret}}) | (act & ~P & {10{win & ~d}});

  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      P <= '0;
      H <= '0;
    end else begin
      P <= pl;
      H <= ph;
    end

  // output code
  // P holds d1 .. d10 by the last cycle, so the code is the sum of the weights left at vrefl
  logic [9:0] sum;
  assign sum = (P[9] ? 10'(SAR_W9) : 10'd0) + (P[8] ? 10'(SAR_W8) : 10'd0) +
               (P[7] ? 10'(SAR_W7) : 10'd0) + (P[6] ? 10'(SAR_W6) : 10'd0) +
               (P[5] ? 10'(SAR_W5) : 10'd0) + (P[4] ? 10'(SAR_W4) : 10'd0) +
               (P[3] ? 10'(SAR_W3) : 10'd0) + (P[2] ? 10'(SAR_W2) : 10'd0) +
               (P[1] ? 10'(SAR_W1) : 10'd0) + (P[0] ? 10'(SAR_W0) : 10'd0);

  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) begin
      dout  <= '0;
      valid <= 1'b0;
    end else if (last) begin
      valid <= run;
      if (run) dout <= {sum, d};
    end

endmodule
