// Icarus reset test of domainclock_ctrl
`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;
  logic        vwin_hi = 1'b0;
  logic        vwin_lo = 1'b0;
  logic [15:0] reg_rdata;
  logic        bias_en, vco_en, pump_en, hold, div_rst_n, out_en, track_en;
  logic        lock, cal_fail, bist_done, bist_pass;
  logic [5:0]  band;
  logic        fb_running = 1'b0;

  domainclock_ctrl #(.START_CYCLES(20)) dut (.*);

  always #5.0 ref_clk = !ref_clk;

  // fb_clk near the top band's 112.5 MHz, gated
  always #4.4 if (fb_running) fb_clk = !fb_clk;

  integer unknowns = 0;
  integer phase_unknowns;

  task automatic check_outputs(input string label);
    logic [46:0] outputs;
    outputs = {reg_rdata, bias_en, vco_en, pump_en, hold, band, div_rst_n, out_en, track_en,
               lock, cal_fail, bist_done, bist_pass};
    if ($isunknown(outputs)) begin
      phase_unknowns = phase_unknowns + 1;
      $display("unknown output %s at %0t ns: %b", label, $time, outputs);
    end
  endtask

  task automatic run_phase(input bit fb_on, input string label);
    phase_unknowns = 0;
    fb_running = fb_on;
    enable = 1'b0;
    rst_n = 1'b0;
    repeat (5) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);

    for (int cycle = 0; cycle < 40; cycle++) begin
      reg_addr = 3'(cycle);
      @(negedge ref_clk);
      check_outputs(label);
    end

    enable = 1'b1;
    for (int cycle = 0; cycle < 1200; cycle++) begin
      reg_addr = 3'(cycle);
      @(negedge ref_clk);
      check_outputs(label);
    end

    $display("%s: %0d unknown samples", label, phase_unknowns);
    if (phase_unknowns != 0) unknowns = unknowns + 1;
  endtask

  initial begin
    run_phase(1'b0, "fb_clk stopped");
    run_phase(1'b1, "fb_clk running");
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
