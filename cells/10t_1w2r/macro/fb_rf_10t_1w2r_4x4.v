// fb_rf_10t_1w2r_4x4: behavioural model of the Flenbit 10t_1w2r register file 4x4 (generated)
`timescale 1ns/1ps
module fb_rf_10t_1w2r_4x4 (
    input  wire CLK,
    input  wire [1:0] WADDR,
    input  wire WEN,
    input  wire [3:0] D,
    input  wire [1:0] R0ADDR,
    input  wire R0EN,
    output reg  [3:0] Q0,
    input  wire [1:0] R1ADDR,
    input  wire R1EN,
    output reg  [3:0] Q1
);
  reg [3:0] mem [0:3];
  initial Q0 = {4{1'bx}};
  initial Q1 = {4{1'bx}};
  always @(posedge CLK) begin
    if (R0EN) Q0 <= ((WEN && WADDR == R0ADDR)) ? {4{1'bx}} : mem[R0ADDR];
    if (R1EN) Q1 <= ((WEN && WADDR == R1ADDR)) ? {4{1'bx}} : mem[R1ADDR];
    if (WEN) mem[WADDR] <= D;
  end
endmodule
