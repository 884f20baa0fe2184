// alnflash calibration engine

module alnflash_engine #(
    parameter int STEP_CYCLES = 1,
    parameter int WAIT_CYCLES = 131072
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        restart,
    input  logic [44:0] d,
    output logic [44:0] en,
    output logic [20:0] s,
    output logic [3:0]  q,
    output logic        cal,
    output logic [44:0] selection,
    output logic        converting,
    output logic        cal_done
);

    localparam int COMPARATORS = 45;
    localparam int THRESHOLDS = 15;
    localparam int GROUPS = 3;
    localparam int FIRST_STEP = 6;
    localparam int LAST_STEP = 74;
    localparam int SETTLE_CYCLES = 4;
    localparam int FLUSH_CYCLES = 5;
    localparam int LAST_SLOT = 2 * THRESHOLDS;
    localparam int BLOCKS = (COMPARATORS + 7) / 8;
    localparam int WAIT_WIDTH = $clog2(WAIT_CYCLES + 2);
    localparam int PHASE_WIDTH = $clog2(STEP_CYCLES + 1);

    localparam logic [2:0] WAITING   = 3'd0;
    localparam logic [2:0] SETTLING  = 3'd1;
    localparam logic [2:0] SWEEPING  = 3'd2;
    localparam logic [2:0] ASSIGNING = 3'd3;
    localparam logic [2:0] FLUSHING  = 3'd4;
    localparam logic [2:0] DONE      = 3'd5;

    logic [2:0]             state;
    logic [WAIT_WIDTH-1:0]  wait_count;
    logic [1:0]             settle_count;
    logic [1:0]             group;
    logic [6:0]             step;
    logic [PHASE_WIDTH-1:0] phase;
    logic [4:0]             slot;
    logic [2:0]             flush_count;

    logic       tag_fire;
    logic [1:0] tag_group;
    logic [6:0] tag_step;

    logic [COMPARATORS-1:0] flipped;
    logic [6:0]             flip_step [COMPARATORS];
    logic [COMPARATORS-1:0] used;
    logic [5:0]             chosen [THRESHOLDS];
    logic [THRESHOLDS-1:0]  chosen_valid;

    logic fire;
    assign fire = (state == SWEEPING) && (phase == PHASE_WIDTH'(STEP_CYCLES - 1));

    // Group 3 and a cal_done that disagrees with the state are decoded like the two unused
    // states, so that no power-up pattern can hold the engine with cal_done low for good.
    logic unused;
    assign unused = (state > DONE) || (group == 2'd3) || (cal_done != (state == DONE));

    // A new calibration clears the flips and the selection in its first settle cycle.
    logic clearing;
    assign clearing = restart || (state == SETTLING && group == 2'd0);

    // sequence the calibration
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= WAITING;
            wait_count   <= '0;
            settle_count <= '0;
            group        <= '0;
            step         <= '0;
            phase        <= '0;
            slot         <= '0;
            flush_count  <= '0;
            cal_done     <= 1'b0;
        end else if (restart || unused) begin
            state        <= SETTLING;
            wait_count   <= '0;
            settle_count <= '0;
            group        <= '0;
            step         <= '0;
            phase        <= '0;
            slot         <= '0;
            flush_count  <= '0;
            cal_done     <= 1'b0;
        end else begin
            case (state)
                WAITING: begin
                    if (wait_count >= WAIT_WIDTH'(WAIT_CYCLES - 1)) begin
                        state        <= SETTLING;
                        settle_count <= '0;
                        group        <= '0;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                SETTLING: begin
                    if (settle_count == 2'(SETTLE_CYCLES - 1)) begin
                        state <= SWEEPING;
                        step  <= 7'(FIRST_STEP);
                        phase <= '0;
                    end else begin
                        settle_count <= settle_count + 1'b1;
                    end
                end

                SWEEPING: begin
                    if (!fire) begin
                        phase <= phase + 1'b1;
                    end else begin
                        phase <= '0;
                        if (step >= 7'(LAST_STEP)) begin
                            step         <= 7'(FIRST_STEP);
                            settle_count <= '0;
                            if (group >= 2'(GROUPS - 1)) begin
                                state <= ASSIGNING;
                                slot  <= '0;
                            end else begin
                                state <= SETTLING;
                                group <= group + 1'b1;
                            end
                        end else begin
                            step <= step + 1'b1;
                        end
                    end
                end

                ASSIGNING: begin
                    if (slot >= 5'(LAST_SLOT)) begin
                        state       <= FLUSHING;
                        flush_count <= '0;
                    end else begin
                        slot <= slot + 1'b1;
                    end
                end

                FLUSHING: begin
                    if (flush_count >= 3'(FLUSH_CYCLES - 1)) begin
                        state    <= DONE;
                        cal_done <= 1'b1;
                    end else begin
                        flush_count <= flush_count + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // remember which group fired
    // A group enabled from the falling edge after edge m fires at edge m + 1, and its
    // decisions are on d at edge m + 2, so the tag lags the sweep state by one edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tag_fire  <= 1'b0;
            tag_group <= '0;
            tag_step  <= '0;
        end else if (restart) begin
            tag_fire  <= 1'b0;
            tag_group <= '0;
            tag_step  <= '0;
        end else begin
            tag_fire  <= fire && !unused;
            tag_group <= group;
            tag_step  <= step;
        end
    end

    // record flip steps
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            flipped <= '0;
            for (int i = 0; i < COMPARATORS; i++)
                flip_step[i] <= '0;
        end else if (clearing) begin
            flipped <= '0;
            for (int i = 0; i < COMPARATORS; i++)
                flip_step[i] <= '0;
        end else if (tag_fire) begin
            for (int i = 0; i < COMPARATORS; i++) begin
                if (2'(i % GROUPS) == tag_group && !flipped[i] && d[i]) begin
                    flipped[i]   <= 1'b1;
                    flip_step[i] <= tag_step;
                end
            end
        end
    end

    // Slot 0 waits for the last decision of the sweep. Odd slots compute the costs of
    // threshold k and reduce them to one candidate a block of eight, even slots pick the
    // winner.
    logic [3:0] threshold;
    assign threshold = 4'((slot + 5'd1) >> 1);

    // The cost |2f - 8k - 17| is taken as the one's-complement magnitude of f - 4k - 9,
    // which orders and ties exactly the same way.
    logic [7:0] centre;
    assign centre = 8'(4 * threshold + 9);

    logic [COMPARATORS-1:0] eligible;
    logic [6:0]             cost [COMPARATORS];

    function automatic logic [6:0] distance(input logic [6:0] flip, input logic [7:0] middle);
        logic [7:0] offset;
        offset = {1'b0, flip} - middle;
        return offset[6:0] ^ {7{offset[7]}};
    endfunction

    // cost every comparator
    always_comb begin
        for (int i = 0; i < COMPARATORS; i++) begin
            eligible[i] = flipped[i] && (flip_step[i] != 7'(FIRST_STEP)) && !used[i];
            cost[i]     = distance(flip_step[i], centre);
        end
    end

    // Candidates are compared as {ineligible, cost}, and the later one wins only when it is
    // strictly lower, so ties go to the lower index.
    logic [7:0] block_key [BLOCKS];
    logic [5:0] block_index [BLOCKS];

    always_comb begin
        for (int b = 0; b < BLOCKS; b++) begin
            block_key[b]   = {1'b1, 7'h7f};
            block_index[b] = 6'(8 * b);
            for (int member = 0; member < 8; member++) begin
                if (8 * b + member < COMPARATORS &&
                    {!eligible[8 * b + member], cost[8 * b + member]} < block_key[b]) begin
                    block_key[b]   = {!eligible[8 * b + member], cost[8 * b + member]};
                    block_index[b] = 6'(8 * b + member);
                end
            end
        end
    end

    logic [7:0] candidate_key [BLOCKS];
    logic [5:0] candidate_index [BLOCKS];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int b = 0; b < BLOCKS; b++) begin
                candidate_key[b]   <= {1'b1, 7'h7f};
                candidate_index[b] <= '0;
            end
        end else begin
            for (int b = 0; b < BLOCKS; b++) begin
                candidate_key[b]   <= block_key[b];
                candidate_index[b] <= block_index[b];
            end
        end
    end

    logic [7:0] winner_key;
    logic [5:0] winner_index;

    always_comb begin
        winner_key   = candidate_key[0];
        winner_index = candidate_index[0];
        for (int b = 1; b < BLOCKS; b++) begin
            if (candidate_key[b] < winner_key) begin
                winner_key   = candidate_key[b];
                winner_index = candidate_index[b];
            end
        end
    end

    // store the selection
    logic pick;
    assign pick = (state == ASSIGNING) && (slot != 5'd0) && !slot[0];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            used         <= '0;
            chosen_valid <= '0;
            for (int k = 0; k < THRESHOLDS; k++)
                chosen[k] <= '0;
        end else if (clearing) begin
            used         <= '0;
            chosen_valid <= '0;
            for (int k = 0; k < THRESHOLDS; k++)
                chosen[k] <= '0;
        end else if (pick && threshold != 4'd0) begin
            chosen[threshold - 1]       <= winner_index;
            chosen_valid[threshold - 1] <= !winner_key[7];
            if (!winner_key[7])
                used[winner_index] <= 1'b1;
        end
    end

    // Gate the code with the state as well as cal_done, so that code falls to 0 on the same
    // edge as cal_done when an unused state forces a restart.
    assign converting = cal_done && (state == DONE) && !unused;

    // decode the stored indices
    // The enables come from the 15 indices, never from a 45-bit register, so no upset can
    // turn on more than 15 comparators.
    always_comb begin
        selection = '0;
        for (int k = 0; k < THRESHOLDS; k++)
            for (int i = 0; i < COMPARATORS; i++)
                if (chosen_valid[k] && chosen[k] == 6'(i))
                    selection[i] = 1'b1;
    end

    // decode the analog controls
    logic [COMPARATORS-1:0] group_mask;
    logic [COMPARATORS-1:0] en_next;
    logic [20:0]            s_next;
    logic [3:0]             q_next;
    logic                   cal_next;
    logic                   dac_next;
    logic [6:0]             tap;
    logic [4:0]             tile;

    always_comb begin
        for (int i = 0; i < COMPARATORS; i++)
            group_mask[i] = (2'(i % GROUPS) == group);

        // Hold every control off while recal is high or the state is unused.
        en_next = '0;
        if (!restart && !unused) begin
            if (fire)
                en_next = group_mask;
            else if (state == FLUSHING || state == DONE)
                en_next = selection;
        end

        dac_next = !restart && !unused && (state == SETTLING || state == SWEEPING);
        cal_next = dac_next || (!restart && !unused && state == ASSIGNING);

        // The settle cycles hold the first step of the sweep. Step 0 would be the VREFN tile
        // s[0], whose four inputs are all tied to VREFN, taking q[3] as tap 4j with j = 0.
        tap    = (state == SWEEPING) ? step : 7'(FIRST_STEP);
        tile   = 5'((tap + 7'd3) >> 2);
        s_next = '0;
        q_next = '0;
        if (dac_next && tile <= 5'd20) begin
            s_next[tile] = 1'b1;
            q_next[2'(tap + 7'd3 - 7'(4 * tile))] = 1'b1;
        end
    end

    // launch the analog controls on the falling edge
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en  <= '0;
            s   <= '0;
            q   <= '0;
            cal <= 1'b0;
        end else begin
            en  <= en_next;
            s   <= s_next;
            q   <= q_next;
            cal <= cal_next;
        end
    end

endmodule
