// flowcal_adc sequencer, calibration and reconstruction

module flowcal_logic #(
  parameter int PASSES    = 3,
  parameter int DISCARD   = 32,
  parameter int AVERAGE   = 32,
  parameter int WAKE_FAST = 7,
  parameter int WAKE_LP   = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        speed,
  input  logic        cal,
  input  logic        hi,
  input  logic        lo,
  output logic [11:0] word,
  output logic [9:0]  dout,
  output logic        dvalid,
  output logic        cal_done
);

  // Name the control word bits
  localparam int TRK_A  = 0;
  localparam int CAL_IN = 1;
  localparam int LVL_P  = 2;
  localparam int LVL_N  = 3;
  localparam int AMP    = 4;
  localparam int BANK   = 5;
  localparam int RES    = 6;
  localparam int C1ONLY = 7;
  localparam int FORCE  = 8;
  localparam int FPOS   = 9;
  localparam int FNEG   = 10;
  localparam int SELVIN = 11;

  // Scale residues and words to Vref
  localparam int WIDTH = 24;
  localparam int FRAC  = 18;
  localparam logic signed [WIDTH-1:0] ONE = WIDTH'(1) <<< FRAC;
  localparam logic signed [2*WIDTH-1:0] HALF_LSB = (2*WIDTH)'(1) <<< (FRAC - 1);

  // Size the conversions
  localparam int CONV_LAST  = 9;
  localparam int CAL_LAST   = 12;
  localparam int CONV_STEPS = 9;
  localparam int CAL_STEPS  = 11;
  localparam int POINTS     = 7;

  // Size the calibration counters
  localparam int PER_POINT    = DISCARD + AVERAGE;
  localparam int INDEX_BITS   = $clog2(PER_POINT + 1);
  localparam int AVERAGE_BITS = $clog2(AVERAGE);
  localparam int SUM_WIDTH    = WIDTH + AVERAGE_BITS;
  localparam int PASS_BITS    = $clog2(PASSES + 2);

  if (AVERAGE < 1 || (1 << AVERAGE_BITS) != AVERAGE) begin : bad_average
    $error("AVERAGE must be a power of two");
  end
  if (WAKE_FAST < 3 || WAKE_LP < 3 || WAKE_FAST > 31 || WAKE_LP > 31) begin : bad_wake
    $error("wake counts must lie from 3 to 31");
  end

  typedef enum logic [1:0] {SLEEP, WAKE, GAP, RUN} state_t;

  // Set the sleep flag at once on pd or reset, and release it through two flip-flops
  logic       sleep_set;
  logic [1:0] sleep_sync;
  logic       sleep_flag;

  assign sleep_set  = pd | ~rst_n;
  assign sleep_flag = sleep_sync[1];

  always_ff @(posedge clk or posedge sleep_set) begin
    if (sleep_set)
      sleep_sync <= 2'b11;
    else
      sleep_sync <= {sleep_sync[0], 1'b0};
  end

  // Synchronise speed and cal
  logic [1:0] speed_sync, cal_sync;
  logic       speed_last, cal_last;
  logic       speed_change, cal_request;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      speed_sync <= '0;
      cal_sync   <= '0;
      speed_last <= 1'b0;
      cal_last   <= 1'b0;
    end else begin
      speed_sync <= {speed_sync[0], speed};
      cal_sync   <= {cal_sync[0], cal};
      speed_last <= speed_sync[1];
      cal_last   <= cal_sync[1];
    end
  end

  assign speed_change = speed_sync[1] ^ speed_last;
  assign cal_request  = cal_sync[1] & ~cal_last;

  // Read the comparator latches in the middle of the cycle
  logic hi_held, lo_held;
  logic signed [1:0] decision;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_held <= 1'b0;
      lo_held <= 1'b0;
    end else begin
      hi_held <= hi;
      lo_held <= lo;
    end
  end

  always_comb begin
    if (hi_held && !lo_held)
      decision = 2'sb01;
    else if (lo_held && !hi_held)
      decision = 2'sb11;
    else
      decision = 2'sb00;
  end

  // Declare the sequencer state
  state_t                state;
  logic [4:0]            wake_count;
  logic [3:0]            cycle;
  logic                  calibrating;
  logic                  cal_bank;
  logic [2:0]            point;
  logic [INDEX_BITS-1:0] index;
  logic [PASS_BITS-1:0]  pass;
  logic [PASS_BITS-1:0]  passes_done;
  logic                  flush;

  state_t                state_next;
  logic [4:0]            wake_next;
  logic [3:0]            cycle_next;
  logic                  calibrating_next;
  logic                  cal_bank_next;
  logic [2:0]            point_next;
  logic [INDEX_BITS-1:0] index_next;
  logic [PASS_BITS-1:0]  pass_next;
  logic [4:0]            wake_cycles;
  logic                  need_cal;

  assign wake_cycles = speed_sync[1] ? 5'(WAKE_FAST) : 5'(WAKE_LP);
  assign flush       = sleep_flag | speed_change | cal_request;
  assign need_cal    = PASSES != 0
                       && (cal_request || (state == WAKE && passes_done != PASS_BITS'(PASSES)));

  // Step the sequencer
  always_comb begin
    state_next       = state;
    wake_next        = wake_count;
    cycle_next       = cycle;
    calibrating_next = calibrating;
    cal_bank_next    = cal_bank;
    point_next       = point;
    index_next       = index;
    pass_next        = pass;

    if (sleep_flag) begin
      state_next = SLEEP;
    end else if (speed_change || state == SLEEP) begin
      // The sleep flag release already took two of the wake cycles
      state_next = WAKE;
      wake_next  = wake_cycles - 5'd3;
    end else if (state == WAKE && wake_count != 0) begin
      wake_next = wake_count - 1'b1;
    end else if (state == WAKE || cal_request
                 || (state == GAP && wake_count == 0)) begin
      state_next       = RUN;
      cycle_next       = '0;
      calibrating_next = need_cal;
      cal_bank_next    = 1'b0;
      point_next       = '0;
      index_next       = '0;
      pass_next        = cal_request ? '0 : passes_done;
    end else if (state == GAP) begin
      wake_next = wake_count - 1'b1;
    end else if (calibrating && cycle == 4'(CAL_LAST)) begin
      cycle_next = '0;
      if (index != INDEX_BITS'(PER_POINT - 1)) begin
        index_next = index + 1'b1;
      end else begin
        index_next = '0;
        if (point != 3'(POINTS - 1)) begin
          point_next = point + 1'b1;
        end else begin
          point_next    = '0;
          cal_bank_next = ~cal_bank;
          if (cal_bank) begin
            if (pass != PASS_BITS'(PASSES - 1)) begin
              pass_next = pass + 1'b1;
            end else begin
              // Leave two idle cycles so the last calibration residue is
              // reconstructed before the first conversion needs the datapath
              state_next       = GAP;
              wake_next        = 5'd1;
              calibrating_next = 1'b0;
            end
          end
        end
      end
    end else if (!calibrating && cycle == 4'(CONV_LAST)) begin
      cycle_next = '0;
    end else begin
      cycle_next = cycle + 1'b1;
    end
  end

  // Build the control word of a cycle
  function automatic logic [11:0] control_word(input logic cal_mode, input logic [3:0] step,
                                               input logic bank_x, input logic [2:0] which);
    logic [11:0] w;
    w = '0;
    if (!cal_mode) begin
      if (step == 0) begin
        w[TRK_A]  = 1'b1;
        w[SELVIN] = 1'b1;
      end else begin
        w[AMP]  = 1'b1;
        w[RES]  = 1'b1;
        w[BANK] = ~step[0];
      end
    end else if (step == 0) begin
      w[CAL_IN] = 1'b1;
      w[BANK]   = bank_x;
      w[LVL_N]  = (which <= 3'd1);
      w[LVL_P]  = (which >= 3'd5);
    end else begin
      w[AMP]  = 1'b1;
      w[RES]  = 1'b1;
      w[BANK] = step[0] ? bank_x : ~bank_x;
      if (step == 1) begin
        w[C1ONLY] = 1'b1;
        w[FORCE]  = 1'b1;
        w[FNEG]   = (which == 3'd0 || which == 3'd2);
        w[FPOS]   = (which == 3'd4 || which == 3'd6);
      end
    end
    return w;
  endfunction

  // Register the sequencer and the word
  logic [11:0] word_held;

  // Track the cycle in progress and the one before it
  logic                  now_active, was_active;
  logic                  now_cal, was_cal;
  logic [3:0]            now_cycle, was_cycle;
  logic                  now_bank, was_bank;
  logic [2:0]            now_point, was_point;
  logic [INDEX_BITS-1:0] now_index, was_index;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= SLEEP;
      wake_count  <= '0;
      cycle       <= '0;
      calibrating <= 1'b0;
      cal_bank    <= 1'b0;
      point       <= '0;
      index       <= '0;
      pass        <= '0;
      word_held   <= '0;
      now_active  <= 1'b0;
      now_cal     <= 1'b0;
      now_cycle   <= '0;
      now_bank    <= 1'b0;
      now_point   <= '0;
      now_index   <= '0;
      was_active  <= 1'b0;
      was_cal     <= 1'b0;
      was_cycle   <= '0;
      was_bank    <= 1'b0;
      was_point   <= '0;
      was_index   <= '0;
    end else begin
      state       <= state_next;
      wake_count  <= wake_next;
      cycle       <= cycle_next;
      calibrating <= calibrating_next;
      cal_bank    <= cal_bank_next;
      point       <= point_next;
      index       <= index_next;
      pass        <= pass_next;
      word_held   <= (state_next == RUN)
                     ? control_word(calibrating_next, cycle_next, cal_bank_next, point_next)
                     : 12'd0;
      now_active  <= (state_next == RUN);
      now_cal     <= calibrating_next;
      now_cycle   <= cycle_next;
      now_bank    <= cal_bank_next;
      now_point   <= point_next;
      now_index   <= index_next;
      was_active  <= now_active && !flush;
      was_cal     <= now_cal;
      was_cycle   <= now_cycle;
      was_bank    <= now_bank;
      was_point   <= now_point;
      was_index   <= now_index;
    end
  end

  // Hold the word idle and clear dvalid while the sleep flag is set, without waiting for a clock
  logic dvalid_held;

  assign word   = sleep_flag ? 12'd0 : word_held;
  assign dvalid = dvalid_held & ~sleep_flag;

  // Hold the calibration words per bank
  logic signed [WIDTH-1:0] step_neg   [2];
  logic signed [WIDTH-1:0] step_pos   [2];
  logic signed [WIDTH-1:0] inv_gain   [2];
  logic signed [WIDTH-1:0] inv_alpha  [2];

  // Collect decisions of the conversion in progress, newest first
  logic [1:0] collected [11];
  logic       launch;
  logic       launch_cal;

  assign launch = was_active && !flush
                  && (was_cycle == (was_cal ? 4'(CAL_LAST) : 4'(CONV_LAST)));
  assign launch_cal = was_cal;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 11; i++)
        collected[i] <= 2'b00;
    end else if (was_active && !flush && (!was_cal || was_cycle != 0)) begin
      collected[0] <= decision;
      for (int i = 1; i < 11; i++)
        collected[i] <= collected[i-1];
    end
  end

  // Reconstruct backwards, one stage per clock
  logic [1:0]              job_decisions [11];
  logic signed [WIDTH-1:0] residue;
  logic [3:0]              steps_left;
  logic                    job_cal;
  logic                    step_bank;
  logic [2:0]              job_point;
  logic                    job_counted;
  logic                    job_first;
  logic                    job_bank_end;
  logic                    job_bank;

  logic signed [WIDTH-1:0]   dac_step;
  logic signed [WIDTH-1:0]   inverse;
  logic signed [WIDTH-1:0]   stage_input;
  logic signed [2*WIDTH-1:0] product;
  logic signed [WIDTH-1:0]   stage_value;
  logic signed [WIDTH-1:0]   code_full;
  logic [9:0]                code;
  logic                      last_step;

  always_comb begin
    case (job_decisions[0])
      2'b01:   dac_step = step_pos[step_bank];
      2'b11:   dac_step = -step_neg[step_bank];
      default: dac_step = '0;
    endcase
  end

  assign last_step   = (steps_left == 4'd1);
  assign inverse     = (job_cal && last_step) ? inv_alpha[step_bank] : inv_gain[step_bank];
  assign stage_input = residue + dac_step;
  assign product     = stage_input * inverse;
  assign stage_value = WIDTH'((product + HALF_LSB) >>> FRAC);

  // Round half to even, so the all-low and all-high decision patterns reach codes 0 and 1023
  logic signed [WIDTH-1:0] code_floor;
  logic [FRAC-10:0]        code_fraction;
  logic                    round_up;

  assign code_floor    = stage_value >>> (FRAC - 9);
  assign code_fraction = stage_value[FRAC-10:0];
  assign round_up      = code_fraction[FRAC-10]
                         && (code_fraction[FRAC-11:0] != 0 || code_floor[0]);
  assign code_full     = 24'sd512 + code_floor + (round_up ? 24'sd1 : 24'sd0);

  always_comb begin
    if (code_full < 0)
      code = 10'd0;
    else if (code_full > 24'sd1023)
      code = 10'd1023;
    else
      code = code_full[9:0];
  end

  // Sum the residues per point
  logic signed [SUM_WIDTH-1:0] point_sum [POINTS];
  logic                        update_start;
  logic                        update_bank;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 11; i++)
        job_decisions[i] <= 2'b00;
      for (int i = 0; i < POINTS; i++)
        point_sum[i] <= '0;
      residue      <= '0;
      steps_left   <= '0;
      job_cal      <= 1'b0;
      step_bank    <= 1'b0;
      job_point    <= '0;
      job_counted  <= 1'b0;
      job_first    <= 1'b0;
      job_bank_end <= 1'b0;
      job_bank     <= 1'b0;
      dout         <= '0;
      dvalid_held  <= 1'b0;
      update_start <= 1'b0;
      update_bank  <= 1'b0;
    end else begin
      dvalid_held  <= 1'b0;
      update_start <= 1'b0;

      if (flush) begin
        steps_left <= '0;
      end else if (launch) begin
        // Start from the last decision at mid-range of its comparator interval
        for (int i = 0; i < 11; i++)
          job_decisions[i] <= collected[i];
        residue      <= (decision == 2'b01) ? (ONE >>> 1)
                      : (decision == 2'b11) ? -(ONE >>> 1) : '0;
        steps_left   <= launch_cal ? 4'(CAL_STEPS) : 4'(CONV_STEPS);
        job_cal      <= launch_cal;
        step_bank    <= launch_cal ? ~was_bank : 1'b0;
        job_point    <= was_point;
        job_bank     <= was_bank;
        job_counted  <= (int'(was_index) >= DISCARD);
        job_first    <= (was_index == INDEX_BITS'(DISCARD));
        job_bank_end <= (was_index == INDEX_BITS'(PER_POINT - 1))
                        && (was_point == 3'(POINTS - 1));
      end

      if (!flush && steps_left != 0) begin
        residue    <= stage_value;
        step_bank  <= ~step_bank;
        steps_left <= steps_left - 1'b1;
        for (int i = 0; i < 10; i++)
          job_decisions[i] <= job_decisions[i+1];
        job_decisions[10] <= 2'b00;

        if (last_step && !job_cal) begin
          dout        <= code;
          dvalid_held <= cal_done;
        end

        if (last_step && job_cal && job_counted) begin
          if (job_first)
            point_sum[job_point] <= SUM_WIDTH'(stage_value);
          else
            point_sum[job_point] <= point_sum[job_point] + SUM_WIDTH'(stage_value);
          update_start <= job_bank_end;
          update_bank  <= job_bank;
        end
      end
    end
  end

  // Form the bank's words from the point averages
  logic signed [WIDTH-1:0] average [POINTS];
  logic signed [WIDTH-1:0] neg_calc, pos_calc, alpha_calc, gain_calc;

  always_comb begin
    for (int i = 0; i < POINTS; i++)
      average[i] = WIDTH'(point_sum[i] >>> AVERAGE_BITS);
    neg_calc   = (average[0] - average[1] + average[2] - average[3]) >>> 1;
    pos_calc   = (average[3] - average[4] + average[5] - average[6]) >>> 1;
    alpha_calc = (average[5] - average[1]) >>> 1;
    gain_calc  = alpha_calc + ((neg_calc + pos_calc) >>> 1);
  end

  logic signed [WIDTH-1:0] neg_new, pos_new, alpha_new, gain_new;
  logic                    recip_start;
  logic                    commit_pending;
  logic                    new_bank;
  logic signed [WIDTH-1:0] half_gain_inverse, alpha_inverse;
  logic                    gain_done, alpha_done;
  logic                    commit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      neg_new     <= '0;
      pos_new     <= '0;
      alpha_new   <= '0;
      gain_new    <= '0;
      new_bank    <= 1'b0;
      recip_start <= 1'b0;
    end else begin
      recip_start <= update_start && !flush;
      if (update_start) begin
        neg_new   <= neg_calc;
        pos_new   <= pos_calc;
        alpha_new <= alpha_calc;
        gain_new  <= gain_calc;
        new_bank  <= update_bank;
      end
    end
  end

  flowcal_recip #(.WIDTH(WIDTH), .FRAC(FRAC)) gain_recip (
    .clk(clk), .rst_n(rst_n), .flush(flush), .start(recip_start),
    .value(gain_new >>> 1), .result(half_gain_inverse), .done(gain_done)
  );

  flowcal_recip #(.WIDTH(WIDTH), .FRAC(FRAC)) alpha_recip (
    .clk(clk), .rst_n(rst_n), .flush(flush), .start(recip_start),
    .value(alpha_new), .result(alpha_inverse), .done(alpha_done)
  );

  // Commit only between reconstruction steps, so a residue never mixes old and new words
  assign commit = commit_pending && steps_left == 0 && !flush;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < 2; b++) begin
        step_neg[b]  <= ONE;
        step_pos[b]  <= ONE;
        inv_gain[b]  <= ONE >>> 1;
        inv_alpha[b] <= ONE;
      end
      commit_pending <= 1'b0;
      passes_done    <= '0;
      cal_done       <= (PASSES == 0);
    end else begin
      if (flush)
        commit_pending <= 1'b0;
      else if (gain_done && alpha_done)
        commit_pending <= 1'b1;

      if (commit) begin
        step_neg[new_bank]  <= neg_new;
        step_pos[new_bank]  <= pos_new;
        inv_gain[new_bank]  <= half_gain_inverse >>> 1;
        inv_alpha[new_bank] <= alpha_inverse;
        commit_pending      <= 1'b0;
      end

      if (speed_change || cal_request) begin
        passes_done <= '0;
        cal_done    <= (PASSES == 0);
      end else if (commit && new_bank) begin
        passes_done <= passes_done + 1'b1;
        cal_done    <= (passes_done == PASS_BITS'(PASSES - 1));
      end
    end
  end

endmodule
