// The logic as the loop bench's settling run sees it, behind one input and one output vector.
// It raises enable as soon as the logic is out of reset, then writes manual band, the preset band
// and the shortest lock window through the register port while START runs, so the sequencer goes
// from START straight to RELEASE.

module domainclock_cosim #(
  parameter int START_CYCLES = 20
) (
  input  logic [12:0] inputs,
  output logic [14:0] outputs
);

  // Input and output bits
  logic       rst_n, ref_clk, fb_clk, vwin_hi, vwin_lo, vwin_far_hi, vwin_far_lo;
  logic [5:0] preset_band;
  assign {rst_n, ref_clk, fb_clk, vwin_hi, vwin_lo, vwin_far_hi, vwin_far_lo, preset_band} = inputs;

  logic        bias_en, vco_en, pump_en, hold, div_rst_n, out_en, track_en, lock, cal_fail;
  logic [5:0]  band;
  assign outputs = {bias_en, vco_en, pump_en, hold, band, div_rst_n, out_en, track_en, lock, cal_fail};

  // Enable, then register writes
  localparam logic [15:0] CTRL_MANUAL_BAND = 16'h0004;
  localparam logic [15:0] SHORTEST_LOCK_WINDOW = 16'd4;

  logic [2:0]  step;
  logic        enable, reg_write;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) step <= 3'd0;
    else if (step != 3'd7) step <= step + 3'd1;
  end

  // Writes wait three cycles for the logic's own reset synchroniser. Enable goes through a
  // synchroniser too, so they still land early in START.
  always_comb begin
    reg_write = 1'b1;
    reg_addr = 3'd0;
    reg_wdata = 16'd0;
    case (step)
      3'd3: begin reg_addr = 3'd0; reg_wdata = CTRL_MANUAL_BAND; end
      3'd4: begin reg_addr = 3'd2; reg_wdata = {10'd0, preset_band}; end
      3'd5: begin reg_addr = 3'd6; reg_wdata = SHORTEST_LOCK_WINDOW; end
      default: reg_write = 1'b0;
    endcase
  end

  assign enable = step >= 3'd2;

  // Logic under test
  domainclock_ctrl #(.START_CYCLES(START_CYCLES)) ctrl (
    .ref_clk, .fb_clk, .rst_n, .enable, .reg_addr, .reg_wdata, .reg_write, .reg_rdata(), .vwin_hi, .vwin_lo,
    .vwin_far_hi, .vwin_far_lo, .bias_en, .vco_en, .pump_en, .hold, .band, .div_rst_n, .out_en, .track_en, .lock, .cal_fail, .bist_done(),
    .bist_pass()
  );

endmodule
