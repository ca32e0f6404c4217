`timescale 1ns / 1ps

module decimator_tb;
  localparam real HALF_NS = 195.3125;   // 2.56 MHz
  localparam int MAX_CLOCKS = 1 << 16;
  localparam int MAX_WORDS = 1 << 12;

  logic clk = 1'b0, rst = 1'b1, bs = 1'b0;
  logic [15:0] dout;
  logic valid;

  decimator dut (.clk(clk), .rst(rst), .bs(bs), .dout(dout), .valid(valid));

  bit vec_rst [MAX_CLOCKS];
  bit vec_bs [MAX_CLOCKS];
  int exp_clock [MAX_WORDS];
  int exp_word [MAX_WORDS];
  int clocks = 0, words = 0;
  int mismatched = 0, missing = 0, extra = 0, compared = 0, next = 0;

  // +vectors=FILE: a line a clock, "rst bs", applied at the falling edge before that clock.
  // +expected=FILE: "clock word", the clock after which valid must be high, and dout then.
  task automatic load(output bit ok);
    string vector_file, expected_file;
    int fd, a, b;
    ok = 1'b0;
    if (!$value$plusargs("vectors=%s", vector_file) ||
        !$value$plusargs("expected=%s", expected_file)) begin
      $display("error: +vectors= and +expected= are needed");
      return;
    end
    fd = $fopen(vector_file, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", vector_file);
      return;
    end
    while (clocks < MAX_CLOCKS && $fscanf(fd, "%d %d\n", a, b) == 2) begin
      vec_rst[clocks] = a[0];
      vec_bs[clocks] = b[0];
      clocks++;
    end
    $fclose(fd);
    fd = $fopen(expected_file, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", expected_file);
      return;
    end
    while (words < MAX_WORDS && $fscanf(fd, "%d %d\n", a, b) == 2) begin
      exp_clock[words] = a;
      exp_word[words] = b;
      words++;
    end
    $fclose(fd);
    ok = clocks > 0 && words > 0;
    if (!ok) $display("error: no clocks or no words read");
  endtask

  // Outputs are read at the falling edge after clock k. An extra strobe is valid high, or
  // unknown, where no word is due.
  task automatic check(input int k);
    bit due = next < words && exp_clock[next] == k;
    if (valid === 1'b1 && due) begin
      compared++;
      if ($signed(dout) !== exp_word[next]) begin
        mismatched++;
        if (mismatched <= 10)
          $display("mismatch: clock %0d word %0d: dout %0d, expected %0d",
                   k, next, $signed(dout), exp_word[next]);
      end
    end else if (due) begin
      missing++;
      if (missing <= 10) $display("missing strobe: clock %0d word %0d, valid %b", k, next, valid);
    end else if (valid !== 1'b0) begin
      extra++;
      if (extra <= 10) $display("extra strobe: clock %0d, valid %b", k, valid);
    end
    if (due) next++;
  endtask

  initial begin
    bit ok;
    load(ok);
    if (!ok) $finish(1);
    rst = vec_rst[0];
    bs = vec_bs[0];
    for (int k = 0; k < clocks; k++) begin
      #(HALF_NS) clk = 1'b1;
      #(HALF_NS) clk = 1'b0;
      check(k);
      if (k + 1 < clocks) begin
        rst = vec_rst[k + 1];
        bs = vec_bs[k + 1];
      end
    end
    missing += words - next;
    $display("clocks = %0d", clocks);
    $display("expected = %0d", words);
    $display("compared = %0d", compared);
    $display("mismatched = %0d", mismatched);
    $display("missing = %0d", missing);
    $display("extra = %0d", extra);
    $display("failures = %0d", mismatched + missing + extra);
    $finish;
  end
endmodule
