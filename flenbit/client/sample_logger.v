// Sample logger: the client of the Flenbit register-file macro (issue 12).
// After `start`, a counter writes ROWS samples into the register file (sample k = k * 5 + 3
// mod 2^COLS, at address k), then a reader streams them back: dout = sample k with dvalid
// high for one cycle each, in address order; `done` rises after the last one.
// The macro is instanced as a black box (its Liberty times it, its LEF places it).
module sample_logger #(parameter ABITS = 2, parameter COLS = 4) (
    input  wire clk,
    input  wire rst_n,
    input  wire start,
    output reg  [COLS-1:0] dout,
    output reg  dvalid,
    output reg  done
);
  localparam ROWS = 1 << ABITS;
  localparam IDLE = 2'd0, WRITE = 2'd1, READ = 2'd2, FIN = 2'd3;
  reg [1:0] state;
  reg [ABITS:0] cnt;            // one more bit than the address: counts ROWS + 1 read cycles
  reg [COLS-1:0] sample;
  reg rd_pending;
  wire [COLS-1:0] q;

  wire wen = (state == WRITE);
  wire ren = (state == READ) && !cnt[ABITS];
  wire [ABITS-1:0] addr = cnt[ABITS-1:0];

  `RF_MODULE u_rf (.CLK(clk), .WADDR(addr), .WEN(wen), .D(sample),
                   .RADDR(addr), .REN(ren), .Q(q));

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE; cnt <= 0; sample <= 3; rd_pending <= 0;
      dout <= 0; dvalid <= 0; done <= 0;
    end else begin
      dvalid <= rd_pending;
      if (rd_pending) dout <= q;
      rd_pending <= ren;
      case (state)
        IDLE:  if (start) begin state <= WRITE; cnt <= 0; sample <= 3; end
        WRITE: begin
                 sample <= sample + 5;
                 if (cnt[ABITS-1:0] == ROWS - 1) begin state <= READ; cnt <= 0; end
                 else cnt <= cnt + 1;
               end
        READ:  if (cnt[ABITS]) state <= FIN; else cnt <= cnt + 1;
        FIN:   if (!rd_pending) done <= 1;
      endcase
    end
  end
endmodule
