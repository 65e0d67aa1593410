module abc_calibration #(
  // 1 for the single channel, 2 for the bank of channel A and then channel B
  parameter int CHANNELS = 1,
  // clocks of the single channel's tone period; 16 gives it channel B's timing
  parameter int TONE_CLOCKS = 8,
  // settle periods before the reference trim starts, so that it meets a settled mean
  parameter int TRIM_START = 16,
  // periods in which channel B's trim centres before its search
  parameter int B_TRIM_PERIODS = 0
) (
  input  logic                  clk,
  input  logic                  rst_n,
  // the bank widens these ports with channel B in the upper bits, and cal_en to {B's comparator,
  // A's comparator, tone pair}, so that the single channel keeps the port list that its benches
  // connect by name
  input  logic [CHANNELS-1:0]   cmp,
  output logic [6*CHANNELS-1:0] code,
  output logic [CHANNELS-1:0]   half,
  output logic                  done,
  output logic                  tone,
  output logic                  strobe,
  output logic [2*CHANNELS-2:0] cal_en,
  output logic                  hold,
  output logic [5:0]            trim
);

  if (!(CHANNELS == 1 && (TONE_CLOCKS == 8 || TONE_CLOCKS == 16)) && !(CHANNELS == 2 && TONE_CLOCKS == 8)
      || TRIM_START < 0 || TRIM_START > 31 || B_TRIM_PERIODS < 0 || B_TRIM_PERIODS > 32) begin : parameter_check
    $fatal(1, "abc_calibration: unsupported CHANNELS, TONE_CLOCKS, TRIM_START or B_TRIM_PERIODS");
  end

  localparam int PHASE_BITS = (CHANNELS == 2 || TONE_CLOCKS == 16) ? 4 : 3;
  localparam logic SLOW = (TONE_CLOCKS == 16);
  localparam logic [4:0] SETTLE_LAST = 5'd31;
  localparam logic [4:0] B_TRIM_LAST = 5'(B_TRIM_PERIODS - 1);
  localparam logic [4:0] BIT_LAST = 5'd15;
  localparam logic [4:0] HOLD_LAST = 5'd31;
  localparam logic [2:0] VOTE_FIRST = 3'd2;
  localparam logic [5:0] TRIM_MID = 6'd32;
  localparam logic [1:0] RETRIES_MAX = 2'd2;
  localparam logic [1:0] RUN_LAST = 2'd3;
  localparam logic [4:0] TRIM_FIRST = TRIM_START[4:0];
  localparam logic [5:0] TRIAL_MSB = 6'b100000;
  localparam logic [5:0] WINDOW_MSB = 6'b001000;
  localparam logic [5:0] WINDOW_LAST = 6'd15;
  localparam logic [5:0] WINDOW_BELOW = 6'd8;
  localparam logic [5:0] WINDOW_TOP = 6'd48;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEARCH,
    FINISH,
    DONE
  } state_t;

  state_t     state, state_next;
  logic [PHASE_BITS-1:0] phase, phase_next;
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
  logic       done_next, tone_next, strobe_next, hold_next;

  // channel registers, indexed 0 for A and 1 for B; the _a and _b suffixes above name the passes
  logic       channel, channel_next;
  logic       narrow, narrow_next;
  logic [1:0][5:0] channel_code, channel_code_next;
  logic [1:0] channel_half, channel_half_next;
  logic [1:0] comparing, comparing_next;
  logic       calibrating, calibrating_next;

  logic       failed, switching, at_edge;
  logic       period_end, reading, running, strobing, tracking, inverted, inverted_next, voting;
  logic       slow, slow_next, comparison;
  logic [3:0] phase_wide, phase_wide_next;
  logic [6:0] trim_step, trim_raised;
  logic [5:0] decided_a, decided_b, final_code, window, window_next, trial_code;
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

  // ports
  if (CHANNELS == 2) begin : bank_ports
    assign code = channel_code;
    assign half = channel_half;
    assign cal_en = {comparing, calibrating};
  end else begin : channel_ports
    assign code = channel_code[0];
    assign half = channel_half[0];
    assign cal_en = calibrating;
  end

  assign comparison = (CHANNELS == 2 && channel) ? cmp[CHANNELS-1] : cmp[0];

  // B's window of 16 codes starts 8 codes below A's code, inside 0 to 63
  function automatic logic [5:0] window_start(input logic [5:0] centre);
    if (centre < WINDOW_BELOW)
      return 6'd0;
    if (centre > WINDOW_TOP + WINDOW_BELOW)
      return WINDOW_TOP;
    return centre - WINDOW_BELOW;
  endfunction

  // passes a and b share each bit's 16 periods, 8 each, with the tone and the decision sense
  // inverted in b. Their order turns with every bit (a b, b a, a b) so that both passes read a
  // steady sound near the tone at almost the same time, and its beat cancels between them.
  function automatic logic pass_b(input logic second_slot, input logic odd_bit);
    return second_slot == odd_bit;
  endfunction

  // tone period of 8 or 16 clocks
  assign slow = (CHANNELS == 2) ? channel : SLOW;
  assign phase_wide = 4'(phase);
  assign period_end = phase_wide == (slow ? 4'd15 : 4'd7);
  assign reading = phase_wide == (slow ? 4'd7 : 4'd3);

  assign inverted = (state == SEARCH) && pass_b(periods[3], bit_index[0]);
  assign voting = periods[2:0] >= VOTE_FIRST;

  // a period votes only when its two strobes disagree, because the reference then lies between
  // samples that are equally far from the band mean on either side, whatever the offset;
  // pass a clears the bit on a high vote, pass b keeps it. Each tally holds the high votes less
  // the low votes in two's complement.
  assign decided_a = tally_a[3] ? trial_a : trial_a & ~(6'd1 << bit_index);
  assign decided_b = !tally_b[3] ? trial_b : trial_b & ~(6'd1 << bit_index);

  // trials and decisions count from the window's start in B's round around A's code
  assign window = narrow ? window_start(channel_code[0]) : 6'd0;
  assign difference = {1'b0, decided_a} - {1'b0, decided_b};
  assign distance = difference[6] ? -difference : difference;
  assign setting = {window, 1'b0} + {1'b0, decided_a} + {1'b0, decided_b} + 7'd1;
  assign final_code = setting[6:1];
  assign final_half = setting[0];

  // B's round around A's code is trusted only when no pass ends on an edge of its window, beyond
  // which its target may lie, and both passes have a strong bit, which trials this close to the
  // target need not give under a steady sound. Otherwise B falls back to a full 6-bit round,
  // which takes one of its repeats, and ends at code 0 when no repeat is left. An edge at code 0
  // or 63 is the range's own.
  assign at_edge = narrow && (((decided_a == 6'd0 || decided_b == 6'd0) && window != 6'd0)
                              || ((decided_a == WINDOW_LAST || decided_b == WINDOW_LAST) && window != WINDOW_TOP));

  // next state
  always_comb begin
    state_next = state;
    phase_next = period_end ? '0 : phase + 1'b1;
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
    channel_next = channel;
    narrow_next = narrow;
    channel_code_next = channel_code;
    channel_half_next = channel_half;
    comparing_next = comparing;
    calibrating_next = calibrating;
    done_next = done;
    hold_next = hold;

    failed = 1'b0;
    switching = 1'b0;
    counted_a = tally_a;
    counted_b = tally_b;
    size_a = 4'd0;
    size_b = 4'd0;

    // a trim move that its rail cut short, kept for the bit in progress
    tracking = (state == SETTLE && (channel || periods >= TRIM_FIRST)) || (state == SEARCH);
    trim_step = (lowering == comparison) ? 7'd1 << run : 7'd1;
    trim_raised = {1'b0, trim} + trim_step;
    clamping = tracking && period_end && early == comparison
               && (comparison ? trim_step > {1'b0, trim} : trim_raised[6]);
    if (clamping)
      clamped_next = 1'b1;

    case (state)
      IDLE: begin
        state_next = SETTLE;
        phase_next = '0;
        trial_a_next = TRIAL_MSB;
        trial_b_next = TRIAL_MSB;
        comparing_next = 2'b01;
        calibrating_next = 1'b1;
        hold_next = 1'b1;
      end

      // A's settle, or B's trim periods
      SETTLE:
        if (period_end) begin
          periods_next = periods + 5'd1;
          if (periods == (channel ? B_TRIM_LAST : SETTLE_LAST)) begin
            state_next = SEARCH;
            periods_next = 5'd0;
            if (!channel)
              bit_index_next = 3'd5;
          end
        end

      SEARCH:
        if (period_end) begin
          counted_a = (voting && early != comparison && !inverted) ? tally_a + vote : tally_a;
          counted_b = (voting && early != comparison && inverted) ? tally_b + vote : tally_b;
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
            end else if (narrow && (at_edge || !strong_a_next || !strong_b_next) && retries != RETRIES_MAX) begin
              retries_next = retries + 2'd1;
              narrow_next = 1'b0;
              bit_index_next = 3'd5;
              trial_a_next = TRIAL_MSB;
              trial_b_next = TRIAL_MSB;
              strong_a_next = 1'b0;
              strong_b_next = 1'b0;
            end else if (distance > 7'd2 && retries != RETRIES_MAX) begin
              retries_next = retries + 2'd1;
              bit_index_next = narrow ? 3'd3 : 3'd5;
              trial_a_next = narrow ? WINDOW_MSB : TRIAL_MSB;
              trial_b_next = narrow ? WINDOW_MSB : TRIAL_MSB;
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
              failed = !strong_a_next || !strong_b_next || clamped || clamping || at_edge;
              channel_code_next[channel] = failed ? 6'd0 : final_code;
              channel_half_next[channel] = failed ? 1'b0 : final_half;

              if (CHANNELS == 2 && !channel) begin
                state_next = (B_TRIM_PERIODS != 0) ? SETTLE : SEARCH;
                switching = 1'b1;
                channel_next = 1'b1;
                narrow_next = 1'b1;
                comparing_next = 2'b10;
                retries_next = 2'd0;
                bit_index_next = 3'd3;
                trial_a_next = WINDOW_MSB;
                trial_b_next = WINDOW_MSB;
                strong_a_next = 1'b0;
                strong_b_next = 1'b0;
              end else begin
                state_next = FINISH;
                comparing_next = 2'b00;
                calibrating_next = 1'b0;
              end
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
    // would run it to a rail. In a period of 16 clocks each strobe is read four clocks after its
    // edge.
    if (tracking && reading)
      early_next = comparison;

    if (tracking && period_end) begin
      run_next = 2'd0;
      if (early == comparison) begin
        lowering_next = comparison;
        if (lowering == comparison && run != RUN_LAST)
          run_next = run + 2'd1;
        else if (lowering == comparison)
          run_next = run;
        if (comparison)
          trim_next = (trim_step > {1'b0, trim}) ? 6'd0 : trim - trim_step[5:0];
        else
          trim_next = trim_raised[6] ? 6'd63 : trim_raised[5:0];
      end
    end

    // the trim restarts at mid for channel B
    if (switching) begin
      trim_next = TRIM_MID;
      run_next = 2'd0;
      lowering_next = 1'b0;
      early_next = 1'b0;
      clamped_next = 1'b0;
    end

    // codes, tone and strobe follow the channel, slot and phase they will have after this edge;
    // B's dac follows A's trials, so that B starts near its own code
    slow_next = (CHANNELS == 2) ? channel_next : SLOW;
    phase_wide_next = 4'(phase_next);
    inverted_next = (state_next == SEARCH) && pass_b(periods_next[3], bit_index_next[0]);
    window_next = narrow_next ? window_start(channel_code_next[0]) : 6'd0;
    trial_code = window_next + (inverted_next ? trial_b_next : trial_a_next);
    running = (state_next == SETTLE) || (state_next == SEARCH);
    if (running) begin
      channel_code_next[channel_next] = trial_code;
      if (!channel_next)
        channel_code_next[1] = trial_code;
    end

    tone_next = running && ((phase_wide_next < (slow_next ? 4'd8 : 4'd4)) != inverted_next);

    // the comparator is strobed only while its reads are used, and each strobe falls on a tone
    // edge, so that a simulation restarts its step control at four clock edges a period, not six
    strobing = (state_next == SEARCH) || (state_next == SETTLE && (channel_next || periods_next >= TRIM_FIRST));
    strobe_next = strobing && (slow_next ? phase_wide_next[2] : phase_wide_next[1]);
  end

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      phase <= '0;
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
      channel <= 1'b0;
      narrow <= 1'b0;
      channel_code <= '0;
      channel_half <= 2'b00;
      comparing <= 2'b00;
      calibrating <= 1'b0;
      done <= 1'b0;
      tone <= 1'b0;
      strobe <= 1'b0;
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
      // held low in the single channel, so that synthesis drops B's window
      channel <= (CHANNELS == 2) && channel_next;
      narrow <= (CHANNELS == 2) && narrow_next;
      channel_code <= channel_code_next;
      channel_half <= channel_half_next;
      comparing <= comparing_next;
      calibrating <= calibrating_next;
      done <= done_next;
      tone <= tone_next;
      strobe <= strobe_next;
      hold <= hold_next;
    end

endmodule
