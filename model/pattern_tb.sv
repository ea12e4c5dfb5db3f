// Ocadel model, open-loop pattern testbench

`timescale 1ns / 1fs

module pattern_tb;

  logic clk = 1'b0;
  real u = 0.0;
  logic d, q, bs;

  string bits_file = "pattern_bits.txt";
  string out_file = "pattern_y.txt";
  real lag_ns = 2.0;

  integer bits [$];
  integer fd, code, value, n;
  real half_ns;

  sdm_loop dut (.clk(clk), .u(u), .d(d), .q(q), .bs(bs));

  // read the pattern
  initial begin
    void'($value$plusargs("bits=%s", bits_file));
    void'($value$plusargs("out=%s", out_file));
    void'($value$plusargs("lag_ns=%f", lag_ns));
    fd = $fopen(bits_file, "r");
    if (fd == 0) $fatal(1, "pattern_tb: cannot open %s", bits_file);
    while (1) begin
      code = $fscanf(fd, "%d", value);
      if (code != 1 && $feof(fd)) break;
      if (code != 1 || (value != 0 && value != 1)) $fatal(1, "pattern_tb: line %0d of %s is not a bit", bits.size() + 1, bits_file);
      bits.push_back(value);
    end
    $fclose(fd);
    if (bits.size() == 0) $fatal(1, "pattern_tb: %s holds no bits", bits_file);
    d = bits[0];

    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "pattern_tb: cannot write %s", out_file);
    wait (dut.ready);
    half_ns = dut.half_ns;
    if (lag_ns <= 0.0 || lag_ns >= half_ns) $fatal(1, "pattern_tb: lag_ns must lie inside the high half of the clock");
    $display("pattern_tb: %0d bits, d taken %g ns after each rising edge", bits.size(), lag_ns);
    forever #(half_ns) clk = ~clk;
  end

  // Write y at each rising edge n, then drive bit n shortly after it.
  initial begin
    n = 0;
    forever begin
      @(dut.decided);
      $fdisplay(fd, "%.12e", dut.y);
      if (n + 1 == bits.size()) begin
        $fclose(fd);
        $display("pattern_tb: wrote %0d samples of y to %s", bits.size(), out_file);
        $finish;
      end
      if (n > 0) #(lag_ns) d = bits[n];
      n++;
    end
  end

endmodule
