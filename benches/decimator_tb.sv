// sinc3 decimator testbench
`timescale 1ns / 1fs

module decimator_tb;
    localparam real HALF_PERIOD = 48.828125;
    localparam real TONE_HZ = 10.0e3;
    localparam real TONE_AMPLITUDE = 0.5;
    localparam real TONE_STEP = 2.0;
    localparam real PI = 3.141592653589793;
    localparam int RATIO = 32;
    localparam int TAPS = 3 * RATIO;
    localparam int OUT_MAX = 32767;
    localparam int OUT_MIN = -32768;
    localparam int SHOWN = 10;

    typedef enum {ONES, ZEROS, TONE} source_t;

    logic clk = 1'b0;
    logic rst_n;
    logic bs = 1'b0;
    logic signed [15:0] dout;
    logic dvalid;
    logic model_bs;
    logic model_sample;
    real u = 0.0;
    source_t source = ONES;
    string section = "ones";

    int kernel[TAPS];
    int history[TAPS];
    int samples = 0;
    int tone_samples = 0;
    int tone_high = OUT_MIN;
    int tone_low = OUT_MAX;
    int outputs = 0;
    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .dout(dout), .dvalid(dvalid));
    sdm modulator (.clk(clk), .u(u), .bs(model_bs));

    // clock and tone
    always #(HALF_PERIOD) clk = ~clk;
    always #(TONE_STEP) u = TONE_AMPLITUDE * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);

    // Take the model's bit at the rising edge, because it changes on the falling edge
    // that drives the decimator's input.
    always @(posedge clk)
        model_sample <= model_bs;

    // drive the bit on the falling edge
    always @(negedge clk)
        case (source)
            ONES: bs <= 1'b1;
            ZEROS: bs <= 1'b0;
            TONE: bs <= model_sample;
        endcase

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("mismatch in %s at %0.1f ns: %s", section, $realtime, what);
        if (failures == SHOWN)
            $display("further mismatches are counted and not shown");
    endtask

    // build the kernel as the number of ways three blocks of RATIO reach each tap
    initial begin
        int sum;

        foreach (kernel[j])
            kernel[j] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++)
                for (int c = 0; c < RATIO; c++)
                    kernel[a + b + c]++;
        sum = 0;
        foreach (kernel[j])
            sum += kernel[j];
        if (sum != RATIO ** 3 || kernel[0] != 1 || kernel[TAPS - 3] != 1 || kernel[TAPS - 2] != 0)
            fail($sformatf("the reference kernel is not the sinc3 kernel (sum %0d)", sum));
    end

    function automatic int expected_output();
        int sum = 0;
        for (int j = 0; j < TAPS; j++)
            sum += kernel[j] * history[j];
        if (sum > OUT_MAX)
            return OUT_MAX;
        if (sum < OUT_MIN)
            return OUT_MIN;
        return sum;
    endfunction

    // clear the reference on reset, since samples before it count as zero
    always @(negedge rst_n) begin
        foreach (history[j])
            history[j] = 0;
        samples = 0;
        tone_samples = 0;
        reset_seen = 1'b1;
    end

    // take each sample as the decimator does, then check its outputs just after the edge
    always @(posedge clk) begin
        bit at_output;
        int index, expected, got;

        at_output = 1'b0;
        if (rst_n === 1'b1) begin
            if ($isunknown(bs))
                fail("bs is unknown at the sampling edge");
            for (int j = TAPS - 1; j > 0; j--)
                history[j] = history[j - 1];
            history[0] = (bs === 1'b1) ? 1 : -1;
            samples++;
            tone_samples = (source == TONE) ? tone_samples + 1 : 0;
            if (samples % RATIO == 0) begin
                at_output = 1'b1;
                index = samples / RATIO - 1;
                expected = expected_output();
            end
        end

        #1;
        if (at_output) begin
            outputs++;
            got = dout;
            if ($isunknown(dout) || got != expected)
                fail($sformatf("output %0d is %0d, expected %0d", index, dout, expected));
            if (dvalid !== (index >= 2))
                fail($sformatf("dvalid is %b at output %0d", dvalid, index));

            // keep the tone's extremes from outputs that hold nothing but the tone
            if (tone_samples > TAPS + 1) begin
                if (expected > tone_high)
                    tone_high = expected;
                if (expected < tone_low)
                    tone_low = expected;
            end
        end else if (dvalid !== 1'b0) begin
            fail($sformatf("dvalid is %b between outputs", dvalid));
        end
    end

    // count unknown outputs at every clock edge once reset has been asserted
    always @(clk)
        if (reset_seen && ($isunknown(dout) || $isunknown(dvalid)))
            unknown_outputs++;

    task automatic run_record(input string name, input source_t from, input int clocks);
        @(posedge clk);
        section = name;
        source = from;
        outputs = 0;
        repeat (clocks) @(posedge clk);
        #2;
        $display("%s: %0d clocks, %0d outputs checked, last %0d, %0d failures so far",
                 name, clocks, outputs, dout, failures);
    endtask

    // run the records
    initial begin
        $display("decimator_tb: sinc3 by %0d against a %0d-tap direct convolution", RATIO, TAPS);
        #5 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        run_record("ones", ONES, 320);
        run_record("zeros", ZEROS, 320);
        run_record("tone", TONE, 2061);

        // assert the reset between edges and in the middle of a block
        #30 rst_n = 1'b0;
        section = "reset";
        $display("reset: asserted %0d samples into a block", samples % RATIO);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        run_record("tone after reset", TONE, 2048);

        $display("tone: outputs from %0d to %0d", tone_low, tone_high);
        if (tone_high < 0.4 * 2.0 ** 15 || tone_low > -0.4 * 2.0 ** 15)
            fail($sformatf("the tone spans only %0d to %0d", tone_low, tone_high));

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
