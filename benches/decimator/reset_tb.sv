`timescale 1ns / 1ps

module reset_tb;
  localparam real HALF_NS = 195.3125;   // 2.56 MHz
  localparam int CLOCKS = 200;          // six words after the release

  logic clk = 1'b0, rst = 1'b0, bs = 1'b0;
  logic [15:0] dout;
  logic valid;
  int unknown = 0, samples = 0;
  int seed = 7;

  decimator dut (.clk(clk), .rst(rst), .bs(bs), .dout(dout), .valid(valid));

  // each output bit read once; X or Z counts one unknown output
  task automatic read_outputs();
    logic [16:0] outputs = {valid, dout};
    for (int i = 0; i < $bits(outputs); i++) begin
      samples++;
      if ($isunknown(outputs[i])) unknown++;
    end
  endtask

  initial begin
    // registers start unknown and run two clocks so
    repeat (2) begin
      #(HALF_NS) clk = 1'b1;
      #(HALF_NS) clk = 1'b0;
      bs = ~bs;
    end
    // reset asserted and released between edges, held over two rising edges
    #(HALF_NS / 2) rst = 1'b1;
    repeat (2) begin
      #(HALF_NS / 2) clk = 1'b1;
      #(HALF_NS) clk = 1'b0;
    end
    #(HALF_NS / 2) rst = 1'b0;
    read_outputs();
    // from the release on: at each falling edge and 1 ns after each rising edge
    for (int k = 0; k < CLOCKS; k++) begin
      bs = $random(seed) & 1;
      #(HALF_NS) clk = 1'b1;
      #1 read_outputs();
      #(HALF_NS - 1) clk = 1'b0;
      read_outputs();
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
