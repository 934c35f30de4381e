// Vector ports around titdll_logic for d_cosim under Verilator, whose wrapper takes one vector each way.
`timescale 1ns/1ps
module titdll_logic_vector #(
  parameter integer BIAS_CYCLES = 100
) (
  input  wire [21:0] in,
  output wire [16:0] out
);
  titdll_logic #(
    .BIAS_CYCLES(BIAS_CYCLES)
  ) logic_core (
    .clk_ref(in[21]), .rst_n(in[20]), .el(in[19]), .harm(in[18]), .wa(in[17]), .wb(in[16]),
    .tlo(in[15]), .thi(in[14]), .mon_clk(in[13]), .reg_addr(in[12:9]), .reg_wdata(in[8:1]), .reg_we(in[0]),
    .clk_div8(out[16]), .reg_rdata(out[15:8]), .lock(out[7]), .band(out[6:4]), .mode(out[3:2]),
    .hold(out[1]), .pfd_en(out[0])
  );
endmodule
