`timescale 1ns / 1ps

module ldo_test_sequencer (
    input  logic clk,
    output logic ready
);
    assign ready = clk;
endmodule
