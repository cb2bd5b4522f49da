// Icarus reset test of domainclock_ctrl
`timescale 1ns / 1ps

module reset_tb;

  localparam int CHECK_CYCLES = 1200;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;

  always #5.0 ref_clk = !ref_clk;

  // fb_clk near the top band's 112.5 MHz
  always #4.4 fb_clk = !fb_clk;

  // Two copies from power-up, one whose fb_clk never runs
  logic [46:0] stopped_outputs;
  logic [46:0] running_outputs;

  domainclock_ctrl #(.START_CYCLES(20)) stopped (
    .ref_clk, .fb_clk(1'b0), .rst_n, .enable, .reg_addr, .reg_wdata, .reg_write,
    .reg_rdata(stopped_outputs[46:31]), .vwin_hi(1'b0), .vwin_lo(1'b0),
    .vwin_far_hi(1'b0), .vwin_far_lo(1'b0),
    .bias_en(stopped_outputs[30]), .vco_en(stopped_outputs[29]), .pump_en(stopped_outputs[28]),
    .hold(stopped_outputs[27]), .band(stopped_outputs[26:21]), .div_rst_n(stopped_outputs[20]),
    .out_en(stopped_outputs[19]), .track_en(stopped_outputs[18]), .lock(stopped_outputs[17]),
    .cal_fail(stopped_outputs[16]), .bist_done(stopped_outputs[15]), .bist_pass(stopped_outputs[14])
  );

  domainclock_ctrl #(.START_CYCLES(20)) running (
    .ref_clk, .fb_clk, .rst_n, .enable, .reg_addr, .reg_wdata, .reg_write,
    .reg_rdata(running_outputs[46:31]), .vwin_hi(1'b0), .vwin_lo(1'b0),
    .vwin_far_hi(1'b0), .vwin_far_lo(1'b0),
    .bias_en(running_outputs[30]), .vco_en(running_outputs[29]), .pump_en(running_outputs[28]),
    .hold(running_outputs[27]), .band(running_outputs[26:21]), .div_rst_n(running_outputs[20]),
    .out_en(running_outputs[19]), .track_en(running_outputs[18]), .lock(running_outputs[17]),
    .cal_fail(running_outputs[16]), .bist_done(running_outputs[15]), .bist_pass(running_outputs[14])
  );

  assign stopped_outputs[13:0] = '0;
  assign running_outputs[13:0] = '0;

  // Unknown samples of each copy
  integer stopped_unknowns = 0;
  integer running_unknowns = 0;

  task automatic check_outputs();
    if ($isunknown(stopped_outputs)) begin
      if (stopped_unknowns == 0) $display("fb_clk stopped: unknown output at %0t ps: %b", $time, stopped_outputs);
      stopped_unknowns = stopped_unknowns + 1;
    end
    if ($isunknown(running_outputs)) begin
      if (running_unknowns == 0) $display("fb_clk running: unknown output at %0t ps: %b", $time, running_outputs);
      running_unknowns = running_unknowns + 1;
    end
  endtask

  integer copies_unknown;

  initial begin
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    check_outputs();
    rst_n = 1'b1;

    // Every register address, with enable low and then high
    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      reg_addr = 3'(cycle);
      enable = cycle >= 40;
      @(negedge ref_clk);
      check_outputs();
    end

    $display("fb_clk stopped: %0d unknown samples", stopped_unknowns);
    $display("fb_clk running: %0d unknown samples", running_unknowns);
    copies_unknown = (stopped_unknowns != 0) + (running_unknowns != 0);
    $display("reset_unknowns = %0d", copies_unknown);
    if (copies_unknown != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
