// Digital part of titdll: logic clock, sampler capture, sequencer, monitor and registers.
`timescale 1ns/1ps
module titdll_logic #(
  parameter int BIAS_CYCLES = 100     // clk_div8 cycles of the bias wait, 1 us
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  output logic       clk_div8,
  input  logic       el,
  input  logic       harm,
  input  logic       wa,
  input  logic       wb,
  input  logic       tlo,
  input  logic       thi,
  input  logic       mon_clk,
  input  logic [3:0] reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,      // bit 3 is not a field
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic [2:0] band,
  output logic [1:0] mode,
  output logic       hold,
  output logic       pfd_en
);
  // REFERENCE DOMAIN
  logic       ref_rst_n;
  logic [2:0] divide;
  logic [3:0] sampled;
  logic [3:0] sampled_rise;
  logic [3:0] held;

  titdll_reset_sync ref_reset (
    .clk(clk_ref),
    .rst_n(rst_n),
    .rst_sync_n(ref_rst_n)
  );

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      divide <= '0;
    else
      divide <= divide + 3'd1;

  assign clk_div8 = divide[2];

  // The samplers change just after the rising reference edge, so the falling edge takes them with half a
  // period either side. A rising-edge copy follows, because the kit has no falling-edge flop and its clock
  // inverter, a flop, the enable mux and setup do not fit in half a period at the slow corner. The held copy
  // changes four reference cycles away from each rising clk_div8 edge.
  always_ff @(negedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      sampled <= '0;
    else
      sampled <= {el, harm, wa, wb};

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      sampled_rise <= '0;
    else
      sampled_rise <= sampled;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      held <= '0;
    else if (divide == 3'd7)
      held <= sampled_rise;

  // LOGIC DOMAIN
  logic div_rst_n;
  logic tlo_sync, thi_sync;

  // The clk_div8 reset is taken from the clk_ref reset, which asserts as fast as rst_n. clk_div8 stops in
  // reset, so a simulation that starts with rst_n already low would otherwise never reset this domain.
  titdll_reset_sync div_reset (
    .clk(clk_div8),
    .rst_n(ref_rst_n),
    .rst_sync_n(div_rst_n)
  );

  titdll_sync low_sync (
    .clk(clk_div8),
    .rst_n(div_rst_n),
    .d(tlo),
    .q(tlo_sync)
  );

  titdll_sync high_sync (
    .clk(clk_div8),
    .rst_n(div_rst_n),
    .d(thi),
    .q(thi_sync)
  );

  // REGISTERS
  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] BAND = 4'd1;
  localparam logic [3:0] STATUS = 4'd2;
  localparam logic [3:0] COUNT_LOW = 4'd3;
  localparam logic [3:0] COUNT_HIGH = 4'd4;

  logic       override;
  logic [2:0] override_band;
  logic       control_write, mode_write, monitor_start;

  // Mode 3 is not a mode, so a write of it leaves the mode as it was.
  assign control_write = reg_we && reg_addr == CTRL;
  assign mode_write = control_write && reg_wdata[1:0] != 2'd3 && reg_wdata[1:0] != mode;
  assign monitor_start = mode_write || (control_write && reg_wdata[2]);

  always_ff @(posedge clk_div8 or negedge div_rst_n)
    if (!div_rst_n) begin
      mode <= 2'd2;
      override <= 1'b0;
      override_band <= '0;
    end else begin
      if (mode_write)
        mode <= reg_wdata[1:0];
      if (reg_we && reg_addr == BAND) begin
        override <= reg_wdata[7];
        override_band <= reg_wdata[6:4];
      end
    end

  // SEQUENCER
  logic cal_fail, range_alarm;

  titdll_sequencer #(
    .BIAS_CYCLES(BIAS_CYCLES)
  ) sequencer (
    .clk(clk_div8),
    .rst_n(div_rst_n),
    .el(held[3]),
    .harm(held[2]),
    .wa(held[1]),
    .wb(held[0]),
    .tlo(tlo_sync),
    .thi(thi_sync),
    .override(override),
    .override_band(override_band),
    .band(band),
    .hold(hold),
    .pfd_en(pfd_en),
    .lock(lock),
    .cal_fail(cal_fail),
    .range_alarm(range_alarm)
  );

  // MONITOR
  logic       monitor_busy, monitor_done, monitor_flag;
  logic [8:0] monitor_count;

  titdll_monitor monitor (
    .clk(clk_div8),
    .rst_n(div_rst_n),
    .start(monitor_start),
    .mode(mode),
    .mon_clk(mon_clk),
    .busy(monitor_busy),
    .done(monitor_done),
    .flag(monitor_flag),
    .count(monitor_count)
  );

  // READ DATA
  logic [7:0] count_low;
  logic       count_high;
  assign count_low = monitor_count[7:0];
  assign count_high = monitor_count[8];

  always_comb
    case (reg_addr)
      CTRL:       reg_rdata = {5'd0, monitor_busy, mode};
      BAND:       reg_rdata = {override, override_band, 1'b0, band};
      STATUS:     reg_rdata = {3'd0, monitor_flag, monitor_done, range_alarm, cal_fail, lock};
      COUNT_LOW:  reg_rdata = count_low;
      COUNT_HIGH: reg_rdata = {7'd0, count_high};
      default:    reg_rdata = 8'd0;
    endcase
endmodule
