module abc_calibration #(
  // settle periods before the reference trim starts, so that it meets a settled mean
  parameter int TRIM_START = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       half,
  output logic       done,
  output logic       tone,
  output logic       strobe,
  output logic       cal_en,
  output logic       hold,
  output logic [5:0] trim
);

  localparam logic [4:0] SETTLE_LAST = 5'd31;
  localparam logic [4:0] BIT_LAST = 5'd15;
  localparam logic [4:0] HOLD_LAST = 5'd31;
  localparam logic [2:0] VOTE_FIRST = 3'd2;
  localparam logic [2:0] STROBE_PHASE = 3'd2;
  localparam logic [2:0] STROBE_LATE_PHASE = 3'd6;
  localparam logic [5:0] TRIM_MID = 6'd32;
  localparam logic [1:0] RETRIES_MAX = 2'd2;
  localparam logic [1:0] RUN_LAST = 2'd3;
  localparam logic [4:0] TRIM_FIRST = TRIM_START[4:0];
  localparam logic [5:0] TRIAL_MSB = 6'b100000;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEARCH,
    FINISH,
    DONE
  } state_t;

  state_t     state, state_next;
  logic [2:0] phase, phase_next;
  logic [4:0] periods, periods_next;
  logic [2:0] bit_index, bit_index_next;
  logic [1:0] retries, retries_next;
  logic [5:0] trial_a, trial_a_next, trial_b, trial_b_next;
  logic [3:0] tally_a, tally_a_next, tally_b, tally_b_next;
  logic [3:0] vote;
  logic       early, early_next;
  logic [5:0] trim_next;
  logic [1:0] run, run_next;
  logic       lowering, lowering_next;
  logic       strong_a, strong_a_next, strong_b, strong_b_next;
  logic       clamped, clamped_next;
  logic [5:0] code_next;
  logic       half_next, done_next, tone_next, strobe_next, cal_en_next, hold_next;

  logic       failed;
  logic       period_end, running, strobing, tracking, inverted, inverted_next, voting;
  logic [6:0] trim_step, trim_raised;
  logic [5:0] decided_a, decided_b, final_code;
  logic [6:0] difference, distance, setting;
  logic       final_half;
  logic [3:0] counted_a, counted_b, size_a, size_b;
  logic       clamping;

  logic gated_clk, reset_n;

  // The synchroniser shares the gated clock, to avoid clock power after DONE and skew against the
  // flops that it releases. Its own output clears done, which opens the gate again for the release.
  abc_reset_sync reset_sync (
    .clk        (gated_clk),
    .rst_n      (rst_n),
    .rst_n_sync (reset_n)
  );

  abc_clock_gate clock_gate (
    .clk       (clk),
    .enable    (!done),
    .gated_clk (gated_clk)
  );

  // passes a and b share each bit's 16 periods, 8 each, with the tone and the decision sense
  // inverted in b. Their order turns with every bit (a b, b a, a b) so that both passes read a
  // steady sound near the tone at almost the same time, and its beat cancels between them.
  function automatic logic pass_b(input logic second_slot, input logic odd_bit);
    return second_slot == odd_bit;
  endfunction

  assign inverted = (state == SEARCH) && pass_b(periods[3], bit_index[0]);
  assign voting = periods[2:0] >= VOTE_FIRST;

  // a period votes only when its two strobes disagree, because the reference then lies between
  // samples that are equally far from the band mean on either side, whatever the offset;
  // pass a clears the bit on a high vote, pass b keeps it. Each tally holds the high votes less
  // the low votes in two's complement.
  assign decided_a = tally_a[3] ? trial_a : trial_a & ~(6'd1 << bit_index);
  assign decided_b = !tally_b[3] ? trial_b : trial_b & ~(6'd1 << bit_index);

  assign difference = {1'b0, decided_a} - {1'b0, decided_b};
  assign distance = difference[6] ? -difference : difference;
  assign setting = {1'b0, decided_a} + {1'b0, decided_b} + 7'd1;
  assign final_code = setting[6:1];
  assign final_half = setting[0];

  // next state
  always_comb begin
    state_next = state;
    phase_next = phase + 3'd1;
    periods_next = periods;
    bit_index_next = bit_index;
    retries_next = retries;
    trial_a_next = trial_a;
    trial_b_next = trial_b;
    tally_a_next = tally_a;
    tally_b_next = tally_b;
    vote = early ? 4'd1 : 4'd15;
    early_next = early;
    trim_next = trim;
    run_next = run;
    lowering_next = lowering;
    strong_a_next = strong_a;
    strong_b_next = strong_b;
    clamped_next = clamped;
    code_next = code;
    half_next = half;
    done_next = done;
    cal_en_next = cal_en;
    hold_next = hold;

    period_end = (phase == 3'd7);
    failed = 1'b0;
    counted_a = tally_a;
    counted_b = tally_b;
    size_a = 4'd0;
    size_b = 4'd0;

    // a trim move that its rail cut short, kept for the bit in progress
    tracking = (state == SETTLE && periods >= TRIM_FIRST) || (state == SEARCH);
    trim_step = (lowering == cmp) ? 7'd1 << run : 7'd1;
    trim_raised = {1'b0, trim} + trim_step;
    clamping = tracking && period_end && early == cmp && (cmp ? trim_step > {1'b0, trim} : trim_raised[6]);
    if (clamping)
      clamped_next = 1'b1;

    case (state)
      IDLE: begin
        state_next = SETTLE;
        phase_next = 3'd0;
        trial_a_next = TRIAL_MSB;
        trial_b_next = TRIAL_MSB;
        cal_en_next = 1'b1;
        hold_next = 1'b1;
      end

      SETTLE:
        if (period_end) begin
          periods_next = periods + 5'd1;
          if (periods == SETTLE_LAST) begin
            state_next = SEARCH;
            periods_next = 5'd0;
            bit_index_next = 3'd5;
          end
        end

      SEARCH:
        if (period_end) begin
          counted_a = (voting && early != cmp && !inverted) ? tally_a + vote : tally_a;
          counted_b = (voting && early != cmp && inverted) ? tally_b + vote : tally_b;
          tally_a_next = counted_a;
          tally_b_next = counted_b;

          // A bit whose trial is several codes from the target votes in each of its 6 periods,
          // one way, so every working pass has a tally of 5 or more in some bit of the round. A
          // comparison driven by noise votes about every other period with either sign, and
          // reaches 5 in a bit about once in 160. The size counts the vote of the bit's last
          // period, which the decision leaves out.
          size_a = counted_a[3] ? -counted_a : counted_a;
          size_b = counted_b[3] ? -counted_b : counted_b;

          periods_next = periods + 5'd1;
          if (periods == BIT_LAST) begin
            periods_next = 5'd0;
            tally_a_next = 4'd0;
            tally_b_next = 4'd0;
            strong_a_next = strong_a || size_a >= 4'd5;
            strong_b_next = strong_b || size_b >= 4'd5;
            clamped_next = 1'b0;

            if (bit_index != 3'd0) begin
              trial_a_next = decided_a | (6'd1 << (bit_index - 3'd1));
              trial_b_next = decided_b | (6'd1 << (bit_index - 3'd1));
              bit_index_next = bit_index - 3'd1;
            end else if (distance > 7'd2 && retries != RETRIES_MAX) begin
              retries_next = retries + 2'd1;
              bit_index_next = 3'd5;
              trial_a_next = TRIAL_MSB;
              trial_b_next = TRIAL_MSB;
              strong_a_next = 1'b0;
              strong_b_next = 1'b0;
            end else begin
              // The search ends at code 0, which the MCU reads as out of reach, when it cannot
              // be trusted: a pass without a strong bit in its round (a comparison that never
              // votes or one driven by noise), or a trim still pressing on its rail in the last
              // bit (an offset beyond its range). A silent bit alone is normal, because the trial
              // can sit on the zero crossing, and so is a trim that settled at a rail. Passes
              // that still differ after the last repeat are not a failure: a steady sound at the
              // tone pushes them apart by up to 8 codes, and their mean cancels it.
              failed = !strong_a_next || !strong_b_next || clamped || clamping;
              state_next = FINISH;
              code_next = failed ? 6'd0 : final_code;
              half_next = failed ? 1'b0 : final_half;
              cal_en_next = 1'b0;
            end
          end
        end

      // hold stays high while the mean settles after the step that the tone pair and the
      // comparator loads leave as they switch off
      FINISH:
        if (period_end) begin
          periods_next = periods + 5'd1;
          if (periods == HOLD_LAST) begin
            state_next = DONE;
            hold_next = 1'b0;
            done_next = 1'b1;
          end
        end

      default:
        phase_next = phase;
    endcase

    // reference trim: each strobe is read two clocks after its edge, and at the end of a period
    // two agreeing reads move the trim. A high read means the band is above the reference, and
    // more trim widens the mean load, which lowers the reference. The step doubles with each
    // further move the same way, up to 8 units (about 6 % of the mean), so that the trim keeps up
    // with the search without overshooting it, and restarts at 1 on a reversal. It holds at mid
    // through the start of the settle phase, because the mean copy is still settling there and
    // would run it to a rail.
    if (tracking && phase == STROBE_PHASE + 3'd1)
      early_next = cmp;

    if (tracking && period_end) begin
      run_next = 2'd0;
      if (early == cmp) begin
        lowering_next = cmp;
        if (lowering == cmp && run != RUN_LAST)
          run_next = run + 2'd1;
        else if (lowering == cmp)
          run_next = run;
        if (cmp)
          trim_next = (trim_step > {1'b0, trim}) ? 6'd0 : trim - trim_step[5:0];
        else
          trim_next = trim_raised[6] ? 6'd63 : trim_raised[5:0];
      end
    end

    // code, tone and strobe follow the slot and phase they will have after this edge
    inverted_next = (state_next == SEARCH) && pass_b(periods_next[3], bit_index_next[0]);
    if (state_next == SETTLE || state_next == SEARCH)
      code_next = inverted_next ? trial_b_next : trial_a_next;

    running = (state_next == SETTLE) || (state_next == SEARCH);
    tone_next = running && ((phase_next < 3'd4) != inverted_next);

    // the comparator is strobed only while its reads are used, and each strobe falls on a tone
    // edge, so that a simulation restarts its step control at four clock edges a period, not six
    strobing = (state_next == SEARCH) || (state_next == SETTLE && periods_next >= TRIM_FIRST);
    strobe_next = strobing && (phase_next[2:1] == STROBE_PHASE[2:1] || phase_next[2:1] == STROBE_LATE_PHASE[2:1]);
  end

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      phase <= 3'd0;
      periods <= 5'd0;
      bit_index <= 3'd0;
      retries <= 2'd0;
      trial_a <= 6'd0;
      trial_b <= 6'd0;
      tally_a <= 4'd0;
      tally_b <= 4'd0;
      early <= 1'b0;
      trim <= TRIM_MID;
      run <= 2'd0;
      lowering <= 1'b0;
      strong_a <= 1'b0;
      strong_b <= 1'b0;
      clamped <= 1'b0;
      code <= 6'd0;
      half <= 1'b0;
      done <= 1'b0;
      tone <= 1'b0;
      strobe <= 1'b0;
      cal_en <= 1'b0;
      hold <= 1'b0;
    end else begin
      state <= state_next;
      phase <= phase_next;
      periods <= periods_next;
      bit_index <= bit_index_next;
      retries <= retries_next;
      trial_a <= trial_a_next;
      trial_b <= trial_b_next;
      tally_a <= tally_a_next;
      tally_b <= tally_b_next;
      early <= early_next;
      trim <= trim_next;
      run <= run_next;
      lowering <= lowering_next;
      strong_a <= strong_a_next;
      strong_b <= strong_b_next;
      clamped <= clamped_next;
      code <= code_next;
      half <= half_next;
      done <= done_next;
      tone <= tone_next;
      strobe <= strobe_next;
      cal_en <= cal_en_next;
      hold <= hold_next;
    end

endmodule
