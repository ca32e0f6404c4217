// Sinc-cubed decimator by 32 from the modulator's bitstream to 16-bit words.
module decimator (
  input  logic        clk,    // 2.56 MHz; BS is sampled on the rising edge
  input  logic        rst,    // asynchronous, active high; release it in step with clk
  input  logic        bs,     // 1 = +1, 0 = -1
  output logic [15:0] dout,   // two's complement, 80 kS/s
  output logic        valid   // high for the one clock in 32 that follows a new dout
);

  // Sums are 17 bits modulo 2^17. The gain is 32^3 = 32768, so every output lies within
  // -32768 to +32768 and the integrators' wrap-around cancels in the combs.
  logic [16:0] int1, int2, int3;    // integrators, every clock
  logic [16:0] dly1, dly2, dly3;    // comb delays, one output period each
  logic [16:0] comb1, comb2, comb3;
  logic [4:0]  phase;               // clocks since the last output

  assign comb1 = int3 - dly1;
  assign comb2 = comb1 - dly2;
  assign comb3 = comb2 - dly3;

  // Saturation to 16 bits: bits 16 and 15 differ only outside -32768 to 32767, and only
  // +32768 (full scale) is reached.
  logic [15:0] clamped;
  assign clamped = (comb3[16] != comb3[15]) ? {comb3[16], {15{~comb3[16]}}} : comb3[15:0];

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      int1  <= '0;
      int2  <= '0;
      int3  <= '0;
      dly1  <= '0;
      dly2  <= '0;
      dly3  <= '0;
      phase <= '0;
      dout  <= '0;
      valid <= 1'b0;
    end else begin
      int1  <= int1 + (bs ? 17'd1 : {17{1'b1}});
      int2  <= int2 + int1;
      int3  <= int3 + int2;
      phase <= phase + 5'd1;
      valid <= 1'b0;
      if (phase == 5'd31) begin
        dly1  <= int3;
        dly2  <= comb1;
        dly3  <= comb2;
        dout  <= clamped;
        valid <= 1'b1;
      end
    end
  end

endmodule
