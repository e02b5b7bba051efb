`timescale 1ns / 1ps
// Reset test: every output must be known once RST_N has been low for a few cycles
module motnull_reset_tb;
  import motnull_pins::*;

  localparam int RESET_CYCLES = 50;
  localparam int BIAS_CYCLES = 100;
  localparam int RUN_FRAMES = 40;

  // Flops start unknown. RST_N is held low from power-up and BIAS_OK is low
  // until the bias starts. The comparator latches are unknown until they first
  // fire, and TRIM_IN is not driven while TRIM_LOAD is low.
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bias_ok = 1'b0;
  logic cal_start = 1'b0;
  logic trim_load = 1'b0;
  logic [11:0] trim_in = 'x;
  logic comp1 = 1'bx;
  logic comp2 = 1'bx;
  logic [24:0] out_a, out_b, out_c;
  logic [0:74] pins;
  logic [0:74] unknown = '0;
  bit watching = 1'b0;
  int seed = 11;

  motnull_cosim dut (
    .in_vec ({clk, rst_n, comp1, comp2, bias_ok, cal_start, trim_load, trim_in}),
    .out_a, .out_b, .out_c
  );

  assign pins = {out_a, out_b, out_c};

  always #5 clk = !clk;

  // Comparators resolve at rising edges while enabled
  always @(posedge clk) begin
    if (pins[EN1] === 1'b1) comp1 <= #2.5 $random(seed) & 1;
    if (pins[EN2] === 1'b1) comp2 <= #2.5 $random(seed) & 1;
  end

  always @(clk) begin
    #2.5;
    if (watching)
      for (int i = 0; i < OUTPUTS; i++) if (pins[i] !== 1'b0 && pins[i] !== 1'b1) unknown[i] = 1'b1;
  end

  initial begin
    int count;
    int log_fd;
    string log_name;
    if (!$value$plusargs("log=%s", log_name)) log_name = "reset.log";
    log_fd = $fopen(log_name, "w");
    if (log_fd == 0) $fatal(1, "cannot open %s", log_name);

    repeat (3) @(posedge clk);
    watching = 1'b1;
    repeat (RESET_CYCLES - 3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (BIAS_CYCLES) @(posedge clk);
    bias_ok = 1'b1;
    repeat (20 * RUN_FRAMES) @(posedge clk);

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) begin
        count++;
        $fdisplay(log_fd, "output %0d unknown after reset", i);
      end
    $fdisplay(log_fd, "unknown_outputs = %0d", count);
    $fdisplay(log_fd, "reset test complete");
    $fclose(log_fd);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
