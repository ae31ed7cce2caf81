// Kit-cell logic of the Dulow test block: a 16-bit accumulator with a 16-bit
// free-running counter and parity/compare outputs (a few hundred sg13g2 cells).
module dulow_block_core (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        en,
    input  wire [15:0] din,
    output reg  [15:0] acc,
    output reg  [15:0] cnt,
    output wire        par,
    output wire        hit
);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc <= 16'd0;
      cnt <= 16'd0;
    end else begin
      cnt <= cnt + 16'd1;
      if (en) acc <= acc + (din ^ cnt);
    end
  assign par = ^acc;
  assign hit = (acc[15:8] == cnt[7:0]);
endmodule
