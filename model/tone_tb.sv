// Ocadel model, tone testbench

`timescale 1ns / 1fs

module tone_tb;

  logic clk = 1'b0;
  real u = 0.0;
  logic bs;

  real amplitude = 0.0;
  real dc = 0.0;
  real cycles = 0.0;
  integer clocks = 1024;
  integer settle = 64;
  string out_file = "tone_bits.txt";

  real frequency, half_ns, half_step;
  integer fd, rising_edges;

  sdm dut (.clk(clk), .u(u), .bs(bs));

  function real tone(input real t);
    return dc + amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * t);
  endfunction

  // settings
  initial begin
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("cycles=%f", cycles));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("out=%s", out_file));
    if (clocks < 1 || settle < 0) $fatal(1, "tone_tb: needs clocks of 1 or more and settle of 0 or more");
    frequency = cycles / clocks;
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "tone_tb: cannot write %s", out_file);

    // Wait for the model's parameters, which set the clock period.
    wait (dut.loop.ready);
    half_ns = dut.loop.half_ns;
    half_step = 0.5 * dut.loop.h;
    u = tone(half_step);
    $display("tone_tb: %0d clocks after %0d settling, amplitude %g FS, dc %g FS, %g cycles, period %g s",
             clocks, settle, amplitude, dc, cycles, dut.loop.period_s);
    forever #(half_ns) clk = ~clk;
  end

  // Set u to the input at the middle of the model's next step.
  always @(dut.loop.stepped) u = tone(dut.loop.now + half_step);

  // record bs, which holds the bit decided at the previous rising edge
  initial begin
    rising_edges = 0;
    forever begin
      @(dut.loop.decided);
      if (rising_edges > settle) $fdisplay(fd, "%0d", bs);
      if (rising_edges == settle + clocks) begin
        $fclose(fd);
        $display("tone_tb: wrote %0d bits to %s", clocks, out_file);
        $finish;
      end
      rising_edges++;
    end
  end

endmodule
