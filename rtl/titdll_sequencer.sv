// Start-up sequencer with band search, lock detection and drift tracking, clocked by clk_div8.
`timescale 1ns/1ps
module titdll_sequencer #(
  parameter int BIAS_CYCLES = 100     // 1 us for the bias
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       el,             // one reference-edge sample a cycle
  input  logic       harm,
  input  logic       wa,
  input  logic       wb,
  input  logic       tlo,            // synchronised comparator outputs
  input  logic       thi,
  input  logic       override,
  input  logic [2:0] override_band,
  output logic [2:0] band,
  output logic       hold,
  output logic       pfd_en,
  output logic       lock,
  output logic       cal_fail,
  output logic       range_alarm
);
  // TIMING IN CLK_DIV8 CYCLES
  localparam int SETTLE_CYCLES = 16;    // 160 ns after each trial code
  localparam int SAMPLE_COUNT = 16;
  localparam int LOCK_COUNT = 16;
  localparam int LOSS_COUNT = 4;
  localparam int HOLDOFF_CYCLES = 20;   // 200 ns after a band step
  localparam int TIMEOUT_CYCLES = 200;  // 2 us from closing the loop to the first lock

  typedef enum logic [2:0] {
    BIAS,
    SETTLE,
    SAMPLE,
    TRACK,
    FAIL
  } state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [1:0]  trial_bit;
  logic [2:0]  code;
  logic [4:0]  el_count;
  logic [4:0]  harm_count;
  logic [4:0]  inside_count;
  logic [1:0]  outside_count;
  logic [4:0]  holdoff;
  logic        high_run;
  logic        low_run;
  logic        harm_run;
  logic        first_lock;
  logic        el_q, harm_q, wa_q, wb_q;

  // SAMPLE REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      el_q <= 1'b0;
      harm_q <= 1'b0;
      wa_q <= 1'b0;
      wb_q <= 1'b0;
    end else begin
      el_q <= el;
      harm_q <= harm;
      wa_q <= wa;
      wb_q <= wb;
    end

  // SEARCH DECISION
  // Sixteen samples with this one. A harmonic majority reads as too slow, and a tie keeps the slow side.
  logic [4:0] el_total, harm_total;
  logic       too_fast;
  assign el_total = el_count + {4'd0, el_q};
  assign harm_total = harm_count + {4'd0, harm_q};
  assign too_fast = (el_total > 5'd8) && !(harm_total > 5'd8);

  // TRACKING DECISIONS
  logic in_window, trip_high, trip_low, outward_high, outward_low;
  assign in_window = wa_q && wb_q && !harm_q;
  assign trip_high = thi && high_run;
  assign trip_low = tlo && low_run && !trip_high;
  assign outward_high = override || band == 3'd7;
  assign outward_low = override || band == 3'd0;

  // An outward trip at an end code before the first lock fails the calibration, and after it raises the
  // range alarm. An override band cannot step, so its trips wait for the time-out or raise the alarm.
  logic step_up, step_down, fail_now;
  assign step_up = holdoff == '0 && trip_high && !outward_high;
  assign step_down = holdoff == '0 && trip_low && !outward_low;
  assign fail_now = !first_lock && (timer == 8'(TIMEOUT_CYCLES - 1) || (harm_q && harm_run) ||
                    (holdoff == '0 && ((trip_high && band == 3'd7) || (trip_low && band == 3'd0))));

  // BAND REGISTER
  // The band drives the band DAC, so it comes straight from a flop, one cycle after the code or the override.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      band <= 3'b100;
    else
      band <= override ? override_band : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= BIAS;
      timer <= '0;
      trial_bit <= 2'd2;
      code <= 3'b100;
      el_count <= '0;
      harm_count <= '0;
      inside_count <= '0;
      outside_count <= '0;
      holdoff <= '0;
      high_run <= 1'b0;
      low_run <= 1'b0;
      harm_run <= 1'b0;
      first_lock <= 1'b0;
      lock <= 1'b0;
      cal_fail <= 1'b0;
      range_alarm <= 1'b0;
      hold <= 1'b1;
      pfd_en <= 1'b0;
    end else begin
      case (state)

        // BIAS WAIT
        // An override band needs no search, so the loop closes right after the bias wait.
        BIAS: begin
          timer <= timer + 8'd1;
          if (timer == 8'(BIAS_CYCLES - 1)) begin
            if (override)
              state <= TRACK;
            else
              state <= SETTLE;
            timer <= '0;
          end
        end

        // BAND SEARCH
        SETTLE: begin
          timer <= timer + 8'd1;
          if (override) begin
            state <= TRACK;
            timer <= '0;
          end else if (timer == 8'(SETTLE_CYCLES - 1)) begin
            state <= SAMPLE;
            timer <= '0;
            el_count <= '0;
            harm_count <= '0;
          end
        end

        SAMPLE: begin
          timer <= timer + 8'd1;
          el_count <= el_total;
          harm_count <= harm_total;
          if (timer == 8'(SAMPLE_COUNT - 1)) begin
            timer <= '0;
            if (too_fast)
              code[trial_bit] <= 1'b0;
            if (trial_bit != 2'd0) begin
              code[trial_bit - 2'd1] <= 1'b1;
              trial_bit <= trial_bit - 2'd1;
              state <= SETTLE;
            end else begin
              state <= TRACK;
            end
          end
        end

        // CLOSED LOOP
        // The loop closes on the edge that puts the searched code on the band register.
        TRACK: begin
          hold <= 1'b0;
          pfd_en <= 1'b1;
          high_run <= thi;
          low_run <= tlo;
          harm_run <= harm_q;
          if (!first_lock)
            timer <= timer + 8'd1;

          if (fail_now) begin
            state <= FAIL;
            cal_fail <= 1'b1;
            lock <= 1'b0;
            hold <= 1'b1;
            pfd_en <= 1'b0;
          end else if (holdoff != '0) begin
            holdoff <= holdoff - 5'd1;
            inside_count <= '0;
            outside_count <= '0;
            high_run <= 1'b0;
            low_run <= 1'b0;
          end else if (step_up || step_down) begin
            code <= step_up ? code + 3'd1 : code - 3'd1;
            holdoff <= 5'(HOLDOFF_CYCLES);
            inside_count <= '0;
            outside_count <= '0;
            high_run <= 1'b0;
            low_run <= 1'b0;
          end else begin
            if ((trip_high || trip_low) && first_lock)
              range_alarm <= 1'b1;

            if (in_window) begin
              outside_count <= '0;
              if (inside_count == 5'(LOCK_COUNT - 1)) begin
                lock <= 1'b1;
                first_lock <= 1'b1;
              end else begin
                inside_count <= inside_count + 5'd1;
              end
            end else begin
              inside_count <= '0;
              if (lock) begin
                outside_count <= outside_count + 2'd1;
                if (outside_count == 2'(LOSS_COUNT - 1))
                  lock <= 1'b0;
              end
            end
          end

          if (override)
            code <= override_band;
        end

        // FAILED CALIBRATION
        // The pump is held at vmid again and the detector disabled until the next reset.
        default: begin
          lock <= 1'b0;
          hold <= 1'b1;
          pfd_en <= 1'b0;
        end
      endcase
    end
endmodule
