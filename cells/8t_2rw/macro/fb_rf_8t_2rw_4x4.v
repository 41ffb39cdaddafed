// fb_rf_8t_2rw_4x4: behavioural model of the Flenbit 8t_2rw register file 4x4 (generated)
`timescale 1ns/1ps
module fb_rf_8t_2rw_4x4 (
    input  wire CLK,
    input  wire [1:0] AADDR,
    input  wire AEN,
    input  wire AWE,
    input  wire [3:0] DA,
    output reg  [3:0] QA,
    input  wire [1:0] BADDR,
    input  wire BEN,
    input  wire BWE,
    input  wire [3:0] DB,
    output reg  [3:0] QB
);
  reg [3:0] mem [0:3];
  initial QA = {4{1'bx}};
  initial QB = {4{1'bx}};
  always @(posedge CLK) begin
    if (AEN && !AWE) QA <= ((BEN && BWE && BADDR == AADDR)) ? {4{1'bx}} : mem[AADDR];
    if (BEN && !BWE) QB <= ((AEN && AWE && AADDR == BADDR)) ? {4{1'bx}} : mem[BADDR];
    if ((AEN && AWE) && (BEN && BWE) && AADDR == BADDR)
      mem[AADDR] <= (DA & DB) | ((DA ^ DB) & {4{1'bx}});
    else begin
      if (AEN && AWE) mem[AADDR] <= DA;
      if (BEN && BWE) mem[BADDR] <= DB;
    end
  end
endmodule
