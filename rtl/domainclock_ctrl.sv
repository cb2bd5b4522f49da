// Sequencer, band search, lock detector, self-test, band walk and registers of the domainclock PLL.
// After enable we start the bias and oscillator, pick the band by counting fb_clk against ref_clk with
// vctrl held at mid-supply, then release the pump and qualify lock on the accumulated count difference.
// Every count comes from a free-running Gray counter on fb_clk that ref_clk samples each cycle, and a
// watchdog on fb_clk drops lock, out_en and bist_pass when ref_clk stops. enable low and rst_n
// clear the sequencer without a clock, and after a lock the oscillator and bias stay on a little
// longer than out_en.

module domainclock_ctrl #(
  parameter int START_CYCLES   = 200,
  parameter int ACQUIRE_CYCLES = 4000,
  parameter int CAL_LIMIT      = 4,
  parameter bit TIE_SLOWER     = 1'b1
) (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  input  logic        vwin_hi,
  input  logic        vwin_lo,
  input  logic        vwin_far_hi,
  input  logic        vwin_far_lo,
  output logic        bias_en,
  output logic        vco_en,
  output logic        pump_en,
  output logic        hold,
  output logic [5:0]  band,
  output logic        div_rst_n,
  output logic        out_en,
  output logic        track_en,
  output logic        lock,
  output logic        cal_fail,
  output logic        bist_done,
  output logic        bist_pass
);

  typedef enum logic [2:0] {
    OFF      = 3'd0,
    START    = 3'd1,
    SEARCH   = 3'd2,
    RELEASE  = 3'd3,
    ACQUIRE  = 3'd4,
    LOCKED   = 3'd5,
    CAL_FAIL = 3'd6,
    LOST     = 3'd7
  } state_t;

  typedef enum logic [1:0] {
    TRIAL_RESET = 2'd0,
    TRIAL_WAIT  = 2'd1,
    TRIAL_COUNT = 2'd2,
    TRIAL_SPARE = 2'd3
  } phase_t;

  localparam int GRAY_BITS = 4;

  // Twelve quiet fb_clk cycles after the three of synchroniser and edge detect make at most
  // sixteen since the last ref_clk edge.
  localparam logic [4:0] WATCHDOG_QUIET = 5'd12;

  localparam logic [3:0]  LOCK_WINDOW_MIN = 4'd4;
  localparam logic [3:0]  LOCK_WINDOW_MAX = 4'd14;
  localparam logic [10:0] DIV_RESET_CYCLES = 11'd2;
  localparam logic [10:0] TRIAL_WAIT_CYCLES = 11'd4;
  localparam logic [10:0] FIRST_WAIT_CYCLES = 11'd8;
  localparam logic [6:0]  FLAG_HOLD_CYCLES = 7'd64;
  localparam logic [7:0]  BIST_TOL_MIN = 8'd2;
  localparam logic [7:0]  HOLDOFF_MIN = 8'd1;

  // Twice the longest search (5,188 cycles)
  localparam logic [15:0] SEARCH_LIMIT = 16'd10376;

  // Reset synchronisers
  logic ref_rst_n;
  logic fb_rst_n;
  logic powerdown_hold;
  logic ref_late_rst_n;

  domainclock_sync ref_reset_sync (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
  domainclock_sync fb_reset_sync  (.clk(fb_clk),  .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

  // fb_clk domain: Gray counter
  logic [GRAY_BITS-1:0] fb_count;
  logic [GRAY_BITS-1:0] fb_count_next;
  logic [GRAY_BITS-1:0] fb_gray;

  assign fb_count_next = fb_count + 1'b1;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
    end
  end

  // fb_clk domain: reference watchdog
  // ref_clk's activity comes across as a 2-bit Gray count rather than a toggle. When edges
  // coincide, samples that resolve old then new skip a toggle's whole cycle and look quiet.
  logic [1:0] ref_gray;
  logic [1:0] ref_gray_sync;
  logic [1:0] ref_gray_last;
  logic       ref_edge_fb;
  logic [4:0] quiet_cycles;
  logic [3:0] edges_since_loss;
  logic       ref_lost_fb;

  domainclock_sync #(.WIDTH(2)) ref_gray_sync_i (
    .clk(fb_clk), .rst_n(fb_rst_n), .d(ref_gray), .q(ref_gray_sync)
  );

  assign ref_edge_fb = ref_gray_sync != ref_gray_last;

  // Keep ref_lost_fb up for eight ref_clk edges after the reference returns, so that ref_clk
  // has time to see it through its own synchroniser.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      ref_gray_last    <= '0;
      quiet_cycles     <= '0;
      edges_since_loss <= '0;
      ref_lost_fb      <= 1'b0;
    end else begin
      ref_gray_last <= ref_gray_sync;

      if (ref_edge_fb) begin
        quiet_cycles <= '0;
      end else if (quiet_cycles != WATCHDOG_QUIET) begin
        quiet_cycles <= quiet_cycles + 1'b1;
      end

      if (!ref_edge_fb && quiet_cycles == WATCHDOG_QUIET - 5'd1) begin
        ref_lost_fb      <= 1'b1;
        edges_since_loss <= '0;
      end else if (ref_lost_fb && ref_edge_fb) begin
        if (edges_since_loss == 4'd7) begin
          ref_lost_fb <= 1'b0;
        end
        edges_since_loss <= edges_since_loss + 1'b1;
      end
    end
  end

  // ref_clk domain: input synchronisers
  // run_n clears the sequencer, the flags and the counts as soon as enable falls, with or without
  // ref_clk, and lets go two ref_clk edges after enable rises.
  logic                 run_n;
  logic                 enable_clear_n;
  logic                 vwin_hi_sync;
  logic                 vwin_lo_sync;
  logic                 vwin_far_hi_sync;
  logic                 vwin_far_lo_sync;
  logic                 ref_lost_sync;
  logic [GRAY_BITS-1:0] gray_sync;

  assign enable_clear_n = ref_rst_n && enable;

  domainclock_sync enable_sync_i   (.clk(ref_clk), .rst_n(enable_clear_n), .d(1'b1),   .q(run_n));
  domainclock_sync vwin_hi_sync_i  (.clk(ref_clk), .rst_n(ref_rst_n), .d(vwin_hi),     .q(vwin_hi_sync));
  domainclock_sync vwin_lo_sync_i  (.clk(ref_clk), .rst_n(ref_rst_n), .d(vwin_lo),     .q(vwin_lo_sync));
  domainclock_sync vwin_far_hi_sync_i (.clk(ref_clk), .rst_n(ref_rst_n), .d(vwin_far_hi), .q(vwin_far_hi_sync));
  domainclock_sync vwin_far_lo_sync_i (.clk(ref_clk), .rst_n(ref_rst_n), .d(vwin_far_lo), .q(vwin_far_lo_sync));
  domainclock_sync ref_lost_sync_i (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost_fb), .q(ref_lost_sync));
  domainclock_sync #(.WIDTH(GRAY_BITS)) gray_sync_i (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(fb_gray), .q(gray_sync)
  );

  // fb_clk edges in each ref_clk cycle
  logic [GRAY_BITS-1:0] fb_binary;
  logic [GRAY_BITS-1:0] fb_binary_last;
  logic [GRAY_BITS-1:0] fb_step;
  logic signed [4:0]    step_error;
  logic                 ref_lost_last;
  logic                 ref_lost_event;

  for (genvar i = 0; i < GRAY_BITS; i++) begin : gray_to_binary
    assign fb_binary[i] = ^gray_sync[GRAY_BITS-1:i];
  end

  assign step_error     = $signed({1'b0, fb_step}) - 5'sd1;
  assign ref_lost_event = ref_lost_sync && !ref_lost_last;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_gray       <= '0;
      fb_binary_last <= '0;
      fb_step        <= '0;
      ref_lost_last  <= 1'b0;
    end else begin
      ref_gray       <= {ref_gray[0], !ref_gray[1]};
      fb_binary_last <= fb_binary;
      fb_step        <= fb_binary - fb_binary_last;
      ref_lost_last  <= ref_lost_sync;
    end
  end

  // Registers
  logic        ctrl_manual_band;
  logic        ctrl_auto_recal;
  logic        ctrl_bist_repeat;
  logic        ctrl_track_en;
  logic        ctrl_track_hold;
  logic [5:0]  manual_band;
  logic [15:0] bist_window;
  logic [7:0]  bist_tol;
  logic [15:0] bist_error;
  logic [3:0]  lock_window;
  logic [7:0]  walk_count;
  logic [7:0]  walk_holdoff;
  logic        cal_done;
  logic        lol_seen;
  logic        ref_lost_seen;
  logic        track_limit;
  logic        walk_request;

  logic write_ctrl;
  logic write_status;
  logic recal_request;
  logic bist_start;

  assign write_ctrl    = reg_write && reg_addr == 3'd0;
  assign write_status  = reg_write && reg_addr == 3'd1;
  assign recal_request = write_ctrl && reg_wdata[0];
  assign bist_start    = write_ctrl && reg_wdata[1];

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ctrl_manual_band <= 1'b0;
      ctrl_auto_recal  <= 1'b1;
      ctrl_bist_repeat <= 1'b0;
      ctrl_track_en    <= 1'b1;
      ctrl_track_hold  <= 1'b0;
      manual_band      <= 6'd32;
      bist_window      <= 16'd32;
      bist_tol         <= 8'd2;
      lock_window      <= 4'd10;
      walk_holdoff     <= 8'd4;
    end else if (reg_write) begin
      case (reg_addr)
        3'd0: begin
          ctrl_manual_band <= reg_wdata[2];
          ctrl_auto_recal  <= reg_wdata[3];
          ctrl_bist_repeat <= reg_wdata[4];
          ctrl_track_en    <= reg_wdata[5];
          ctrl_track_hold  <= reg_wdata[6];
        end
        3'd2: manual_band <= reg_wdata[5:0];
        3'd3: bist_window <= reg_wdata;
        3'd4: bist_tol <= reg_wdata[7:0] < BIST_TOL_MIN ? BIST_TOL_MIN : reg_wdata[7:0];
        3'd6: begin
          if (reg_wdata[3:0] < LOCK_WINDOW_MIN) begin
            lock_window <= LOCK_WINDOW_MIN;
          end else if (reg_wdata[3:0] > LOCK_WINDOW_MAX) begin
            lock_window <= LOCK_WINDOW_MAX;
          end else begin
            lock_window <= reg_wdata[3:0];
          end
        end
        3'd7: walk_holdoff <= reg_wdata[15:8] < HOLDOFF_MIN ? HOLDOFF_MIN : reg_wdata[15:8];
        default: ;
      endcase
    end
  end

  always_comb begin
    case (reg_addr)
      3'd0: reg_rdata = {9'd0, ctrl_track_hold, ctrl_track_en, ctrl_bist_repeat, ctrl_auto_recal,
                         ctrl_manual_band, 2'b00};
      3'd1: reg_rdata = {6'd0, out_en, walk_request, track_limit, ref_lost_seen, lol_seen, bist_pass,
                         bist_done, cal_fail, cal_done, lock};
      3'd2: reg_rdata = {2'd0, manual_band, 2'd0, band};
      3'd3: reg_rdata = bist_window;
      3'd4: reg_rdata = {8'd0, bist_tol};
      3'd5: reg_rdata = bist_error;
      3'd6: reg_rdata = {12'd0, lock_window};
      default: reg_rdata = {walk_holdoff, walk_count};
    endcase
  end

  // Sequencer
  state_t state;
  state_t state_next;
  logic [15:0] state_timer;
  logic [14:0] lock_length;
  logic        search_done;
  logic        search_fail;
  logic        qualified;
  logic        lock_lost;
  logic        acquire_timeout;
  logic [15:0] acquire_limit;
  logic        start_done;
  logic        search_timeout;
  logic        phase_broken;
  logic        lol_clear;
  logic        lost_late;
  logic        lost_auto_exit;
  logic        lost_exit;
  logic [3:0]  qualify_window;

  assign lock_length     = 15'd1 << qualify_window;
  assign start_done      = state_timer == 16'(START_CYCLES - 1);
  assign acquire_timeout = state_timer >= acquire_limit;
  assign search_timeout  = state_timer >= SEARCH_LIMIT - 16'd1;
  assign lol_clear       = write_status && reg_wdata[5];
  assign lost_auto_exit  = ctrl_auto_recal && lost_late;
  assign lost_exit       = lost_auto_exit || recal_request || lol_clear;

  always_comb begin
    state_next = state;

    case (state)
      OFF:      state_next = START;
      START: begin
        if (start_done && ctrl_manual_band) begin
          state_next = RELEASE;
        end else if (start_done) begin
          state_next = SEARCH;
        end
      end
      SEARCH: begin
        if (search_fail || search_timeout) begin
          state_next = CAL_FAIL;
        end else if (search_done) begin
          state_next = RELEASE;
        end else if (ref_lost_event) begin
          state_next = START;
        end
      end
      RELEASE:  state_next = ACQUIRE;
      ACQUIRE: begin
        if (qualified) begin
          state_next = LOCKED;
        end else if (acquire_timeout) begin
          state_next = CAL_FAIL;
        end
      end
      LOCKED: begin
        if (lock_lost) begin
          state_next = LOST;
        end
      end
      LOST: begin
        if (lost_exit && ctrl_manual_band) begin
          state_next = ACQUIRE;
        end else if (lost_auto_exit || recal_request) begin
          state_next = SEARCH;
        end else if (lol_clear) begin
          state_next = ACQUIRE;
        end
      end
      CAL_FAIL: ;
      default:  state_next = OFF;
    endcase

    if (recal_request && state != OFF && state != LOST) begin
      state_next = START;
    end

    if (phase_broken) begin
      state_next = OFF;
    end
  end

  // A loss after less than 65,535 cycles in LOCKED waits in LOST for software, so a loop that
  // slips soon after every lock raises lock once. state_timer stands at its ceiling after that.
  always_ff @(posedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      state         <= OFF;
      state_timer   <= '0;
      acquire_limit <= '0;
      lost_late     <= 1'b0;
    end else begin
      state         <= state_next;
      acquire_limit <= 16'(ACQUIRE_CYCLES - 1) + {1'b0, lock_length};
      if (state_next != state || recal_request) begin
        state_timer <= '0;
      end else if (state_timer != 16'hffff) begin
        state_timer <= state_timer + 1'b1;
      end
      if (state == LOCKED) begin
        lost_late <= state_timer == 16'hffff;
      end
    end
  end

  // Block controls
  // out_en and lock follow the next state while div_rst_n falls with the present one, so out_en
  // is already low for a cycle when a re-search first resets the divider.
  logic lock_reg;
  logic out_en_reg;
  logic bias_en_reg;
  logic vco_en_reg;
  logic bist_pass_reg;
  logic track_reg;
  logic searching;
  logic trial_reset;
  phase_t trial_phase;

  assign searching    = state == SEARCH;
  assign trial_reset  = searching && trial_phase == TRIAL_RESET;
  assign phase_broken = searching && trial_phase == TRIAL_SPARE;

  always_ff @(posedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      bias_en_reg <= 1'b0;
      vco_en_reg  <= 1'b0;
      pump_en     <= 1'b0;
      hold        <= 1'b0;
      out_en_reg  <= 1'b0;
      lock_reg    <= 1'b0;
      track_reg   <= 1'b0;
      cal_fail    <= 1'b0;
    end else begin
      bias_en_reg <= state_next != OFF;
      vco_en_reg  <= state_next != OFF;
      pump_en     <= state_next == RELEASE || state_next == ACQUIRE || state_next == LOCKED || state_next == LOST;
      hold        <= state_next == START || state_next == SEARCH || state_next == CAL_FAIL;
      out_en_reg  <= state_next == LOCKED;
      lock_reg    <= state_next == LOCKED;
      track_reg   <= state_next == LOCKED && ctrl_track_en;
      cal_fail    <= state_next == CAL_FAIL;
    end
  end

  // div_rst_n is left out of run_n's clear, and OFF keeps it released until the power-down hold
  // has ended. The divider then keeps fb_clk running for the hold even when the reference stops
  // right after enable falls, since a divider reset would stop the only clock still counting.
  always_ff @(posedge ref_clk or negedge ref_late_rst_n) begin
    if (!ref_late_rst_n) begin
      div_rst_n <= 1'b0;
    end else begin
      div_rst_n <= state_next == RELEASE || (state != OFF && state != START && !trial_reset) ||
                   (state == OFF && powerdown_hold);
    end
  end

  // Power-down hold
  // vco_en and bias_en stay up until out_en_reg's fall has passed two flops on fb_clk or two on
  // ref_clk, whichever comes first. That is 16 to 32 clk1g6 periods, since fb_clk is clk1g6 / 16.
  // fb_clk counts it alone when the reference has stopped, and ref_clk when the oscillator has
  // died in lock. Where out_en was low both flops are low already, and the blocks go off at once.
  logic out_en_fb;
  logic out_en_ref;

  // The hold's flops have no reset, which would end the hold at rst_n. out_en_reg is low from
  // reset on, so each chain clears on its own clock, and one running clock clears the hold.
  domainclock_sync out_en_fb_sync_i  (.clk(fb_clk),  .rst_n(1'b1), .d(out_en_reg), .q(out_en_fb));
  domainclock_sync out_en_ref_sync_i (.clk(ref_clk), .rst_n(1'b1), .d(out_en_reg), .q(out_en_ref));

  // rst_n clears div_rst_n and the band only once the hold has ended, so a reset in lock powers
  // down in the same order as enable's fall. During a reset the hold can only fall, so this
  // clear does not glitch.
  assign powerdown_hold = out_en_fb && out_en_ref;
  assign ref_late_rst_n = ref_rst_n || powerdown_hold;

  assign bias_en = bias_en_reg || powerdown_hold;
  assign vco_en  = vco_en_reg || powerdown_hold;

  assign lock      = lock_reg && !ref_lost_fb;
  assign out_en    = out_en_reg && !ref_lost_fb;
  assign bist_pass = bist_pass_reg && !ref_lost_fb;
  assign track_en  = track_reg && !ref_lost_fb;

  // Band search
  logic [2:0]         search_step;
  logic [10:0]        phase_timer;
  logic [11:0]        trial_count;
  logic [12:0]        trial_sum;
  logic [10:0]        trial_length;
  logic [11:0]        trial_target;
  logic               count_fast;
  logic               count_slow;
  logic [11:0]        count_magnitude;
  logic               trial_fast;
  logic               trial_slow;
  logic               trial_zero;
  logic               trial_over_limit;
  logic               trial_closer;
  logic               trial_equal;
  logic [11:0]        trial_magnitude;
  logic               trial_judge;
  logic [5:0]         result_band;
  logic [11:0]        result_magnitude;
  logic [5:0]         trial_bit;
  logic [5:0]         kept_band;
  logic               keep_bit;
  logic               take_neighbour;
  logic               trial_end;
  logic [10:0]        wait_length;

  assign trial_length = search_step[2:1] == 2'b11 ? 11'd1024 : 11'd512;
  assign trial_target = {1'b0, trial_length};

  // fb_clk's reset synchroniser lets go only on fb_clk's own edges, and fb_clk first runs in
  // the first trial, so that trial waits longer to count from the Gray counter's first step.
  assign wait_length  = search_step == 3'd0 ? FIRST_WAIT_CYCLES : TRIAL_WAIT_CYCLES;
  assign trial_sum    = {1'b0, trial_count} + {9'd0, fb_step};
  assign trial_bit    = 6'd32 >> search_step;

  // The count is compared in the cycle after the window and acted on in the next, to keep
  // the comparisons out of the sequencer's paths.
  assign trial_judge     = searching && trial_phase == TRIAL_COUNT && phase_timer == trial_length;
  assign trial_end       = searching && trial_phase == TRIAL_COUNT && phase_timer == trial_length + 11'd1;
  assign count_fast      = trial_count > trial_target;
  assign count_slow      = trial_count < trial_target;
  assign count_magnitude = count_fast ? trial_count - trial_target : trial_target - trial_count;
  assign keep_bit        = trial_fast || (TIE_SLOWER && !trial_slow);
  assign kept_band       = keep_bit ? band : band & ~trial_bit;

  // A tie between the result and its neighbour goes to the slower band, the larger code.
  assign take_neighbour = trial_closer || (trial_equal && (TIE_SLOWER == (band > result_band)));

  always_comb begin
    search_done = 1'b0;
    search_fail = 1'b0;

    if (trial_end) begin
      if (trial_zero) begin
        search_fail = 1'b1;
      end else if (search_step == 3'd6) begin
        if ((trial_fast && band == 6'd63) || (trial_slow && band == 6'd0) || (!trial_fast && !trial_slow)) begin
          search_done = 1'b1;
          search_fail = trial_over_limit;
        end
      end else if (search_step == 3'd7) begin
        search_done = 1'b1;
        search_fail = take_neighbour ? trial_over_limit : result_magnitude > 12'(CAL_LIMIT);
      end
    end
  end

  always_ff @(posedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      search_step      <= '0;
      trial_phase      <= TRIAL_RESET;
      phase_timer      <= '0;
      trial_count      <= '0;
      result_band      <= '0;
      result_magnitude <= '0;
      trial_fast       <= 1'b0;
      trial_slow       <= 1'b0;
      trial_zero       <= 1'b0;
      trial_over_limit <= 1'b0;
      trial_closer     <= 1'b0;
      trial_equal      <= 1'b0;
      trial_magnitude  <= '0;
    end else if (!searching) begin
      search_step <= '0;
      trial_phase <= TRIAL_RESET;
      phase_timer <= '0;
      trial_count <= '0;
    end else begin
      case (trial_phase)
        TRIAL_RESET: begin
          if (phase_timer == DIV_RESET_CYCLES - 11'd1) begin
            trial_phase <= TRIAL_WAIT;
            phase_timer <= '0;
          end else begin
            phase_timer <= phase_timer + 1'b1;
          end
        end
        TRIAL_WAIT: begin
          if (phase_timer == wait_length - 11'd1) begin
            trial_phase <= TRIAL_COUNT;
            phase_timer <= '0;
            trial_count <= '0;
          end else begin
            phase_timer <= phase_timer + 1'b1;
          end
        end
        TRIAL_COUNT: begin
          if (trial_judge) begin
            trial_fast       <= count_fast;
            trial_slow       <= count_slow;
            trial_zero       <= trial_count == '0;
            trial_over_limit <= count_magnitude > 12'(CAL_LIMIT);
            trial_closer     <= count_magnitude < result_magnitude;
            trial_equal      <= count_magnitude == result_magnitude;
            trial_magnitude  <= count_magnitude;
          end

          if (!trial_end) begin
            if (!trial_judge) begin
              trial_count <= trial_sum[12] ? 12'hfff : trial_sum[11:0];
            end
            phase_timer <= phase_timer + 1'b1;
          end else begin
            trial_phase <= TRIAL_RESET;
            phase_timer <= '0;
            search_step <= search_step + 1'b1;
            if (search_step == 3'd5) begin
              result_band <= kept_band;
            end
            if (search_step == 3'd6) begin
              result_magnitude <= trial_magnitude;
            end
          end
        end
        default: begin
          trial_phase <= TRIAL_RESET;
          phase_timer <= '0;
        end
      endcase
    end
  end

  // Lock detector
  logic signed [3:0] lock_difference;
  logic signed [5:0] difference_next;
  logic [15:0]       qualify_timer;
  logic              lock_slip;
  logic              qualifying;

  assign difference_next = {{2{lock_difference[3]}}, lock_difference} + {step_error[4], step_error};
  assign qualifying      = state == ACQUIRE && !lock_slip && !ref_lost_event;
  assign qualified       = qualifying && qualify_timer >= {1'b0, lock_length};
  assign lock_lost       = state == LOCKED && (lock_slip || ref_lost_event);

  // The difference carries on from qualification into LOCKED, so a slow slip adds up. A slip
  // of two counts is registered and acted on a cycle later, which keeps the adder out of the
  // sequencer's paths, and qualification waits that cycle too. LOCK_WINDOW is copied whenever
  // the detector is idle, so a write lands at the next qualification.
  always_ff @(posedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      lock_difference <= '0;
      qualify_timer   <= '0;
      lock_slip       <= 1'b0;
      qualify_window  <= 4'd10;
    end else if ((qualifying && (state_next == ACQUIRE || state_next == LOCKED)) ||
                 (state == LOCKED && state_next == LOCKED)) begin
      lock_difference <= difference_next[3:0];
      lock_slip       <= difference_next >= 6'sd2 || difference_next <= -6'sd2;
      if (state == ACQUIRE) begin
        qualify_timer <= qualify_timer + 1'b1;
      end
    end else begin
      lock_difference <= '0;
      qualify_timer   <= '0;
      lock_slip       <= 1'b0;
      qualify_window  <= lock_window;
    end
  end

  // Band register, search trials and walk
  logic walk_down;
  logic walk_up;

  always_ff @(posedge ref_clk or negedge ref_late_rst_n) begin
    if (!ref_late_rst_n) begin
      band <= 6'd32;
    end else if (state == START && start_done && ctrl_manual_band) begin
      band <= manual_band;
    end else if (state == START || (state == LOST && state_next == SEARCH)) begin
      band <= 6'd32;
    end else if (trial_end) begin
      case (search_step)
        3'd5: band <= kept_band;
        3'd6: begin
          if (trial_fast && band != 6'd63) begin
            band <= band + 1'b1;
          end else if (trial_slow && band != 6'd0) begin
            band <= band - 1'b1;
          end
        end
        3'd7: if (!take_neighbour) band <= result_band;
        default: band <= kept_band | (trial_bit >> 1);
      endcase
    end else if (walk_down) begin
      band <= band - 1'b1;
    end else if (walk_up) begin
      band <= band + 1'b1;
    end
  end

  // Status flags
  logic entering_locked;
  logic leaving_locked;

  assign entering_locked = state_next == LOCKED && state != LOCKED;
  assign leaving_locked  = state == LOCKED && state_next != LOCKED;

  always_ff @(posedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      cal_done <= 1'b0;
    end else if (state_next == OFF || state_next == START || state_next == SEARCH || state_next == CAL_FAIL) begin
      cal_done <= 1'b0;
    end else if (state_next == RELEASE) begin
      cal_done <= 1'b1;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      lol_seen      <= 1'b0;
      ref_lost_seen <= 1'b0;
    end else begin
      if (lock_lost) begin
        lol_seen <= 1'b1;
      end else if (lol_clear) begin
        lol_seen <= 1'b0;
      end

      if (ref_lost_event) begin
        ref_lost_seen <= 1'b1;
      end else if (write_status && reg_wdata[6]) begin
        ref_lost_seen <= 1'b0;
      end
    end
  end

  // Self-test
  logic               bist_active;
  logic [19:0]        bist_timer;
  logic [19:0]        bist_last;
  logic signed [15:0] bist_sum;
  logic signed [16:0] bist_sum_next;
  logic signed [15:0] bist_sum_sat;
  logic [15:0]        bist_negated;
  logic [15:0]        bist_magnitude;
  logic               bist_window_end;
  logic               bist_judge;
  logic               bist_window_fail;
  logic               bist_failed;

  assign bist_last       = bist_window == '0 ? 20'd15 : {bist_window, 4'd0} - 20'd1;
  assign bist_sum_next   = {bist_sum[15], bist_sum} + {{12{step_error[4]}}, step_error};
  assign bist_sum_sat    = bist_sum_next[16] != bist_sum_next[15] ? {bist_sum_next[16], {15{!bist_sum_next[16]}}}
                                                                : bist_sum_next[15:0];
  assign bist_window_end = state == LOCKED && bist_active && bist_timer == '0;

  // The window is judged from BIST_ERROR in the cycle after it ends
  assign bist_negated     = 16'd0 - bist_error;
  assign bist_magnitude   = bist_error[15] ? bist_negated : bist_error;
  assign bist_window_fail = bist_magnitude >= {8'd0, bist_tol};

  // A window cut by a loss of lock leaves its partial sum in BIST_ERROR. The flags clear, so
  // LOST never shows an old result.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      bist_error <= '0;
    end else if ((leaving_locked && bist_active && !bist_judge) || bist_window_end) begin
      bist_error <= bist_sum_sat;
    end
  end

  always_ff @(posedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      bist_active   <= 1'b0;
      bist_timer    <= '0;
      bist_sum      <= '0;
      bist_judge    <= 1'b0;
      bist_done     <= 1'b0;
      bist_pass_reg <= 1'b0;
      bist_failed   <= 1'b0;
    end else if (leaving_locked) begin
      bist_active   <= 1'b0;
      bist_judge    <= 1'b0;
      bist_done     <= 1'b0;
      bist_pass_reg <= 1'b0;
      bist_failed   <= 1'b0;
    end else if (bist_start || entering_locked) begin
      bist_active   <= entering_locked || state == LOCKED;
      bist_timer    <= bist_last;
      bist_sum      <= '0;
      bist_judge    <= 1'b0;
      bist_done     <= 1'b0;
      bist_pass_reg <= 1'b0;
      bist_failed   <= 1'b0;
    end else begin
      bist_judge <= bist_window_end;

      if (bist_window_end) begin
        bist_active <= ctrl_bist_repeat;
        bist_timer  <= bist_last;
        bist_sum    <= '0;
      end else if (bist_active) begin
        bist_timer <= bist_timer - 1'b1;
        bist_sum   <= bist_sum_sat;
      end

      if (bist_judge) begin
        bist_done     <= 1'b1;
        bist_pass_reg <= !bist_window_fail && !bist_failed;
        bist_failed   <= bist_failed || bist_window_fail;
      end
    end
  end

  // Band walk
  logic        tracking;
  logic        flag_last_hi;
  logic        flag_last_lo;
  logic [6:0]  flag_timer;
  logic [15:0] holdoff_timer;
  logic        walk_due;
  logic        walk_blocked;
  logic        walk_go;

  assign tracking     = state == LOCKED && ctrl_track_en;
  assign walk_due     = tracking && (vwin_hi_sync ^ vwin_lo_sync) && flag_timer == FLAG_HOLD_CYCLES &&
                        holdoff_timer >= {walk_holdoff, 8'd0};
  assign walk_blocked = (vwin_hi_sync && band == 6'd0) || (vwin_lo_sync && band == 6'd63);
  assign walk_down    = walk_due && !walk_blocked && walk_go && vwin_hi_sync;
  assign walk_up      = walk_due && !walk_blocked && walk_go && vwin_lo_sync;

  // A held walk goes once vctrl passes vwin's outer threshold on its side, before the loop can
  // slip. The lock detector cannot serve here, because a static phase offset can rest its sum at
  // one count, and the next count is already a loss of lock.
  assign walk_go = !ctrl_track_hold || (vwin_hi_sync && vwin_far_hi_sync) || (vwin_lo_sync && vwin_far_lo_sync);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      walk_count  <= '0;
      track_limit <= 1'b0;
    end else begin
      if (walk_due && walk_blocked) begin
        track_limit <= 1'b1;
      end else if (write_status && reg_wdata[7]) begin
        track_limit <= 1'b0;
      end

      if (entering_locked) begin
        walk_count <= '0;
      end else if ((walk_down || walk_up) && walk_count != 8'hff) begin
        walk_count <= walk_count + 1'b1;
      end
    end
  end

  always_ff @(posedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      flag_last_hi  <= 1'b0;
      flag_last_lo  <= 1'b0;
      flag_timer    <= '0;
      holdoff_timer <= '0;
      walk_request  <= 1'b0;
    end else begin
      flag_last_hi <= vwin_hi_sync;
      flag_last_lo <= vwin_lo_sync;

      if (!tracking || walk_down || walk_up || vwin_hi_sync == vwin_lo_sync ||
          vwin_hi_sync != flag_last_hi || vwin_lo_sync != flag_last_lo) begin
        flag_timer <= '0;
      end else if (flag_timer != FLAG_HOLD_CYCLES) begin
        flag_timer <= flag_timer + 1'b1;
      end

      if (state == OFF || state == START || state == SEARCH || walk_down || walk_up) begin
        holdoff_timer <= '0;
      end else if (holdoff_timer != 16'hffff) begin
        holdoff_timer <= holdoff_timer + 1'b1;
      end

      walk_request <= walk_due && !walk_blocked && !walk_go;
    end
  end

endmodule
