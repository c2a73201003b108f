module wake_sequencer #(
    parameter int BOOST_CYCLES = 4,
    parameter int SETTLE_CYCLES = 11
) (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic boost,
    output logic hold,
    output logic armed
);

    localparam int LAST = BOOST_CYCLES + SETTLE_CYCLES - 1;
    localparam int WIDTH = $clog2(BOOST_CYCLES + SETTLE_CYCLES + 1);

    logic             gated_clock;
    logic [1:0]       sync;
    logic [WIDTH-1:0] count;

    // clock gate
    // Every flop takes the falling edge of the gated clock, so armed closes the
    // gate while clk is low and the last clock pulse is never cut short.
    assign hold = ~armed;
    assign gated_clock = clk & en & hold;

    // enable synchroniser and outputs
    always_ff @(negedge gated_clock or negedge en) begin
        if (!en) begin
            sync  <= '0;
            boost <= 1'b0;
            armed <= 1'b0;
        end else begin
            sync  <= {sync[0], 1'b1};
            // boost samples sync[0] beside sync[1] so that it rises with bias_en
            boost <= sync[0] && (!sync[1] || count < WIDTH'(BOOST_CYCLES - 1));
            armed <= count >= WIDTH'(LAST);
        end
    end

    assign bias_en = sync[1];

    // cycle counter, held in reset until the synchroniser has released
    always_ff @(negedge gated_clock or negedge sync[1]) begin
        if (!sync[1]) begin
            count <= '0;
        end else begin
            count <= count + 1'b1;
        end
    end

endmodule
