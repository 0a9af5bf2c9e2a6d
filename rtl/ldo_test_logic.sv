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

    // serial input, msb first
    always_ff @(posedge tst_clk or negedge tst_rst_n) begin
        if (!tst_rst_n)
            shift <= 4'b0000;
        else if (!tst_load)
            shift <= {shift[2:0], tst_din};
    end

    // word and decoded enables
    // the word is taken on the first edge with tst_load high only, so that
    // later edges in the same load phase are free for the strobe
    always_ff @(posedge tst_clk or negedge tst_rst_n) begin
        if (!tst_rst_n) begin
            word     <= 4'b0000;
            loaded   <= 1'b0;
            sink_10u <= 1'b0;
            sink_1m  <= 1'b0;
            sink_4m  <= 1'b0;
            obs_en   <= 1'b0;
        end else if (!tst_load) begin
            loaded <= 1'b0;
        end else if (!loaded) begin
            word     <= shift;
            loaded   <= 1'b1;
            // the 10 uA leg stays on beneath 1 mA and 4 mA, whose ramps start
            // from its reference
            sink_10u <= (shift[1:0] != 2'b00);
            sink_1m  <= (shift[1:0] == 2'b10);
            sink_4m  <= (shift[1:0] == 2'b11);
            obs_en   <= shift[3];
        end
    end

endmodule
