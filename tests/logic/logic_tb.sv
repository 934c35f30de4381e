`timescale 1ps/1fs

module logic_tb;

  // PLANT CONSTANTS
  localparam real UNIT_DELAY = 11250.0;  // ps, line delay at one band unit and x = 1 (code 3 at 800 MHz)
  localparam real TEMPCO = -1.0e-4;      // residual slope of R_sw C, 1/K
  localparam real VMID = 0.6;
  localparam real VLIN = 0.25;
  localparam real VWLO = VMID - 0.7 * VLIN;
  localparam real VWHI = VMID + 0.7 * VLIN;
  localparam real HYSTERESIS = 0.005;
  localparam real WINDOW = 60.0;         // ps, each side
  localparam real JITTER = 1.0;          // ps peak, uniform
  localparam real SAMPLER_DELAY = 50.0;  // ps, clock to output of the samplers
  localparam real PUMP = 1.0e-4;         // V/ps at code 3 and x = 1, 10 % of the error a cycle

  // PLANT STATE
  real period = 1250.0;
  real rc = 1.0;
  real temperature = 27.0;
  real pump_gain = 1.0;
  real vctrl = VMID;
  real delay = 0.0;
  real phase_error = 0.0;
  bit  force_harm = 1'b0;                // harmonic sampler reads 1 once the loop is closed
  bit  window_stuck = 1'b0;              // window sampler wa held at 0
  bit  upper_stuck = 1'b0;               // upper comparator output held at 1
  real mon_factor = 1.0;                 // monitor clock against its right frequency
  bit  mon_dead = 1'b0;
  bit  mon_level = 1'b0;                 // level of a dead mon_clk
  bit  clocks_on = 1'b0;
  int unsigned noise_state = 32'd12345;

  // DUT
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       clk_div8;
  logic       el = 1'b0, harm = 1'b0, wa = 1'b0, wb = 1'b0, tlo = 1'b0, thi = 1'b0;
  logic       mon_clk = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       lock;
  logic [2:0] band;
  logic [1:0] mode;
  logic       hold;
  logic       pfd_en;

  titdll_logic dut (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .clk_div8(clk_div8),
    .el(el),
    .harm(harm),
    .wa(wa),
    .wb(wb),
    .tlo(tlo),
    .thi(thi),
    .mon_clk(mon_clk),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .lock(lock),
    .band(band),
    .mode(mode),
    .hold(hold),
    .pfd_en(pfd_en)
  );

  // PLANT FUNCTIONS
  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic real x_of(input real v);
    return 1.0 + 0.2 * clamp((v - VMID) / VLIN, -1.0, 1.0);
  endfunction

  function automatic real wrap(input real value, input real range);
    return value - range * $floor(value / range);
  endfunction

  function automatic real line_delay(input int code, input real x);
    return UNIT_DELAY * rc * (1.0 + TEMPCO * (temperature - 27.0)) / ((6.0 + code) * x);
  endfunction

  function automatic real noise();
    noise_state = noise_state * 32'd1103515245 + 32'd12345;
    return JITTER * (2.0 * real'(noise_state >> 8) / 16777216.0 - 1.0);
  endfunction

  // REFERENCE CLOCK
  initial begin
    wait (clocks_on);
    forever begin
      #(period / 2.0);
      clk_ref = ~clk_ref;
    end
  end

  // LINE, SAMPLERS, PUMP AND COMPARATOR
  // One update a reference edge. The detector pairs each reference edge with the nearest feedback edge,
  // so a line near twice the period locks there as the first detector did (DR-4).
  real x_now, step;
  int  multiple;
  bit  el_next, harm_next, wa_next, wb_next, tlo_next, thi_next;

  always @(posedge clk_ref) begin
    x_now = x_of(vctrl);
    delay = line_delay(int'(band), x_now) + noise();
    el_next = wrap(delay, period) > period / 2.0;
    wa_next = wrap(WINDOW - delay, period) < period / 2.0 && !window_stuck;
    wb_next = wrap(delay + WINDOW, period) < period / 2.0;
    harm_next = wrap(-3.0 * delay / 8.0, period) < period / 2.0 || (force_harm && pfd_en);

    multiple = int'($floor(delay / period + 0.5));
    if (multiple < 1)
      multiple = 1;
    phase_error = delay - multiple * period;
    if (hold)
      vctrl = VMID;
    else if (pfd_en) begin
      step = pump_gain * PUMP * phase_error * (6.0 + band) * x_now / 9.0;
      vctrl = clamp(vctrl + step, 0.0, 1.2);
    end
    thi_next = (thi ? vctrl > VWHI - HYSTERESIS : vctrl > VWHI) || upper_stuck;
    tlo_next = tlo ? vctrl < VWLO + HYSTERESIS : vctrl < VWLO;

    #(SAMPLER_DELAY);
    el = el_next;
    harm = harm_next;
    wa = wa_next;
    wb = wb_next;
    tlo = tlo_next;
    thi = thi_next;
  end

  // MONITOR CLOCK
  // Output over 32, from the mode that the logic drives, with its own phase.
  function automatic real multiplier(input logic [1:0] setting);
    return setting == 2'd0 ? 1.0 : (setting == 2'd1 ? 2.0 : 4.0);
  endfunction

  initial begin
    wait (clocks_on);
    #3300;
    forever begin
      #(period * 16.0 / (multiplier(mode) * mon_factor));
      mon_clk = mon_dead ? mon_level : ~mon_clk;
    end
  end

  // OBSERVERS
  realtime release_time = 0, close_time = 0, lock_time = 0, fail_time = 0;
  int      lock_rises = 0, lock_falls = 0, steps = 0, cycles = 0, last_step_cycle = -1000;
  int      closest_steps = 1000, outside_run = 0, blanked_outside = 0;
  int      step_from[$], step_to[$];
  bit      lock_before = 1'b0, fail_before = 1'b0, en_before = 1'b0, searched = 1'b0;
  logic [2:0] band_before = 3'd4;
  logic [2:0] close_band = 3'd0;

  always @(negedge clk_div8) begin
    cycles++;
    if (rst_n) begin
      if (lock && !lock_before) begin
        lock_rises++;
        if (lock_rises == 1)
          lock_time = $realtime;
      end
      if (!lock && lock_before)
        lock_falls++;
      if (pfd_en && !en_before && close_time == 0) begin
        close_time = $realtime;
        close_band = band;
      end
      if (dut.cal_fail && !fail_before)
        fail_time = $realtime;
      if (dut.sequencer.state == 3'd1 || dut.sequencer.state == 3'd2)
        searched = 1'b1;
      if (pfd_en && en_before && band != band_before) begin
        steps++;
        step_from.push_back(int'(band_before));
        step_to.push_back(int'(band));
        if (cycles - last_step_cycle < closest_steps)
          closest_steps = cycles - last_step_cycle;
        last_step_cycle = cycles;
      end
      if (dut.sequencer.holdoff != 0 && !(wa && wb)) begin
        outside_run++;
        if (outside_run > blanked_outside)
          blanked_outside = outside_run;
      end else begin
        outside_run = 0;
      end
    end
    lock_before = lock;
    fail_before = dut.cal_fail;
    en_before = pfd_en;
    band_before = band;
  end

  // TRACE
  bit trace = 1'b0;
  always @(negedge clk_div8)
    if (trace && rst_n)
      $display("trace %.3f us state %0d band %0d hold %b en %b vctrl %.3f err %.1f tlo %b thi %b wa %b wb %b lock %b fail %b",
               us($realtime - release_time), dut.sequencer.state, band, hold, pfd_en, vctrl, phase_error, tlo, thi,
               wa, wb, lock, dut.cal_fail);

  // CHECKS
  string case_name;
  int    failed_checks = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failed_checks++;
      $display("check failed in %s: %s", case_name, message);
    end
  endtask

  function automatic real us(input realtime value);
    return value / 1.0e6;
  endfunction

  // REGISTER BUS
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_div8);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_div8);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_div8);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // SEQUENCES
  task automatic start(input real frequency_mhz, input real rc_value);
    period = 1.0e6 / frequency_mhz;
    rc = rc_value;
    clocks_on = 1'b1;
    #100000;
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic run_ns(input real time_ns);
    #(time_ns * 1000.0);
  endtask

  task automatic wait_lock(input real limit_us);
    while (!lock && $realtime - release_time < limit_us * 1.0e6)
      @(negedge clk_div8);
  endtask

  task automatic ramp_rc(input real target, input real time_ns);
    real start_value;
    int  points;
    start_value = rc;
    points = int'(time_ns / 10.0);
    for (int i = 1; i <= points; i++) begin
      #10000;
      rc = start_value + (target - start_value) * i / points;
    end
  endtask

  task automatic expect_status(input logic [7:0] value, input logic [7:0] care, input string what);
    logic [7:0] data;
    read_register(4'd2, data);
    check((data & care) == (value & care),
          $sformatf("%s: STATUS reads %02h, expected %02h under mask %02h", what, data, value, care));
  endtask

  task automatic expect_locked(input string what);
    check(lock === 1'b1, $sformatf("%s: lock low", what));
    check(x_of(vctrl) > 0.86 && x_of(vctrl) < 1.14, $sformatf("%s: x = %.3f outside the window", what, x_of(vctrl)));
    check(phase_error < WINDOW && phase_error > -WINDOW, $sformatf("%s: phase error %.1f ps", what, phase_error));
  endtask

  task automatic expect_steps(input int count, input int from_code, input int to_code);
    check(steps == count, $sformatf("%0d band steps, expected %0d", steps, count));
    if (steps >= 1)
      check(step_from[0] == from_code && step_to[0] == to_code,
            $sformatf("first step %0d to %0d, expected %0d to %0d", step_from[0], step_to[0], from_code, to_code));
  endtask

  task automatic run_monitor(input logic [1:0] setting, output logic [8:0] count, output logic [7:0] status);
    logic [7:0] low, high;
    write_register(4'd0, {5'd0, 1'b1, setting});
    repeat (300) @(negedge clk_div8);
    read_register(4'd2, status);
    read_register(4'd3, low);
    read_register(4'd4, high);
    count = {high[0], low};
  endtask

  // CASES
  task automatic cold_start(input real frequency_mhz, input real rc_value = 1.0);
    start(frequency_mhz, rc_value);
    wait_lock(5.0);
    check(lock === 1'b1, "no lock within 5 us");
    run_ns(2000);
    expect_locked("2 us after lock");
    check(lock_falls == 0, $sformatf("lock fell %0d times", lock_falls));
    check(hold === 1'b0 && pfd_en === 1'b1, "loop not closed");
    expect_status(8'h01, 8'h07, "locked");
    $display("note: %s band %0d, lock at %.2f us, x = %.3f, error %.1f ps", case_name, band,
             us(lock_time - release_time), x_of(vctrl), phase_error);
  endtask

  task automatic failed_calibration(input real frequency_mhz, input real rc_value);
    start(frequency_mhz, rc_value);
    run_ns(8000);
    check(lock_rises == 0, "lock asserted");
    check(dut.cal_fail === 1'b1, "cal_fail clear");
    check(hold === 1'b1 && pfd_en === 1'b0, "pump not held after the failure");
    expect_status(8'h02, 8'h07, "failed");
    $display("note: %s band %0d, cal_fail at %.2f us", case_name, band, us(fail_time - release_time));
  endtask

  task automatic drift(input real rc_start, input real rc_end, input int from_code, input int to_code);
    start(800.0, rc_start);
    wait_lock(5.0);
    check(lock === 1'b1, "no lock within 5 us");
    steps = 0;
    step_from.delete();
    step_to.delete();
    ramp_rc(rc_end, 3000);
    run_ns(1000);
    expect_steps(1, from_code, to_code);
    expect_locked("after the drift");
    check(lock_falls == 0, $sformatf("lock fell %0d times", lock_falls));
    expect_status(8'h01, 8'h07, "after the drift");
  endtask

  initial begin
    logic [8:0] count;
    logic [7:0] status, data;
    bit         known;

    trace = $test$plusargs("trace");
    known = $value$plusargs("case=%s", case_name) != 0;

    case (case_name)

      "cold_760": cold_start(760.0);
      "cold_800": cold_start(800.0);
      "cold_840": cold_start(840.0);

      // Reference range with R*C at the ends of its +-20 % spread. At 760 MHz and 0.8 the lock point of code
      // 0 sits at the upper trip, x = 1.14.
      "cold_760_rc_high": cold_start(760.0, 1.2);
      "cold_760_rc_low": cold_start(760.0, 0.8);
      "cold_840_rc_high": cold_start(840.0, 1.2);
      "cold_840_rc_low": cold_start(840.0, 0.8);

      "cold_800_hot": begin
        temperature = 125.0;
        cold_start(800.0);
      end

      "cold_800_cold": begin
        temperature = -40.0;
        cold_start(800.0);
      end

      // CALIBRATIONS THAT CANNOT SUCCEED
      "fail_slow_line": failed_calibration(800.0, 1.8);
      "fail_fast_line": failed_calibration(800.0, 0.567);

      // Below half the period at the first trial code the early/late sampler aliases to too slow, and the
      // failure comes from the inward steps and the lower trip at code 0 or from the time-out instead.
      "fail_aliased_line": failed_calibration(800.0, 0.45);
      // At 1.4 GHz code 4 gives 1.58 T, where the early/late sampler aliases to too fast and only the
      // harmonic sampler keeps the search on the slow side, so the search ends at code 7 (DR-4).
      "harmonic_1400": begin
        failed_calibration(1400.0, 1.0);
        check(close_band == 3'd7, $sformatf("search ended at code %0d", close_band));
      end

      "harm_after_search": begin
        force_harm = 1'b1;
        failed_calibration(800.0, 1.0);
      end

      "lock_timeout": begin
        window_stuck = 1'b1;
        failed_calibration(800.0, 1.0);
        check(fail_time - close_time > 1.98e6 && fail_time - close_time < 2.03e6,
              $sformatf("cal_fail %.3f us after the loop closed, expected 2 us", us(fail_time - close_time)));
      end

      // INWARD TRIPS AT END CODES (DR-13)
      // R*C 20 % low at 770 MHz: the search ends at code 0 with the lock point at x = 1.155.
      "dr13_770_rc_low": begin
        start(770.0, 0.8);
        wait_lock(5.0);
        check(lock === 1'b1, "no lock within 5 us");
        run_ns(1000);
        expect_steps(1, 0, 1);
        expect_locked("after the inward step");
        check(dut.cal_fail === 1'b0, "cal_fail set");
        expect_status(8'h01, 8'h07, "locked");
      end

      "inward_code0_locked": drift(0.72, 0.8, 0, 1);
      "inward_code7_locked": drift(1.52, 1.2, 7, 6);

      // OUTWARD TRIP AFTER LOCK
      "range_alarm_code7": begin
        start(800.0, 1.52);
        wait_lock(5.0);
        check(lock === 1'b1, "no lock within 5 us");
        steps = 0;
        ramp_rc(1.8, 2000);
        run_ns(500);
        check(steps == 0, $sformatf("%0d band steps at code 7", steps));
        check(band == 3'd7, "band left code 7");
        expect_status(8'h04, 8'h06, "after the outward trip");
      end

      // DRIFT TRACKING
      "drift_up": begin
        drift(1.0, 1.2, 3, 4);
        check(closest_steps >= 20, "steps closer than the hold-off");
      end

      // The slow pump keeps the loop outside the window for more than four samples after the step, so the
      // case fails if loss of lock is not blanked during the hold-off.
      "drift_down_blanking": begin
        pump_gain = 0.15;
        drift(1.0, 0.82, 3, 2);
        check(blanked_outside >= 4, $sformatf("only %0d samples outside the window in the hold-off", blanked_outside));
      end

      // With the upper trip held, the band steps once every hold-off and two samples up to code 7, where the
      // trip raises the range alarm.
      "holdoff_spacing": begin
        start(800.0, 1.0);
        wait_lock(5.0);
        check(lock === 1'b1, "no lock within 5 us");
        steps = 0;
        closest_steps = 1000;
        last_step_cycle = -1000;
        upper_stuck = 1'b1;
        run_ns(2000);
        check(steps == 7 - step_from[0], $sformatf("%0d steps from code %0d", steps, step_from[0]));
        check(closest_steps >= 21 && closest_steps <= 23, $sformatf("steps %0d cycles apart", closest_steps));
        check(band == 3'd7, $sformatf("band %0d", band));
        check(dut.range_alarm === 1'b1 && dut.cal_fail === 1'b0, "range alarm clear or cal_fail set");
      end

      // LOSS OF LOCK
      // Three samples outside keep lock, six drop it after the fourth, and sixteen inside bring it back.
      "loss_of_lock": begin
        int fall_cycle, open_cycle;
        start(800.0, 1.0);
        wait_lock(5.0);
        check(lock === 1'b1, "no lock within 5 us");
        run_ns(500);
        window_stuck = 1'b1;
        repeat (2) @(negedge clk_div8);
        window_stuck = 1'b0;
        repeat (10) @(negedge clk_div8);
        check(lock === 1'b1 && lock_falls == 0, "lock fell after three samples outside");
        window_stuck = 1'b1;
        fall_cycle = cycles;
        while (lock && cycles - fall_cycle < 20)
          @(negedge clk_div8);
        fall_cycle = cycles - fall_cycle;
        check(fall_cycle >= 4 && fall_cycle <= 7, $sformatf("lock fell %0d cycles after the window closed", fall_cycle));
        repeat (10) @(negedge clk_div8);
        window_stuck = 1'b0;
        open_cycle = cycles;
        while (!lock && cycles - open_cycle < 40)
          @(negedge clk_div8);
        open_cycle = cycles - open_cycle;
        check(open_cycle >= 16 && open_cycle <= 20, $sformatf("lock came back %0d cycles after the window opened", open_cycle));
        check(dut.cal_fail === 1'b0, "cal_fail set after the first lock");
      end

      // After the first lock a harmonic reading is a loss of lock, not a failed calibration.
      "harm_after_lock": begin
        start(800.0, 1.0);
        wait_lock(5.0);
        check(lock === 1'b1, "no lock within 5 us");
        force_harm = 1'b1;
        run_ns(100);
        check(lock === 1'b0, "lock held with the harmonic sampler at 1");
        check(dut.cal_fail === 1'b0, "cal_fail set after the first lock");
        force_harm = 1'b0;
        run_ns(300);
        check(lock === 1'b1, "no lock after the harmonic reading cleared");
      end

      // MONITOR
      "monitor_modes": begin
        start(800.0, 1.0);
        wait_lock(5.0);
        for (int setting = 0; setting < 3; setting++) begin
          run_monitor(2'(setting), count, status);
          check(status[4:3] == 2'b01 && count >= (9'd64 << setting) - 1 && count <= (9'd64 << setting) + 1,
                $sformatf("mode %0d: count %0d, status %02h", setting, count, status));
          $display("note: mode %0d count %0d", setting, count);
        end
      end

      // A 4x window aborted by 1x in mid-count, then 1x written two cycles after a 4x gate closes (DR-11).
      "mode_change_count": begin
        start(840.0, 1.0);
        wait_lock(5.0);
        write_register(4'd0, 8'h06);
        repeat (100) @(negedge clk_div8);
        write_register(4'd0, 8'h00);
        repeat (200) @(negedge clk_div8);
        check(dut.monitor_done === 1'b0, "done before the restarted window ended");
        repeat (100) @(negedge clk_div8);
        expect_status(8'h08, 8'h18, "1x after the abort");
        read_register(4'd3, data);
        check(data >= 8'd63 && data <= 8'd65, $sformatf("1x count %0d", data));

        write_register(4'd0, 8'h06);
        @(negedge dut.monitor.gate);
        repeat (2) @(negedge clk_div8);
        write_register(4'd0, 8'h00);
        check(dut.monitor_done === 1'b0, "done with the 4x count after the change to 1x");
        repeat (300) @(negedge clk_div8);
        expect_status(8'h08, 8'h18, "1x after the late change");
        read_register(4'd3, data);
        check(data >= 8'd63 && data <= 8'd65, $sformatf("1x count %0d after the late change", data));
        read_register(4'd0, data);
        check(data[1:0] == 2'd0, "mode not 1x");
      end

      "dead_output": begin
        start(800.0, 1.0);
        wait_lock(5.0);
        run_monitor(2'd2, count, status);
        check(status[4:3] == 2'b01 && count >= 9'd255 && count <= 9'd257,
              $sformatf("live output: count %0d, status %02h", count, status));
        mon_dead = 1'b1;
        mon_level = 1'b0;
        run_monitor(2'd2, count, status);
        check(status[4:3] == 2'b11 && count == 9'd0, $sformatf("output stuck low: count %0d, status %02h", count, status));
        mon_level = 1'b1;
        run_monitor(2'd2, count, status);
        check(status[4:3] == 2'b11 && count == 9'd0, $sformatf("output stuck high: count %0d, status %02h", count, status));

        // The output stops in mid-count, and the next window must still read 0, not the partial count.
        mon_dead = 1'b0;
        write_register(4'd0, 8'h06);
        repeat (120) @(negedge clk_div8);
        mon_dead = 1'b1;
        repeat (200) @(negedge clk_div8);
        run_monitor(2'd2, count, status);
        check(status[4:3] == 2'b11 && count == 9'd0, $sformatf("stopped in mid-count: count %0d, status %02h", count, status));
      end

      // Two and a half times the right frequency overflows nine bits, and the count saturates.
      "fast_output": begin
        start(800.0, 1.0);
        wait_lock(5.0);
        mon_factor = 2.5;
        run_monitor(2'd2, count, status);
        check(status[4:3] == 2'b11 && count == 9'd511, $sformatf("count %0d, status %02h", count, status));
        mon_factor = 1.04;
        run_monitor(2'd0, count, status);
        check(status[4:3] == 2'b11 && count >= 9'd66 && count <= 9'd67,
              $sformatf("4 %% fast in 1x: count %0d, status %02h", count, status));
      end

      // RESET
      "reset_in_lock": begin
        start(800.0, 1.0);
        wait_lock(5.0);
        check(lock === 1'b1, "no first lock");
        write_register(4'd0, 8'h01);
        run_ns(333);
        rst_n = 1'b0;
        #1;
        check(lock === 1'b0 && hold === 1'b1 && pfd_en === 1'b0 && band === 3'd4 && mode === 2'd2 &&
              clk_div8 === 1'b0, "outputs not at their reset values in reset");
        run_ns(200);
        check(clk_div8 === 1'b0, "clk_div8 runs in reset");
        lock_rises = 0;
        lock_falls = 0;
        rst_n = 1'b1;
        release_time = $realtime;
        run_ns(500);
        check(hold === 1'b1 && pfd_en === 1'b0 && lock === 1'b0, "loop closed during the bias wait");
        wait_lock(5.0);
        check(lock === 1'b1, "no lock within 5 us after the second reset");
        expect_status(8'h01, 8'h1f, "relocked");
      end

      // REGISTERS AND BAND OVERRIDE
      "band_override": begin
        start(800.0, 1.0);
        repeat (4) @(negedge clk_div8);
        write_register(4'd1, 8'hb0);
        wait_lock(5.0);
        check(lock === 1'b1, "no lock on the override band");
        check(band == 3'd3, $sformatf("band %0d with override 3", band));
        read_register(4'd1, data);
        check(data == 8'hb3, $sformatf("BAND reads %02h", data));
        for (int address = 5; address < 16; address++) begin
          read_register(4'(address), data);
          check(data == 8'h00, $sformatf("address %0d reads %02h", address, data));
        end
        write_register(4'd0, 8'h03);
        read_register(4'd0, data);
        check(data == 8'h02, $sformatf("CTRL reads %02h after a write of mode 3", data));
      end

      // An override written in the bias wait closes the loop on the override band without a search.
      "override_skips_search": begin
        start(800.0, 1.0);
        repeat (4) @(negedge clk_div8);
        write_register(4'd1, 8'hb0);
        wait_lock(5.0);
        @(negedge clk_div8);
        check(lock === 1'b1 && lock_rises == 1, "no lock on the override band");
        check(!searched, "the band search ran with the override on");
        check(close_band == 3'd3, $sformatf("loop closed on band %0d with override 3", close_band));
        check(us(close_time - release_time) < 1.1,
              $sformatf("loop closed %.2f us after release", us(close_time - release_time)));
        check(us(lock_time - release_time) < 1.6,
              $sformatf("lock %.2f us after release", us(lock_time - release_time)));
      end

      default: known = 1'b0;
    endcase

    // After $finish the block still runs to its end in Verilator, so an unknown case must skip the verdict.
    if (!known) begin
      $display("error: unknown case %s", case_name);
      $finish;
    end else begin
      $display("note: %s ends in band %0d with %0d steps, first lock at %.2f us, %0d samples outside in a hold-off",
               case_name, band, steps, lock_rises > 0 ? us(lock_time - release_time) : 0.0, blanked_outside);
      if (failed_checks == 0)
        $display("case %s: pass", case_name);
      else
        $display("case %s: fail (%0d checks)", case_name, failed_checks);
      $finish;
    end
  end

  // WATCHDOG
  initial begin
    #40000000;
    $display("check failed in %s: watchdog at 40 us", case_name);
    $display("case %s: fail (watchdog)", case_name);
    $finish;
  end
endmodule
