// Start-up sequencer: band search, pull-in with the rail rule, normalisation, tracking and lock.
`timescale 1ns / 1ps

module pll_sequencer (
    input  logic               clk,
    input  logic               rst_n,

    // CONTROL
    input  logic               enable,
    input  logic               track,
    input  logic               n_sel,
    input  logic               dither_off,
    input  logic        [4:0]  preset_coarse,
    input  logic        [22:0] preset_fine,    // 7.16
    input  logic        [15:0] count_lsb,      // fine LSB per count, 8.8
    input  logic        [5:0]  band_lsb,

    // LOOP
    input  logic signed [9:0]  e,
    input  logic               end_code,
    input  logic        [15:0] edge_count,
    input  logic        [6:0]  acc_code,
    input  logic               acc_top,
    input  logic               acc_bottom,
    input  logic               lock,
    input  logic               loss,
    input  logic               settled,
    input  logic               norm_done,
    input  logic               k_low,
    input  logic               k_high,

    // OUTPUTS
    output logic        [3:0]  state,
    output logic        [4:0]  band,
    output logic               search_ratio,   // divider at N = 8
    output logic               div_rst_n,
    output logic               run,
    output logic               integrate,
    output logic               load,
    output logic        [22:0] load_value,     // 7.16
    output logic               acquire,
    output logic               aid,
    output logic        [1:0]  slip_sign,
    output logic               dither_active,
    output logic               norm_start,
    output logic               norm_narrow,    // square wave at half amplitude
    output logic               norm_abort,
    output logic               detector_clear,
    output logic               gain_load,
    output logic               locked,
    output logic               cal_fail,
    output logic        [2:0]  cause,
    output logic        [1:0]  band_steps,
    output logic        [15:0] search_count
);

  // STATES AND CAUSES
  localparam logic [3:0] RESET       = 4'd0;
  localparam logic [3:0] BIAS_WAIT   = 4'd1;
  localparam logic [3:0] BAND_SEARCH = 4'd2;
  localparam logic [3:0] PULL_IN     = 4'd3;
  localparam logic [3:0] NORMALISE   = 4'd4;
  localparam logic [3:0] TRACK       = 4'd5;
  localparam logic [3:0] LOCKED      = 4'd6;
  localparam logic [3:0] CAL_FAIL    = 4'd7;

  localparam logic [2:0] BAND_SLOW    = 3'd1;
  localparam logic [2:0] BAND_FAST    = 3'd2;
  localparam logic [2:0] TIME_OUT     = 3'd3;
  localparam logic [2:0] STEPS        = 3'd4;
  localparam logic [2:0] GAIN_LOW     = 3'd5;
  localparam logic [2:0] GAIN_HIGH    = 3'd6;

  // TIMING
  localparam logic [7:0]  BIAS_CYCLES    = 8'd100;
  localparam logic [7:0]  SETTLE_CYCLES  = 8'd8;
  localparam logic [7:0]  SHORT_WINDOW   = 8'd64;
  localparam logic [7:0]  LONG_WINDOW    = 8'd128;
  localparam logic [7:0]  RESTART_CYCLES = 8'd10;
  localparam logic [7:0]  ACQUIRE_CYCLES = 8'd64;
  localparam logic [10:0] PULL_IN_LIMIT  = 11'd1500;
  localparam logic [4:0]  RAIL_CYCLES    = 5'd16;
  localparam logic signed [10:0] OUTWARD = 11'sd32;   // 4 half steps
  localparam logic [5:0]  RAIL_MARGIN    = 6'd12;

  // Band search stages
  localparam logic [1:0] SUCCESSIVE = 2'd0;
  localparam logic [1:0] CHOSEN     = 2'd1;
  localparam logic [1:0] NEIGHBOUR  = 2'd2;

  logic               track_mode;
  logic               calibrating;
  logic               counting_time;
  logic               n_active;
  logic [7:0]         count;
  logic [10:0]        timer;
  logic               fresh;

  // Band search
  logic [1:0]         stage;
  logic [2:0]         search_bit;
  logic               settling;
  logic [15:0]        window_start;
  logic [15:0]        measured;
  logic [15:0]        target;
  logic [15:0]        count_chosen;
  logic [4:0]         band_chosen;
  logic [15:0]        distance_chosen;
  logic [15:0]        distance_now;
  logic [15:0]        distance_end;
  logic [15:0]        measured_end;
  logic [7:0]         window_end;
  logic [4:0]         band_trial;
  logic               beyond_range;
  logic [15:0]        target_long;
  logic signed [33:0] preset_offset;
  logic signed [39:0] preset_sum;
  logic [22:0]        preset;
  logic [22:0]        preset_held;

  // Pull-in
  logic               restarting;
  logic               band_checked;
  logic               norm_retried;
  logic [15:0]        cycles;
  logic [15:0]        slip_base;
  logic [15:0]        difference;
  logic signed [15:0] slips;
  logic [1:0]         clamp_side;       // 01 top, 10 bottom
  logic [1:0]         clamp_now;
  logic [4:0]         rail_run;
  logic signed [9:0]  e_start;
  logic signed [15:0] slips_at_clamp;
  logic signed [10:0] drift;
  logic               rail_active;
  logic               continuing;
  logic               step_up_now;
  logic               step_down_now;
  logic               step_up;         // registered evidence
  logic               step_down;
  logic               check_up;
  logic               check_down;
  logic [6:0]         shifted_code;

  // MODE
  assign track_mode    = track;
  assign calibrating   = state >= BAND_SEARCH && state <= LOCKED;
  assign counting_time = !track_mode && state >= PULL_IN && state <= TRACK;
  assign target        = (n_sel ? 16'd32 : 16'd31) << ((stage == SUCCESSIVE) ? 3 : 4);
  assign measured      = edge_count - window_start;

  // SLIPS
  // Divider edges less reference cycles, taken against a base that follows
  // it while the TDC reads inside its range, so a slip is counted only once
  // the phase has left the range. Both steps are registered to keep the
  // subtractions off the error path, and a slip takes a thousand cycles or
  // more, so the two cycles of delay cost nothing.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycles <= '0;
    else        cycles <= cycles + 16'd1;

  assign slip_sign = (slips > 0) ? 2'b01 : (slips < 0) ? 2'b10 : 2'b00;

  // RAIL RULE
  // A band step needs evidence that the DCO at the rail cannot reach the
  // target: with the integrator clamped, the phase moves outward by 4 half
  // steps over at least 16 cycles inside the TDC range, or an outward slip.
  // End codes alone never step, because an overshoot at the rail reads them too.
  assign clamp_now   = {acc_bottom, acc_top};
  assign continuing  = (clamp_now != 2'b00) && (clamp_now == clamp_side);
  assign drift       = 11'(e) - 11'(e_start);
  assign rail_active = !track_mode && ((state == PULL_IN && !restarting) || state == LOCKED);

  assign step_up_now   = rail_active && continuing && acc_top &&
                         ((rail_run >= RAIL_CYCLES && !end_code && drift >= OUTWARD) || slips > slips_at_clamp);
  assign step_down_now = rail_active && continuing && acc_bottom &&
                         ((rail_run >= RAIL_CYCLES && !end_code && drift <= -OUTWARD) || slips < slips_at_clamp);

  // BAND CHECK BEFORE NORMALISATION
  assign check_up   = state == NORMALISE && count == 8'd0 && !band_checked &&
                      acc_code > 7'(7'd64 - RAIL_MARGIN) && band != 5'd31;
  assign check_down = state == NORMALISE && count == 8'd0 && !band_checked &&
                      acc_code < 7'(RAIL_MARGIN) && band != 5'd0;

  // A step to a slower band needs fewer fine units for the same frequency.
  always_comb
    if (step_up || check_up)
      shifted_code = (acc_code > 7'(band_lsb)) ? acc_code - 7'(band_lsb) : 7'd0;
    else if (acc_code + 7'(band_lsb) > 7'd64)
      shifted_code = 7'd64;
    else
      shifted_code = acc_code + 7'(band_lsb);

  // PRESET FROM THE COUNT
  // Each count of a 128-cycle window stands for COUNT_LSB fine LSB, and a
  // faster DCO needs a higher code.
  assign target_long   = n_sel ? 16'd512 : 16'd496;
  assign preset_offset = ($signed({1'b0, search_count}) - $signed({1'b0, target_long})) * $signed({1'b0, count_lsb});
  assign preset_sum    = (40'sd32 <<< 16) + (40'(preset_offset) <<< 8);
  assign preset        = (preset_sum < 0) ? 23'd0 : (preset_sum > (40'sd64 <<< 16)) ? (23'd64 << 16) : 23'(preset_sum);

  // BAND SEARCH ARITHMETIC
  assign distance_now = (measured >= target) ? measured - target : target - measured;
  assign window_end   = (stage == SUCCESSIVE) ? SHORT_WINDOW : LONG_WINDOW;

  // Band 0 still slow or band 31 still fast: the count puts the code beyond
  // the fine range, so the end band cannot reach the target either.
  assign beyond_range = 32'(distance_end) * 32'(count_lsb) > (32'd32 << 8);

  always_comb begin
    band_trial = band;
    if (measured_end < target) band_trial[search_bit] = 1'b0;
    if (search_bit != 3'd0) band_trial[search_bit - 3'd1] = 1'b1;
  end

  // FILTER CONTROL
  always_comb begin
    run           = 1'b0;
    integrate     = 1'b0;
    load          = 1'b0;
    load_value    = preset_fine;
    acquire       = 1'b0;
    aid           = 1'b0;
    norm_start    = 1'b0;
    dither_active = 1'b0;
    case (state)
      // Start in track runs the filter from the edge that sets enable.
      RESET:
        if (enable && track_mode) begin
          run           = 1'b1;
          integrate     = 1'b1;
          dither_active = 1'b1;
        end else load = 1'b1;
      BIAS_WAIT: load = 1'b1;
      BAND_SEARCH: begin
        load       = 1'b1;
        load_value = 23'd32 << 16;
      end
      PULL_IN: begin
        load       = restarting;
        load_value = preset_held;
        run        = !restarting;
        integrate  = !restarting;
        acquire    = 1'b1;
        aid        = 1'b1;
      end
      NORMALISE: begin
        run           = !check_up && !check_down;
        acquire       = 1'b1;
        norm_start    = count == 8'd0 && run;
        dither_active = 1'b1;
      end
      TRACK, LOCKED: begin
        run           = 1'b1;
        integrate     = 1'b1;
        acquire       = !track_mode && state == TRACK && count < ACQUIRE_CYCLES;
        dither_active = 1'b1;
      end
      default: ;
    endcase
    if (((step_up || step_down) && rail_active) || check_up || check_down) begin
      load       = 1'b1;
      load_value = {shifted_code, 16'd0};
    end
    if (dither_off) dither_active = 1'b0;
  end

  assign norm_abort     = state != NORMALISE;
  assign norm_narrow    = norm_retried;
  assign detector_clear = fresh;
  assign search_ratio   = state == BAND_SEARCH;
  assign locked         = state == LOCKED;
  assign cal_fail       = state == CAL_FAIL;
  assign gain_load      = state == NORMALISE && norm_done && !k_low && !k_high;

  // SEQUENCE
  // fresh clears the lock detector on the edge after a transition, so its
  // flags are ignored for that one cycle.
  task automatic fail(input logic [2:0] reason);
    state <= CAL_FAIL;
    cause <= reason;
  endtask

  task automatic start_search();
    state        <= BAND_SEARCH;
    n_active     <= n_sel;
    band         <= 5'd16;
    stage        <= SUCCESSIVE;
    search_bit   <= 3'd4;
    settling     <= 1'b1;
    count        <= '0;
    band_steps   <= '0;
    band_checked <= 1'b0;
    norm_retried <= 1'b0;
  endtask

  task automatic start_pull_in(input logic restart);
    state      <= PULL_IN;
    restarting <= restart;
    count      <= '0;
    fresh      <= 1'b1;
    clamp_side <= 2'b00;
    rail_run   <= '0;
    slip_base  <= difference;
    slips      <= '0;
    if (restart) begin
      timer     <= '0;
      div_rst_n <= 1'b0;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= RESET;
      n_active       <= 1'b0;
      band           <= 5'd16;
      count          <= '0;
      timer          <= '0;
      fresh          <= 1'b0;
      stage          <= SUCCESSIVE;
      search_bit     <= 3'd4;
      settling       <= 1'b1;
      window_start   <= '0;
      count_chosen   <= '0;
      band_chosen    <= '0;
      search_count   <= '0;
      restarting     <= 1'b0;
      band_checked   <= 1'b0;
      norm_retried   <= 1'b0;
      band_steps     <= '0;
      cause          <= '0;
      div_rst_n      <= 1'b0;
      slip_base      <= '0;
      difference     <= '0;
      slips          <= '0;
      step_up        <= 1'b0;
      step_down      <= 1'b0;
      preset_held    <= '0;
      measured_end   <= '0;
      distance_end   <= '0;
      distance_chosen <= '0;
      clamp_side     <= 2'b00;
      rail_run       <= '0;
      e_start        <= '0;
      slips_at_clamp <= '0;
    end else begin
      fresh     <= 1'b0;
      div_rst_n <= 1'b1;
      count     <= (count == 8'hFF) ? count : count + 8'd1;
      if (counting_time) timer <= timer + 11'd1;

      // SLIP COUNT
      difference <= edge_count - cycles;
      if (!end_code) begin
        slip_base <= difference;
        slips     <= '0;
      end else begin
        slips <= $signed(difference - slip_base);
      end

      // RAIL EVIDENCE, ONE CYCLE LATER
      step_up     <= step_up_now && !step_up && !step_down;
      step_down   <= step_down_now && !step_up && !step_down;
      preset_held <= preset;

      // CLAMP TRACKING
      if (clamp_now == 2'b00) begin
        clamp_side <= 2'b00;
        rail_run   <= '0;
      end else if (!continuing) begin
        clamp_side     <= clamp_now;
        slips_at_clamp <= slips;
        rail_run       <= end_code ? 5'd0 : 5'd1;
        e_start        <= e;
      end else if (end_code) begin
        rail_run <= '0;
      end else if (rail_run == 5'd0) begin
        rail_run <= 5'd1;
        e_start  <= e;
      end else if (rail_run != 5'd31) begin
        rail_run <= rail_run + 5'd1;
      end

      if (!enable) begin
        state <= RESET;
        band  <= preset_coarse;
        cause <= '0;
      end else if (!track_mode && n_sel != n_active && calibrating) begin
        start_search();
      end else begin
        case (state)
          RESET: begin
            band  <= preset_coarse;
            count <= '0;
            fresh <= 1'b1;
            if (track_mode) state <= TRACK;
            else            state <= BIAS_WAIT;
          end

          BIAS_WAIT:
            if (count == BIAS_CYCLES - 8'd1) start_search();

          // Successive approximation from the top bit, then the chosen band
          // and its neighbour on the target's side over 128 cycles each.
          BAND_SEARCH:
            if (settling) begin
              if (count == SETTLE_CYCLES - 8'd1) begin
                settling     <= 1'b0;
                count        <= '0;
                window_start <= edge_count;
              end
            end else begin
              // The count is taken on the last edge of the window and judged on the next.
              if (count == window_end - 8'd1) begin
                measured_end <= measured;
                distance_end <= distance_now;
              end

              if (count == window_end && stage == SUCCESSIVE) begin
                band     <= band_trial;
                settling <= 1'b1;
                count    <= '0;
                if (search_bit == 3'd0) stage <= CHOSEN;
                else                    search_bit <= search_bit - 3'd1;
              end else if (count == window_end && stage == CHOSEN) begin
                count_chosen    <= measured_end;
                distance_chosen <= distance_end;
                band_chosen     <= band;
                settling        <= 1'b1;
                count           <= '0;
                stage           <= NEIGHBOUR;
                if (measured_end >= target && band != 5'd31) begin
                  band <= band + 5'd1;
                end else if (measured_end < target && band != 5'd0) begin
                  band <= band - 5'd1;
                end else if (beyond_range) begin
                  fail(measured_end >= target ? BAND_FAST : BAND_SLOW);
                end else begin
                  search_count <= measured_end;
                  start_pull_in(1'b1);
                end
              end else if (count == window_end && stage == NEIGHBOUR) begin
                if (distance_end < distance_chosen) search_count <= measured_end;
                else begin
                  search_count <= count_chosen;
                  band         <= band_chosen;
                end
                start_pull_in(1'b1);
              end
            end

          // The divider is held in reset for two cycles and released on a
          // rising edge, and the filter waits until its first edges are counted.
          PULL_IN:
            if (restarting) begin
              if (count == 8'd0) div_rst_n <= 1'b0;
              if (count == RESTART_CYCLES - 8'd1) begin
                restarting <= 1'b0;
                fresh      <= 1'b1;
                slip_base  <= difference;
                slips      <= '0;
              end
            end else if (timer >= PULL_IN_LIMIT) begin
              fail(TIME_OUT);
            end else if ((step_up || step_down) && rail_active) begin
              if (band_steps == 2'd2) fail(STEPS);
              else begin
                band_steps <= band_steps + 2'd1;
                if (step_up && band != 5'd31)  band <= band + 5'd1;
                if (step_down && band != 5'd0) band <= band - 5'd1;
                start_pull_in(1'b0);
              end
            end else if (settled && !fresh) begin
              state <= NORMALISE;
              count <= '0;
            end

          NORMALISE:
            if (check_up || check_down) begin
              band_checked <= 1'b1;
              band         <= check_up ? band + 5'd1 : band - 5'd1;
              start_pull_in(1'b0);
            end else if (timer >= PULL_IN_LIMIT) begin
              fail(TIME_OUT);
            end else if (end_code) begin
              // A square wave that drives the phase out of the TDC range means
              // a DCO gain well above its design value. The retry runs at half
              // the amplitude, and a second end code fails.
              if (norm_retried) fail(GAIN_HIGH);
              else begin
                norm_retried <= 1'b1;
                start_pull_in(1'b0);
              end
            end else if (norm_done) begin
              if (k_low)       fail(GAIN_LOW);
              else if (k_high) fail(GAIN_HIGH);
              else begin
                state <= TRACK;
                count <= '0;
                fresh <= 1'b1;
              end
            end

          TRACK:
            if (!track_mode && timer >= PULL_IN_LIMIT) fail(TIME_OUT);
            else if (lock && !fresh) begin
              state <= LOCKED;
              timer <= '0;
            end

          LOCKED:
            if ((step_up || step_down) && rail_active) begin
              if (band_steps == 2'd2) fail(STEPS);
              else begin
                band_steps <= band_steps + 2'd1;
                if (step_up && band != 5'd31)  band <= band + 5'd1;
                if (step_down && band != 5'd0) band <= band - 5'd1;
                start_pull_in(1'b0);
              end
            end else if (loss && !fresh) begin
              if (track_mode) begin
                state <= TRACK;
                count <= '0;
                fresh <= 1'b1;
              end else start_pull_in(1'b0);
            end

          default: ;
        endcase
      end
    end

endmodule
