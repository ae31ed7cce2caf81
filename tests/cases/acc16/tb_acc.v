// Stream testbench for dulow_acc<N> (brief P1). Run with +stream=<file.mem> +out=<file.txt>.
// Per cycle (period PERIOD ns): at 0 apply x and rst_n (clk low); at PERIOD/4 log sum (shows the
// asynchronous clear); at PERIOD/2 clk rises; at PERIOD-1 log sum again. Output line: "<mid> <end>" in binary.
`timescale 1ns/1ps
module tb;
  parameter N = 16;
  parameter PERIOD = 1000000;          // 1 kHz, the library's design frequency
  parameter MAXLEN = 20000;
  reg clk = 1'b0, rst_n = 1'b1;
  reg [N-1:0] x = 0;
  wire [N-1:0] sum;
  reg [N:0] mem [0:MAXLEN-1];
  reg [1023:0] stream, outname;
  integer fd, k, len;
  `DUT dut (.clk(clk), .rst_n(rst_n), .x(x), .sum(sum));
  initial begin
    if (!$value$plusargs("stream=%s", stream)) begin $display("FATAL: no +stream="); $finish; end
    if (!$value$plusargs("out=%s", outname)) begin $display("FATAL: no +out="); $finish; end
    for (k = 0; k < MAXLEN; k = k + 1) mem[k] = {(N+1){1'bx}};
    $readmemh(stream, mem);
    len = 0;
    while (len < MAXLEN && mem[len][0] !== 1'bx) len = len + 1;
    fd = $fopen(outname, "w");
    for (k = 0; k < len; k = k + 1) begin
      rst_n = mem[k][N];
      x = mem[k][N-1:0];
      #(PERIOD/4) $fdisplay(fd, "%b", sum);
      #(PERIOD/4) clk = 1'b1;
      #(PERIOD/2 - 1) $fdisplay(fd, "%b", sum);
      #1 clk = 1'b0;
    end
    $fclose(fd);
    $display("DONE %0d cycles", len);
    $finish;
  end
endmodule
