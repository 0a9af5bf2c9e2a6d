`timescale 1ns / 1ps

module ldo_test_logic (
    input  logic tst_rst_n,
    input  logic tst_clk,
    input  logic tst_din,
    input  logic tst_load,
    output logic sink_10u,
    output logic sink_1m,
    output logic sink_4m,
    output logic obs_en
);

    logic [3:0] shift;
    logic [3:0] word;
    logic       loaded;
    logic       upper;
    logic [1:0] level;

    // serial input, msb first
    always_ff @(posedge tst_clk or negedge tst_rst_n) begin
        if (!tst_rst_n)
            shift <= 4'b0000;
        else if (!tst_load)
            shift <= {shift[2:0], tst_din};
    end

    // word, taken on the first edge with tst_load high only
    always_ff @(posedge tst_clk or negedge tst_rst_n) begin
        if (!tst_rst_n) begin
            word   <= 4'b0000;
            loaded <= 1'b0;
        end else if (!tst_load) begin
            loaded <= 1'b0;
        end else if (!loaded) begin
            word   <= shift;
            loaded <= 1'b1;
        end
    end

    // strobe phase
    // With strobe set, the edge that takes the word leaves the sink at 10 uA, so the
    // tester settles there first. Each further edge of the load phase toggles between
    // 10 uA and the selected level, the second one stepping up. An off level toggles
    // between 10 uA and off, and a 10 uA level stays put. The sink holds its step
    // once tst_load falls.
    always_ff @(posedge tst_clk or negedge tst_rst_n) begin
        if (!tst_rst_n)
            upper <= 1'b0;
        else if (tst_load && !loaded)
            upper <= 1'b0;
        else if (tst_load && word[2])
            upper <= !upper;
    end

    // sink level and enables
    // the 10 uA leg stays on beneath 1 mA and 4 mA, whose ramps start from its
    // reference
    assign level    = (word[2] && !upper) ? 2'b01 : word[1:0];
    assign sink_10u = (level != 2'b00);
    assign sink_1m  = (level == 2'b10);
    assign sink_4m  = (level == 2'b11);
    assign obs_en   = word[3];

endmodule
