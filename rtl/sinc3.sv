// sinc3 decimator by 32

module sinc3 #(
    parameter int RATIO = 32
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bs,
    output logic signed [15:0] dout,
    output logic               dvalid
);
    // RATIO**3 of either sign needs one bit over 3 log2(RATIO) + sign
    localparam int WIDTH = 3 * $clog2(RATIO) + 2;
    localparam int PHASE_BITS = $clog2(RATIO);
    localparam logic signed [WIDTH-1:0] OUT_MAX = 32767;
    localparam logic signed [WIDTH-1:0] OUT_MIN = -32768;
    localparam logic signed [WIDTH-1:0] PLUS_ONE = 1;
    localparam logic signed [WIDTH-1:0] MINUS_ONE = -1;

    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] integ1_next, integ2_next, integ3_next;
    logic signed [WIDTH-1:0] last3, last_diff1, last_diff2;
    logic signed [WIDTH-1:0] diff1, diff2, diff3;
    logic [PHASE_BITS-1:0] phase;
    logic [1:0] filled;

    // map the bit to +1 or -1 and integrate, wrapping modulo 2**WIDTH
    always_comb begin
        integ1_next = integ1 + (bs ? PLUS_ONE : MINUS_ONE);
        integ2_next = integ2 + integ1_next;
        integ3_next = integ3 + integ2_next;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            phase <= '0;
        end else begin
            integ1 <= integ1_next;
            integ2 <= integ2_next;
            integ3 <= integ3_next;
            phase <= phase + 1'b1;
        end
    end

    // differentiate at the output rate, on the sample that completes each block
    always_comb begin
        diff1 = integ3_next - last3;
        diff2 = diff1 - last_diff1;
        diff3 = diff2 - last_diff2;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last3 <= '0;
            last_diff1 <= '0;
            last_diff2 <= '0;
            filled <= '0;
            dout <= '0;
            dvalid <= 1'b0;
        end else if (phase == PHASE_BITS'(RATIO - 1)) begin
            last3 <= integ3_next;
            last_diff1 <= diff1;
            last_diff2 <= diff2;

            // all ones gives +RATIO**3, one past the largest 16-bit value
            if (diff3 > OUT_MAX)
                dout <= 16'(OUT_MAX);
            else if (diff3 < OUT_MIN)
                dout <= 16'(OUT_MIN);
            else
                dout <= 16'(diff3);

            // the first two outputs come from a filter that is not full yet
            dvalid <= (filled == 2'd2);
            if (filled != 2'd2)
                filled <= filled + 1'b1;
        end else begin
            dvalid <= 1'b0;
        end
    end
endmodule
