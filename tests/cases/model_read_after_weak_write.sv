`timescale 1ns/1ps

module model_read_after_weak_write;

    logic CLK = 1'b0;
    logic RE = 1'b0;
    logic [3:0] RA = '0;
    logic WE = 1'b0;
    logic [3:0] WA = '0;
    logic [15:0] DIN = '0;
    logic [15:0] DOUT;
    logic TE = 1'b0;
    logic [2:0] WWC = 3'd6;
    logic [2:0] SAEC = 3'd1;

    keirow dut (.*);

    always #10 CLK = ~CLK;

    task check(input string name, input logic ok);
        $display("check %s %s", name, ok === 1'b1 ? "pass" : "fail");
    endtask

    task cycle(input logic read, input integer read_address, input logic write,
               input integer write_address, input logic [15:0] data);
        @(posedge CLK);
        #1;
        RE = read;
        RA = read_address;
        WE = write;
        WA = write_address;
        DIN = data;
    endtask

    task idle();
        cycle(1'b0, 0, 1'b0, 0, '0);
    endtask

    task settle();
        @(posedge CLK);
        #5;
    endtask

    initial begin
        repeat (2) idle();
        cycle(1'b0, 0, 1'b1, 2, 16'h1234);
        repeat (2) idle();
        TE = 1'b1;
        repeat (2) idle();

        // READ RIGHT AFTER A WEAK WRITE
        cycle(1'b0, 0, 1'b1, 4, 16'hffff);
        cycle(1'b1, 2, 1'b0, 0, '0);
        settle();
        check("read_after_weak_write_unknown", DOUT === 16'hxxxx);

        // ONE IDLE CYCLE BETWEEN
        cycle(1'b0, 0, 1'b1, 4, 16'hffff);
        idle();
        cycle(1'b1, 2, 1'b0, 0, '0);
        settle();
        check("read_after_idle_cycle", DOUT === 16'h1234);

        $display("done");
        $finish;
    end

endmodule
