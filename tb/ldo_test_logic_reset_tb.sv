`timescale 1ns / 1ps

module ldo_test_logic_reset_tb;

    logic tst_rst_n = 1'bx;
    logic tst_clk   = 1'bx;
    logic tst_din   = 1'bx;
    logic tst_load  = 1'bx;
    logic sink_10u;
    logic sink_1m;
    logic sink_4m;
    logic obs_en;

    logic [3:0] unknown = 4'b0000;
    int         looks   = 0;
    int         count   = 0;

    ldo_test_logic dut (
        .tst_rst_n (tst_rst_n),
        .tst_clk   (tst_clk),
        .tst_din   (tst_din),
        .tst_load  (tst_load),
        .sink_10u  (sink_10u),
        .sink_1m   (sink_1m),
        .sink_4m   (sink_4m),
        .obs_en    (obs_en)
    );

    // outputs seen as x or z at least once
    task automatic look();
        logic [3:0] outputs;
        outputs = {sink_10u, sink_1m, sink_4m, obs_en};
        looks = looks + 1;
        for (int k = 0; k < 4; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                unknown[k] = 1'b1;
    endtask

    initial begin
        // reset with the other pins still unknown
        #10 tst_rst_n = 1'b0;
        #1 look();

        // clock toggling under reset, data and load unknown
        repeat (4) begin
            #10 tst_clk = 1'b1;
            tst_din  = ~tst_din;
            tst_load = 1'bx;
            #1 look();
            #10 tst_clk = 1'b0;
            #1 look();
        end
        tst_clk  = 1'bx;
        tst_load = 1'b1;
        #10 tst_clk = 1'b1;
        #1 look();

        // pins at their pulled-down level, then released
        tst_clk  = 1'b0;
        tst_din  = 1'b0;
        tst_load = 1'b0;
        #10 look();
        tst_rst_n = 1'b1;
        #10 look();

        // edges with the pins pulled down, and a load phase of zeros
        repeat (4) begin
            #10 tst_clk = 1'b1;
            #1 look();
            #10 tst_clk = 1'b0;
            #1 look();
        end
        tst_load = 1'b1;
        repeat (2) begin
            #10 tst_clk = 1'b1;
            #1 look();
            #10 tst_clk = 1'b0;
            #1 look();
        end

        for (int k = 0; k < 4; k++)
            count = count + unknown[k];
        $display("looks = %0d", looks);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
