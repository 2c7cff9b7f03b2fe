`timescale 1ns/1ps

// The controller's outputs reach the macro 1 ns after the edge, within the macro's setup and
// hold, so that the model never samples a value that changes at its own edge
module keirow_bist_pair #(parameter realtime CLOCK_TO_OUTPUT = 1.0) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] wwc,
    input  logic [2:0] saec,
    output logic       te,
    output logic       done,
    output logic       pass,
    output logic [3:0] fail_addr
);

    logic re, we;
    logic [3:0] ra, wa;
    logic [15:0] din, dout;

    wire #(CLOCK_TO_OUTPUT) macro_re = re;
    wire #(CLOCK_TO_OUTPUT) macro_we = we;
    wire #(CLOCK_TO_OUTPUT) macro_te = te;
    wire [3:0] #(CLOCK_TO_OUTPUT) macro_ra = ra;
    wire [3:0] #(CLOCK_TO_OUTPUT) macro_wa = wa;
    wire [15:0] #(CLOCK_TO_OUTPUT) macro_din = din;

    keirow_bist controller (.*);

    keirow macro (
        .CLK(clk), .RE(macro_re), .RA(macro_ra), .WE(macro_we), .WA(macro_wa), .DIN(macro_din),
        .DOUT(dout), .TE(macro_te), .WWC(wwc), .SAEC(saec)
    );

endmodule


module keirow_bist_tb;

    localparam realtime PERIOD = 20.0;
    localparam int DONE_CYCLE = 200;
    localparam int CYCLE_LIMIT = 400;
    localparam int EDGE_LIMIT = 2000;
    localparam int RUNS = 6;
    localparam int WORDS = 16;
    localparam int READS_EACH = 7;
    localparam int WRITES_EACH = 9;

    // RUNS
    localparam int CLEAN = 0;
    localparam int STUCK = 1;
    localparam int WEAK_ZERO = 2;
    localparam int WEAK_ONE = 3;
    localparam int RESTART = 4;
    localparam int TWO_STUCK = 5;

    // First cycles of the steps that catch the faults, counted from the edge that samples start
    localparam int M2_FIRST = 33;
    localparam int W3_FIRST = 132;
    localparam int W7_FIRST = 183;
    localparam int COMPARE_DELAY = 2;

    // Faulty cells, and the cycle at which each fault's first mismatch is compared
    localparam int STUCK_WORD = 9;
    localparam int STUCK_BIT = 5;
    localparam int STUCK_FALL = M2_FIRST + STUCK_WORD + COMPARE_DELAY;
    localparam int WEAK_ZERO_WORD = 12;
    localparam int WEAK_ZERO_BIT = 3;
    localparam int WEAK_ZERO_FALL = W7_FIRST + WEAK_ZERO_WORD + COMPARE_DELAY;
    localparam int WEAK_ONE_WORD = 4;
    localparam int WEAK_ONE_BIT = 11;
    localparam int WEAK_ONE_FALL = W3_FIRST + WEAK_ONE_WORD + COMPARE_DELAY;
    localparam int SECOND_STUCK_WORD = 2;
    localparam int SECOND_STUCK_FALL = M2_FIRST + SECOND_STUCK_WORD + COMPARE_DELAY;

    // The reset falls in W2, while te is high
    localparam int RESET_CYCLE = 120;

    logic clk = 1'b0;
    logic [2:0] wwc;
    logic [2:0] saec;
    logic rst_n [RUNS];
    logic start [RUNS];
    logic te [RUNS];
    logic done [RUNS];
    logic pass [RUNS];
    logic [3:0] fail_addr [RUNS];

    always #(PERIOD / 2) clk = ~clk;

    for (genvar run = 0; run < RUNS; run++) begin : runs
        keirow_bist_pair pair (.clk, .rst_n(rst_n[run]), .start(start[run]), .wwc, .saec, .te(te[run]),
                               .done(done[run]), .pass(pass[run]), .fail_addr(fail_addr[run]));
    end

    // CHECKS

    string names [RUNS] = '{"clean", "stuck", "weak_zero", "weak_one", "restart", "two_stuck"};
    int failures = 0;

    task automatic check(input int run, input string what, input logic ok, input string detail);
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s %s: %s", names[run], what, detail);
        end
    endtask

    // EDGES
    // Outputs are looked at 2 ns after each rising edge, once the controller's registers have moved

    int edges = 0;
    int start_edge [RUNS];
    int done_edge [RUNS];
    int fall_edge [RUNS];
    logic [3:0] first_address [RUNS];

    initial forever begin
        @(posedge clk);
        edges++;
        #2;
        for (int run = 0; run < RUNS; run++) begin
            if (done[run] === 1'b1 && done_edge[run] < 0)
                done_edge[run] = edges;
            if (pass[run] !== 1'b1 && fall_edge[run] < 0) begin
                fall_edge[run] = edges;
                first_address[run] = fail_addr[run];
            end
        end
    end

    // Every wait of the bench is bounded, and this ends the run should one of them not be
    initial begin
        wait (edges >= EDGE_LIMIT);
        failures++;
        $display("FAIL bench stopped at edge %0d", EDGE_LIMIT);
        $display("bist.failures = %0d", failures);
        $finish;
    end

    task automatic reset(input int run);
        @(posedge clk);
        #5;
        rst_n[run] = 1'b0;
        #1;
        check(run, "te_in_reset", te[run] === 1'b0, $sformatf("te %b", te[run]));
        repeat (2) @(posedge clk);
        #5;
        rst_n[run] = 1'b1;
    endtask

    task automatic launch(input int run);
        done_edge[run] = -1;
        fall_edge[run] = -1;
        @(posedge clk);
        #1;
        start[run] = 1'b1;
        @(posedge clk);
        #2;
        start_edge[run] = edges;
        start[run] = 1'b0;
    endtask

    // A run that never raises done is judged at the cycle limit
    task automatic finish(input int run, input logic pass_expected, input int address_expected,
                          input int fall_expected);
        while (done_edge[run] < 0 && edges < start_edge[run] + CYCLE_LIMIT)
            @(posedge clk);
        #3;
        if (done_edge[run] < 0)
            check(run, "done_cycle", 1'b0, $sformatf("no done within %0d cycles", CYCLE_LIMIT));
        else
            check(run, "done_cycle", done_edge[run] == start_edge[run] + DONE_CYCLE,
                  $sformatf("done at cycle %0d", done_edge[run] - start_edge[run]));
        check(run, "pass", pass[run] === pass_expected, $sformatf("pass %b", pass[run]));
        check(run, "fail_addr", fail_addr[run] === address_expected, $sformatf("fail_addr %0d", fail_addr[run]));
        if (!pass_expected) begin
            check(run, "first_mismatch", fall_edge[run] == start_edge[run] + fall_expected,
                  $sformatf("pass fell at cycle %0d", fall_edge[run] - start_edge[run]));
            check(run, "fail_addr_kept", first_address[run] === fail_addr[run],
                  $sformatf("fail_addr %0d at the first mismatch", first_address[run]));
        end
    endtask

    // SEQUENCE

    initial begin
        if (!$value$plusargs("wwc=%d", wwc) || !$value$plusargs("saec=%d", saec)) begin
            failures++;
            $display("FAIL the bench needs +wwc=N and +saec=N");
            $display("bist.failures = %0d", failures);
            $finish;
        end

        for (int run = 0; run < RUNS; run++) begin
            rst_n[run] = 1'b1;
            start[run] = 1'b0;
            done_edge[run] = -1;
            fall_edge[run] = -1;
        end

        fork
            reset(CLEAN);
            reset(STUCK);
            reset(WEAK_ZERO);
            reset(WEAK_ONE);
            reset(RESTART);
            reset(TWO_STUCK);
        join

        // The model sets every cell good at time 0, so the faults go in after it
        runs[STUCK].pair.macro.stick(STUCK_WORD, STUCK_BIT, 1'b0);
        runs[WEAK_ZERO].pair.macro.make_weak(WEAK_ZERO_WORD, WEAK_ZERO_BIT, 0);
        runs[WEAK_ONE].pair.macro.make_weak(WEAK_ONE_WORD, WEAK_ONE_BIT, 1);
        runs[TWO_STUCK].pair.macro.stick(STUCK_WORD, STUCK_BIT, 1'b0);
        runs[TWO_STUCK].pair.macro.stick(SECOND_STUCK_WORD, STUCK_BIT, 1'b0);

        fork
            begin
                launch(CLEAN);
                finish(CLEAN, 1'b1, 0, 0);
                for (int word = 0; word < WORDS; word++) begin
                    check(CLEAN, "reads", runs[CLEAN].pair.macro.reads[word] == READS_EACH,
                          $sformatf("word %0d read %0d times", word, runs[CLEAN].pair.macro.reads[word]));
                    check(CLEAN, "writes", runs[CLEAN].pair.macro.writes[word] == WRITES_EACH,
                          $sformatf("word %0d written %0d times", word, runs[CLEAN].pair.macro.writes[word]));
                end
            end
            begin
                launch(STUCK);
                finish(STUCK, 1'b0, STUCK_WORD, STUCK_FALL);
            end
            begin
                launch(WEAK_ZERO);
                finish(WEAK_ZERO, 1'b0, WEAK_ZERO_WORD, WEAK_ZERO_FALL);
            end
            begin
                launch(WEAK_ONE);
                finish(WEAK_ONE, 1'b0, WEAK_ONE_WORD, WEAK_ONE_FALL);
            end
            begin
                launch(RESTART);
                while (edges < start_edge[RESTART] + RESET_CYCLE)
                    @(posedge clk);
                #3;
                check(RESTART, "te_before_reset", te[RESTART] === 1'b1, "te low in W2");
                reset(RESTART);
                launch(RESTART);
                finish(RESTART, 1'b1, 0, 0);
            end
            begin
                launch(TWO_STUCK);
                finish(TWO_STUCK, 1'b0, SECOND_STUCK_WORD, SECOND_STUCK_FALL);
            end
        join

        $display("bist.failures = %0d", failures);
        $finish;
    end

endmodule
