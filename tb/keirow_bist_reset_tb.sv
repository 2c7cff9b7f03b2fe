`timescale 1ns/1ps

module keirow_bist_reset_tb;

    localparam realtime PERIOD = 20.0;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic [15:0] dout = 'x;
    logic re, we, te, done, pass;
    logic [3:0] ra, wa, fail_addr;
    logic [15:0] din;

    keirow_bist controller (.*);

    // Every input stays unknown but the clock, which runs only once rst_n has fallen
    initial begin
        #5;
        rst_n = 1'b0;
        clk = 1'b0;
        repeat (4) #(PERIOD / 2) clk = ~clk;
        #1;
        $display("bist.unknown_outputs = %0d",
                 count({re, ra, we, wa, din, te, done, pass, fail_addr}));
        $finish;
    end

    function automatic int count(input logic [32:0] pins);
        int unknown = 0;
        for (int index = 0; index < $bits(pins); index++)
            if ($isunknown(pins[index]))
                unknown++;
        return unknown;
    endfunction

endmodule
