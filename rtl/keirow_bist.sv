// March C- and weak-write self-test controller for the keirow register file.

module keirow_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] dout,
    output logic        re,
    output logic [3:0]  ra,
    output logic        we,
    output logic [3:0]  wa,
    output logic [15:0] din,
    output logic        te,
    output logic        done,
    output logic        pass,
    output logic [3:0]  fail_addr
);

    typedef enum logic [3:0] {
        M0, M1, M2, M3, M4, M5,
        W0, W1, W2, W2A, W3,
        W4, W5, W6, W6A, W7
    } step_t;

    step_t step;
    logic running;
    logic [3:0] address;

    // STEP DECODE

    logic read;
    logic write;
    logic expected;
    logic data;
    logic test;
    logic descending;
    logic [3:0] last_address;

    localparam logic [15:0] READS = 1 << M1 | 1 << M2 | 1 << M3 | 1 << M4 | 1 << M5 | 1 << W3 | 1 << W7;
    localparam logic [15:0] WRITES = 1 << M0 | 1 << M1 | 1 << M2 | 1 << M3 | 1 << M4 | 1 << W0 | 1 << W2
                                     | 1 << W4 | 1 << W6;
    localparam logic [15:0] EXPECT_ONES = 1 << M2 | 1 << M4 | 1 << W7;
    localparam logic [15:0] WRITE_ONES = 1 << M1 | 1 << M3 | 1 << W2 | 1 << W4;
    localparam logic [15:0] DOWNWARD = 1 << M3 | 1 << M4;
    localparam logic [15:0] TEST = 1 << W2 | 1 << W2A | 1 << W6 | 1 << W6A;
    localparam logic [15:0] TEST_SECOND = 1 << W1 | 1 << W5;

    logic [15:0] current;

    assign current = 16'd1 << step;
    assign read = |(current & READS);
    assign write = |(current & WRITES);
    assign expected = |(current & EXPECT_ONES);
    assign data = |(current & WRITE_ONES);
    assign descending = |(current & DOWNWARD);

    // TE rises in the second idle cycle before the weak writes and stays through one idle cycle after
    assign test = |(current & TEST) || (|(current & TEST_SECOND) && address[0]);

    always_comb begin
        case (step)
            W1, W5: last_address = 4'd1;
            W2A, W6A: last_address = 4'd0;
            default: last_address = 4'd15;
        endcase
    end

    logic step_ends;
    step_t next_step;

    assign step_ends = descending ? address == 4'd0 : address == last_address;
    assign next_step = step_t'(step + 4'd1);

    // COMPARE PIPELINE

    logic valid_set, valid_sampled;
    logic expected_set, expected_sampled;
    logic [3:0] address_set, address_sampled;
    logic final_set, final_sampled;
    logic busy;

    assign busy = running | valid_set | valid_sampled;

    // The read set at edge k is sampled by the macro at k+1 and its DOUT is compared at k+2
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_set <= 1'b0;
            expected_set <= 1'b0;
            address_set <= 4'd0;
            final_set <= 1'b0;
            valid_sampled <= 1'b0;
            expected_sampled <= 1'b0;
            address_sampled <= 4'd0;
            final_sampled <= 1'b0;
        end else begin
            valid_set <= running & read;
            expected_set <= expected;
            address_set <= address;
            final_set <= running & step == W7 & step_ends;
            valid_sampled <= valid_set;
            expected_sampled <= expected_set;
            address_sampled <= address_set;
            final_sampled <= final_set;
        end
    end

    // SEQUENCE

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            step <= M0;
            address <= 4'd0;
            re <= 1'b0;
            ra <= 4'd0;
            we <= 1'b0;
            wa <= 4'd0;
            din <= 16'd0;
            te <= 1'b0;
        end else if (running) begin
            re <= read;
            ra <= address;
            we <= write;
            wa <= address;
            din <= {16{data}};
            te <= test;

            if (!step_ends)
                address <= descending ? address - 4'd1 : address + 4'd1;
            else if (step == W7)
                running <= 1'b0;
            else begin
                step <= next_step;
                address <= next_step == M3 || next_step == M4 ? 4'd15 : 4'd0;
            end
        end else begin
            re <= 1'b0;
            we <= 1'b0;
            te <= 1'b0;

            if (start && !busy) begin
                running <= 1'b1;
                step <= M0;
                address <= 4'd0;
            end
        end
    end

    // RESULT

    logic mismatch;

    // Case inequality, so that an unknown DOUT in simulation counts as a failure
    assign mismatch = valid_sampled && dout !== {16{expected_sampled}};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done <= 1'b0;
            pass <= 1'b1;
            fail_addr <= 4'd0;
        end else if (start && !busy) begin
            done <= 1'b0;
            pass <= 1'b1;
            fail_addr <= 4'd0;
        end else begin
            if (mismatch && pass) begin
                pass <= 1'b0;
                fail_addr <= address_sampled;
            end
            if (valid_sampled && final_sampled)
                done <= 1'b1;
        end
    end

endmodule
