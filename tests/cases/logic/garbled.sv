module ldo_test_logic (
    input  logic tst_rst_n,
    input  logic tst_clk
    output logic sink_10u
);
    assign sink_10u = tst_clk &;
endmodule
