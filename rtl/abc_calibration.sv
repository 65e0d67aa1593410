module abc_calibration (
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
  localparam logic [4:0] BIT_LAST = 5'd7;
  localparam logic [4:0] HOLD_LAST = 5'd31;
  localparam logic [4:0] VOTE_FIRST = 5'd2;
  localparam logic [2:0] STROBE_PHASE = 3'd2;
  localparam logic [2:0] STROBE_LATE_PHASE = 3'd6;
  localparam logic [5:0] TRIM_MID = 6'd32;
  localparam logic [1:0] RETRIES_MAX = 2'd2;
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
  logic       second_pass, second_pass_next;
  logic [1:0] retries, retries_next;
  logic [2:0] votes_up, votes_up_next;
  logic [2:0] votes_down, votes_down_next;
  logic       early, early_next;
  logic [5:0] trim_next;
  logic [1:0] run, run_next;
  logic       lowering, lowering_next;
  logic [5:0] first_result, first_result_next;
  logic [5:0] code_next;
  logic       half_next, done_next, tone_next, strobe_next, cal_en_next, hold_next;

  logic       period_end, keep, running, tracking;
  logic [6:0] trim_step, trim_raised;
  logic [5:0] decided, final_code;
  logic [6:0] difference, distance, setting;
  logic       final_half;

  logic gated_clk;

  abc_clock_gate clock_gate (
    .clk       (clk),
    .enable    (!done),
    .gated_clk (gated_clk)
  );

  // a period votes only when its two strobes disagree, because the reference then lies between
  // samples that are equally far from the band mean on either side, whatever the offset;
  // pass 1 clears the bit on a high vote, pass 2 keeps it
  assign keep = (votes_up >= votes_down) == second_pass;
  assign decided = keep ? code : code & ~(6'd1 << bit_index);

  assign difference = {1'b0, first_result} - {1'b0, decided};
  assign distance = difference[6] ? -difference : difference;
  assign setting = {1'b0, first_result} + {1'b0, decided} + 7'd1;
  assign final_code = setting[6:1];
  assign final_half = setting[0];

  // next state
  always_comb begin
    state_next = state;
    phase_next = phase + 3'd1;
    periods_next = periods;
    bit_index_next = bit_index;
    second_pass_next = second_pass;
    retries_next = retries;
    votes_up_next = votes_up;
    votes_down_next = votes_down;
    early_next = early;
    trim_next = trim;
    run_next = run;
    lowering_next = lowering;
    first_result_next = first_result;
    code_next = code;
    half_next = half;
    done_next = done;
    cal_en_next = cal_en;
    hold_next = hold;

    period_end = (phase == 3'd7);

    case (state)
      IDLE: begin
        state_next = SETTLE;
        phase_next = 3'd0;
        code_next = TRIAL_MSB;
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
            code_next = TRIAL_MSB;
          end
        end

      SEARCH: begin
        if (period_end && periods >= VOTE_FIRST) begin
          votes_up_next = votes_up + {2'd0, early && !cmp};
          votes_down_next = votes_down + {2'd0, !early && cmp};
        end

        if (period_end) begin
          periods_next = periods + 5'd1;
          if (periods == BIT_LAST) begin
            periods_next = 5'd0;
            votes_up_next = 3'd0;
            votes_down_next = 3'd0;

            if (bit_index != 3'd0) begin
              code_next = decided | (6'd1 << (bit_index - 3'd1));
              bit_index_next = bit_index - 3'd1;
            end else if (!second_pass) begin
              first_result_next = decided;
              second_pass_next = 1'b1;
              bit_index_next = 3'd5;
              code_next = TRIAL_MSB;
            end else if (distance > 7'd2 && retries != RETRIES_MAX) begin
              retries_next = retries + 2'd1;
              second_pass_next = 1'b0;
              bit_index_next = 3'd5;
              code_next = TRIAL_MSB;
            end else begin
              state_next = FINISH;
              code_next = final_code;
              half_next = final_half;
              cal_en_next = 1'b0;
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
    // further move the same way, up to 8, so that the trim keeps up with the search.
    tracking = (state == SETTLE) || (state == SEARCH);
    if (tracking && phase == STROBE_PHASE + 3'd1)
      early_next = cmp;

    trim_step = 7'd1 << run;
    trim_raised = {1'b0, trim} + trim_step;
    if (tracking && period_end) begin
      run_next = 2'd0;
      if (early == cmp) begin
        lowering_next = cmp;
        if (lowering == cmp && run != 2'd3)
          run_next = run + 2'd1;
        else if (lowering == cmp)
          run_next = run;
        if (cmp)
          trim_next = (trim_step > {1'b0, trim}) ? 6'd0 : trim - trim_step[5:0];
        else
          trim_next = trim_raised[6] ? 6'd63 : trim_raised[5:0];
      end
    end

    // tone and strobe follow the phase they will have after this edge
    running = (state_next == SETTLE) || (state_next == SEARCH);
    tone_next = running && ((phase_next < 3'd4) != second_pass_next);
    strobe_next = running && (phase_next == STROBE_PHASE || phase_next == STROBE_LATE_PHASE);
  end

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase <= 3'd0;
      periods <= 5'd0;
      bit_index <= 3'd0;
      second_pass <= 1'b0;
      retries <= 2'd0;
      votes_up <= 3'd0;
      votes_down <= 3'd0;
      early <= 1'b0;
      trim <= TRIM_MID;
      run <= 2'd0;
      lowering <= 1'b0;
      first_result <= 6'd0;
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
      second_pass <= second_pass_next;
      retries <= retries_next;
      votes_up <= votes_up_next;
      votes_down <= votes_down_next;
      early <= early_next;
      trim <= trim_next;
      run <= run_next;
      lowering <= lowering_next;
      first_result <= first_result_next;
      code <= code_next;
      half <= half_next;
      done <= done_next;
      tone <= tone_next;
      strobe <= strobe_next;
      cal_en <= cal_en_next;
      hold <= hold_next;
    end

endmodule
