`timescale 1ns/1ps

module model_smoke;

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

    // One cycle, with the inputs set 1 ns after the rising edge and sampled at the next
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

    // Waits until the access of the read sampled at the next edge is over
    task settle();
        @(posedge CLK);
        #5;
    endtask

    // Raises TE a given time after a write is set, 14 ns before the write's edge at 5 ns and in
    // the write's low phase, after it has stored, at 35 ns, and reads the word back
    task te_rises_after_write(input integer word, input realtime delay);
        cycle(1'b0, 0, 1'b1, word, 16'h00ff);
        idle();
        cycle(1'b0, 0, 1'b1, word, 16'hffff);
        fork
            begin
                #delay;
                TE = 1'b1;
            end
            idle();
        join
        idle();
        TE = 1'b0;
        cycle(1'b1, word, 1'b0, 0, '0);
        settle();
    endtask

    initial begin
        repeat (2) idle();

        // WRITE THEN READ
        cycle(1'b0, 0, 1'b1, 3, 16'ha5c3);
        cycle(1'b1, 3, 1'b0, 0, '0);
        settle();
        check("write_then_read", DOUT === 16'ha5c3);

        // READ AND WRITE OF ONE WORD
        cycle(1'b1, 3, 1'b1, 3, 16'h5a3c);
        settle();
        check("same_word_returns_old", DOUT === 16'ha5c3);
        cycle(1'b1, 3, 1'b0, 0, '0);
        settle();
        check("same_word_then_new", DOUT === 16'h5a3c);

        // DOUT HOLDS WITHOUT A READ
        cycle(1'b0, 0, 1'b1, 3, 16'h0f0f);
        settle();
        check("dout_holds", DOUT === 16'h5a3c);
        idle();
        settle();
        check("dout_still_holds", DOUT === 16'h5a3c);

        // ACCESS TIME
        cycle(1'b1, 3, 1'b0, 0, '0);
        @(posedge CLK);
        #(dut.access_ns(1) - 0.01);
        check("dout_before_access", DOUT === 16'h5a3c);
        #0.02;
        check("dout_after_access", DOUT === 16'h0f0f);

        // WEAK WRITE
        dut.make_weak(5, 2, 1);
        dut.make_weak(5, 9, 0);
        cycle(1'b0, 0, 1'b1, 5, 16'h0000);
        repeat (2) idle();
        TE = 1'b1;
        idle();
        cycle(1'b0, 0, 1'b1, 5, 16'hffff);
        idle();
        idle();
        TE = 1'b0;
        cycle(1'b1, 5, 1'b0, 0, '0);
        settle();
        check("weak_write_flips_weak_side", DOUT === 16'h0004);
        check("weak_write_counted", dut.writes[5] === 2);

        // TE MOVING NEAR A WRITE
        te_rises_after_write(6, 5);
        check("te_late_stores_x", DOUT === 16'hxxxx);
        repeat (2) idle();
        te_rises_after_write(7, 35);
        check("te_in_cycle_stores_x", DOUT === 16'hxxxx);

        // STUCK BIT
        dut.stick(8, 4, 1'b0);
        cycle(1'b0, 0, 1'b1, 8, 16'hffff);
        cycle(1'b1, 8, 1'b0, 0, '0);
        settle();
        check("stuck_bit_reads_value", DOUT === 16'hffef);

        $display("done");
        $finish;
    end

endmodule
