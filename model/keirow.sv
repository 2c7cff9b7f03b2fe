// Real-number model of the keirow register file, with the hooks that the controller's bench uses.
`timescale 1ns/1ps

module keirow (
    input  logic        CLK,
    input  logic        RE,
    input  logic [3:0]  RA,
    input  logic        WE,
    input  logic [3:0]  WA,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT,
    input  logic        TE,
    input  logic [2:0]  WWC,
    input  logic [2:0]  SAEC
);

    `include "keirow_params.svh"

    localparam int WORDS = 16;
    localparam int BITS = 16;
    localparam real TE_SETTLE_NS = 20.0;

    // READ PATH

    // A stack's current grows linearly from zero at its wordline's half crossing to its full value at the
    // 90% crossing, so a finished ramp has moved the charge of half its time at full current
    function real ramp_ns(input real elapsed);
        if (elapsed <= 0.0) return 0.0;
        if (elapsed >= P_T_RISE_NS) return elapsed - P_T_RISE_NS / 2.0;
        return elapsed * elapsed / (2.0 * P_T_RISE_NS);
    endfunction

    // The replica's precharge holds its bitline until P_T_RELEASE_NS after the replica wordline's half crossing
    // and returns to VDD whatever the stacks draw or shed before then. From P_V_RELEASE_V the stacks must take
    // the bitline's charge down to the trip and their own shortfall against the ramp.
    function real t_replica();
        real full;
        full = ramp_ns(P_T_RELEASE_NS)
               + (P_C_REPLICA_FF * (P_V_RELEASE_V - P_V_DETECTOR_V) + P_N_REPLICA_ON * P_Q_RISE_FC)
               / (P_N_REPLICA_ON * P_I_REPLICA_UA);
        if (full >= P_T_RISE_NS / 2.0) return full + P_T_RISE_NS / 2.0;
        return $sqrt(2.0 * P_T_RISE_NS * full);
    endfunction

    function real t_saec(input integer saec);
        return P_T_SAEC0_NS + saec * P_T_STEP_NS;
    endfunction

    function real access_ns(input integer saec);
        return P_T_ENABLE_NS + P_T_WORDLINE_NS + t_replica() + t_saec(saec) + P_T_LATCH_NS + P_T_DOUT_NS;
    endfunction

    function real differential_mv(input integer saec);
        real t_sense;
        real t_full;
        t_sense = t_replica() + t_saec(saec) - P_T_LEAD_NS;
        if (t_sense >= P_T_ROW_RISE_NS) t_full = t_sense - P_T_ROW_RISE_NS / 2.0;
        else if (t_sense > 0.0) t_full = t_sense * t_sense / (2.0 * P_T_ROW_RISE_NS);
        else t_full = 0.0;
        return 1000.0 * ((P_I_STACK_UA - (P_N_ROWS - 1.0) * P_I_LEAK_UA) * t_full - P_Q_ROW_RISE_FC)
               / P_C_BITLINE_FF;
    endfunction

    // WEAK-WRITE LEVEL

    function real weak_level_mv(input integer wwc);
        case (wwc)
            0: return P_LEVEL0_MV;
            1: return P_LEVEL1_MV;
            2: return P_LEVEL2_MV;
            3: return P_LEVEL3_MV;
            4: return P_LEVEL4_MV;
            5: return P_LEVEL5_MV;
            6: return P_LEVEL6_MV;
            7: return P_LEVEL7_MV;
            default: $fatal(1, "keirow: no weak-write level for code %0d", wwc);
        endcase
    endfunction

    // STORAGE AND BENCH HOOKS

    logic [15:0] words [WORDS];
    logic [15:0] stuck_mask [WORDS];
    logic [15:0] stuck_value [WORDS];
    real flip_mv [WORDS][BITS][2];
    integer reads [WORDS];
    integer writes [WORDS];

    initial begin
        DOUT = 'x;
        for (int word = 0; word < WORDS; word++) begin
            words[word] = 'x;
            stuck_mask[word] = '0;
            stuck_value[word] = '0;
            reads[word] = 0;
            writes[word] = 0;
            for (int index = 0; index < BITS; index++) begin
                flip_mv[word][index][0] = P_FLIP_GOOD_MV;
                flip_mv[word][index][1] = P_FLIP_GOOD_MV;
            end
        end
    end

    // The second argument would be called bit, which SystemVerilog reserves
    task make_weak(input integer word, input integer index, input integer side);
        flip_mv[word][index][side] = P_FLIP_OPEN_MV;
    endtask

    task stick(input integer word, input integer index, input logic value);
        stuck_mask[word][index] = 1'b1;
        stuck_value[word][index] = value;
        words[word][index] = value;
    endtask

    function logic [15:0] held(input integer word, input logic [15:0] data);
        return (data & ~stuck_mask[word]) | (stuck_value[word] & stuck_mask[word]);
    endfunction

    // CYCLE

    logic write_enable;
    logic [3:0] write_address;
    logic [15:0] write_data;
    logic write_open = 1'b0;
    logic weak_pair_held = 1'b0;
    realtime edge_time = -1.0e9;
    realtime te_changed = -1.0e9;

    // A weak write's drivers hold their pair until the next edge, where the low-going write bitline
    // returns to VDD through the coupling to its read bitline while the next read's bitlines float.
    // The datasheet forbids a read in that cycle, so the model reads it as unknown and says so.
    always @(posedge CLK) begin
        edge_time = $realtime;

        if (RE === 1'b1 && !$isunknown(RA) && !$isunknown(SAEC)) begin
            reads[RA] = reads[RA] + 1;
            if (weak_pair_held) begin
                $error("keirow: read of word %0d at %.3f ns in the cycle after a weak write", RA, $realtime);
                DOUT <= #(access_ns(SAEC)) 'x;
            end else begin
                DOUT <= #(access_ns(SAEC)) held(RA, words[RA]);
            end
        end else if (RE !== 1'b0) begin
            DOUT <= #(access_ns(0)) 'x;
        end

        write_enable = WE;
        write_address = WA;
        write_data = DIN;
        write_open = WE !== 1'b0;
        weak_pair_held = WE !== 1'b0 && TE !== 1'b0;
    end

    always @(negedge CLK) begin
        if (write_open) store();
    end

    // A TE edge inside a write's cycle spoils that write even after the falling edge, since
    // a weak write needs the level to stand through the whole cycle
    always @(TE) begin
        te_changed = $realtime;
        if (write_open && write_enable === 1'b1 && !$isunknown(write_address))
            words[write_address] = held(write_address, 'x);
    end

    // WRITE

    task store();
        logic [15:0] data;
        real level;

        if (write_enable !== 1'b1 || $isunknown(write_address)) begin
            for (int word = 0; word < WORDS; word++) words[word] = held(word, 'x);
            return;
        end

        writes[write_address] = writes[write_address] + 1;
        data = words[write_address];

        if ($isunknown(TE) || te_changed > edge_time - TE_SETTLE_NS) begin
            data = 'x;
        end else if (TE == 1'b0) begin
            data = write_data;
        end else if ($isunknown(WWC)) begin
            data = 'x;
        end else begin
            level = weak_level_mv(WWC);
            for (int index = 0; index < BITS; index++) begin
                if ($isunknown(write_data[index]))
                    data[index] = 1'bx;
                else if (level < flip_mv[write_address][index][write_data[index]])
                    data[index] = write_data[index];
            end
        end

        words[write_address] = held(write_address, data);
    endtask

endmodule
