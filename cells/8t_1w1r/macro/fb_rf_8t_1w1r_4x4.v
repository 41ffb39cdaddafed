// fb_rf_8t_1w1r_4x4: behavioural model of the Flenbit 8t_1w1r register file 4x4 (generated)
`timescale 1ns/1ps
module fb_rf_8t_1w1r_4x4 (
    input  wire CLK,
    input  wire [1:0] WADDR,
    input  wire WEN,
    input  wire [3:0] D,
    input  wire [1:0] RADDR,
    input  wire REN,
    output reg  [3:0] Q
);
  reg [3:0] mem [0:3];
  initial Q = {4{1'bx}};
  always @(posedge CLK) begin
    if (REN) Q <= ((WEN && WADDR == RADDR)) ? {4{1'bx}} : mem[RADDR];
    if (WEN) mem[WADDR] <= D;
  end
endmodule
