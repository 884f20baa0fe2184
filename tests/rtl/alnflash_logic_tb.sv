// alnflash logic testbench

`timescale 1ns / 1ps

module alnflash_logic_tb;

    parameter int WAIT_CYCLES = 16;
    parameter int STEP_CYCLES = 1;
    parameter bit FULL_SUITE = 1;

    localparam int COMPARATORS = 45;
    localparam real PERIOD = 5.0;
    localparam real VREFN = 0.55;
    localparam real QUARTER = 0.00625;
    localparam int FIRST_STEP = 6;
    localparam int LAST_STEP = 74;
    localparam int GROUP_CYCLES = 4 + (LAST_STEP - FIRST_STEP + 1) * STEP_CYCLES;
    localparam int SWEEP_CYCLES = 3 * GROUP_CYCLES;

    // symbolic schedule entries
    localparam int SETTLE = 3;
    localparam int STRAY = 4;

    logic        clk = 1'b0;
    logic        por_n = 1'b0;
    logic        recal = 1'b0;
    logic [44:0] d = '0;
    logic [44:0] en;
    logic [20:0] s;
    logic [3:0]  q;
    logic        cal;
    logic [3:0]  code;
    logic        cal_done;

    alnflash_logic #(
        .STEP_CYCLES(STEP_CYCLES),
        .WAIT_CYCLES(WAIT_CYCLES)
    ) dut (
        .clk(clk),
        .por_n(por_n),
        .recal(recal),
        .d(d),
        .en(en),
        .s(s),
        .q(q),
        .cal(cal),
        .code(code),
        .cal_done(cal_done)
    );

    always #(PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // behavioural analog
    real trip [COMPARATORS];
    real vin = 0.8;
    int  select_errors = 0;

    function automatic real step_level(input int step);
        return VREFN + step * QUARTER;
    endfunction

    function automatic int dac_step();
        int tile, quarter;
        tile = -1;
        quarter = -1;
        if ($countones(s) != 1 || $countones(q) != 1)
            return -1;
        for (int j = 0; j < 21; j++)
            if (s[j]) tile = j;
        for (int k = 0; k < 4; k++)
            if (q[k]) quarter = k;
        if (tile == 0)
            return quarter == 3 ? 0 : -1;
        return 4 * tile - 3 + quarter;
    endfunction

    function automatic logic [44:0] group_mask(input int group);
        logic [44:0] mask;
        for (int i = 0; i < COMPARATORS; i++) mask[i] = (i % 3 == group);
        return mask;
    endfunction

    // Each comparator latches its enable while the clock is low, fires on the rising edge
    // with the held bus, and shows its decision on d 1.5 ns later until it fires again.
    always @(posedge clk) begin
        real bus;
        int  step;
        if (cal) begin
            step = dac_step();
            if (step < 0) begin
                if (en != '0) select_errors++;
                bus = VREFN;
            end else begin
                bus = step_level(step);
            end
        end else begin
            bus = vin;
        end
        for (int i = 0; i < COMPARATORS; i++)
            if (en[i]) d[i] <= #1.5 (bus > trip[i]);
    end

    // count edges from the reset release
    // The synchronised reset rises after the edge that releases it, so that edge is counted
    // already when release_edge is taken.
    int edge_count = 0;
    int release_edge = -1;

    always @(posedge dut.reset_n) release_edge = edge_count;

    // record the calibration schedule
    // Every rising edge with a DAC step selected adds one entry: the step times 8 plus the
    // group that fires, SETTLE for none, STRAY for any other pattern.
    int schedule [$];
    int assign_cycles = 0;
    int first_settle_edge = -1;
    int first_fire_edge [3] = '{-1, -1, -1};
    int last_fire_edge = -1;
    int done_edge = -1;
    int first_code_edge = -1;
    int firing_count_errors = 0;

    always @(posedge clk) begin
        int step, group;
        edge_count++;
        if (por_n && cal) begin
            step = dac_step();
            if (step < 0) begin
                if (en == '0) assign_cycles++;
                else select_errors++;
            end else begin
                group = STRAY;
                if (en == '0) begin
                    group = SETTLE;
                end else begin
                    for (int g = 0; g < 3; g++)
                        if (en == group_mask(g)) group = g;
                    if ($countones(en) != 15) firing_count_errors++;
                end
                if (schedule.size() == 0) first_settle_edge = edge_count - release_edge;
                if (group < 3) begin
                    if (first_fire_edge[group] < 0) first_fire_edge[group] = edge_count - release_edge;
                    last_fire_edge = edge_count - release_edge;
                end
                schedule.push_back(8 * step + group);
            end
        end
        if (dut.converting && first_code_edge < 0) first_code_edge = edge_count - release_edge;
    end

    always @(posedge cal_done) if (done_edge < 0) done_edge = edge_count - release_edge;

    // watch the control timing and the code gate
    int control_edge_errors = 0;
    int early_code_errors = 0;
    int wide_enable_errors = 0;

    always @(en or s or q or cal)
        if (por_n && clk !== 1'b0) control_edge_errors++;

    bit watch_enables = 1;

    always @(posedge clk) begin
        #0.5;
        if (!cal_done && code !== 4'd0) early_code_errors++;
        if (watch_enables && !cal && $countones(en) > 15) wide_enable_errors++;
    end

    // reference calibration
    int  reference_flip [COMPARATORS];
    int  reference_index [15];
    bit  reference_valid [15];
    int  reference_ties;
    logic [44:0] reference_mask;

    task automatic calibrate_reference();
        bit usable [COMPARATORS];
        bit used [COMPARATORS];
        reference_ties = 0;
        reference_mask = '0;
        for (int i = 0; i < COMPARATORS; i++) begin
            reference_flip[i] = LAST_STEP + 1;
            for (int step = FIRST_STEP; step <= LAST_STEP; step++)
                if (step_level(step) > trip[i]) begin
                    reference_flip[i] = step;
                    break;
                end
            usable[i] = reference_flip[i] > FIRST_STEP && reference_flip[i] <= LAST_STEP;
            used[i] = 0;
        end
        for (int k = 1; k <= 15; k++) begin
            int best, best_cost, cost;
            best = -1;
            best_cost = 0;
            for (int i = 0; i < COMPARATORS; i++) begin
                if (!usable[i] || used[i]) continue;
                cost = 2 * reference_flip[i] - 8 * k - 17;
                if (cost < 0) cost = -cost;
                if (best < 0 || cost < best_cost) begin
                    best = i;
                    best_cost = cost;
                end else if (cost == best_cost) begin
                    reference_ties++;
                end
            end
            reference_valid[k - 1] = best >= 0;
            reference_index[k - 1] = best >= 0 ? best : 0;
            if (best >= 0) begin
                used[best] = 1;
                reference_mask[best] = 1'b1;
            end
        end
    endtask

    function automatic int model_code(input real level);
        int count;
        count = 0;
        for (int i = 0; i < COMPARATORS; i++)
            if (reference_mask[i] && level > trip[i]) count++;
        return count > 15 ? 15 : count;
    endfunction

    // draw trips
    // Comparator i sits on threshold i / 3 + 1, at DAC step 4k + 8.
    int seed = 20261219;

    function automatic real nominal_trip(input int i);
        return step_level(4 * (i / 3 + 1) + 8);
    endfunction

    task automatic draw_trips(input real sigma_mv);
        for (int i = 0; i < COMPARATORS; i++) begin
            int offset_uv;
            offset_uv = $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0));
            trip[i] = nominal_trip(i) + offset_uv * 1.0e-6;
        end
    endtask

    function automatic logic [31:0] next_random();
        return $random(seed);
    endfunction

    // Trips sit 2 mV below a quarter tap, so every flip step is known exactly.
    function automatic real trip_for_flip(input int step);
        return step_level(step) - 0.002;
    endfunction

    // Each threshold's first comparator sits in its best bin and the others never flip,
    // so every tie below is decided between the comparators that it names.
    task automatic draw_ties();
        for (int i = 0; i < COMPARATORS; i++)
            trip[i] = (i % 3 == 0) ? trip_for_flip(4 * (i / 3 + 1) + 8) : 1.2;

        // threshold 1 at steps 12 and 13: the higher index has the lower step
        trip[0] = 1.2;
        trip[1] = trip_for_flip(13);
        trip[2] = trip_for_flip(12);

        // threshold 3 across the boundary of two reduction blocks
        trip[6] = 1.2;
        trip[7] = trip_for_flip(21);
        trip[8] = trip_for_flip(20);

        // threshold 5 tied three ways, the first taken already by threshold 4
        trip[9] = 1.2;
        trip[11] = trip_for_flip(26);
        trip[12] = trip_for_flip(31);
        trip[14] = trip_for_flip(31);

        // Threshold 12 (0.900 V) goes to a 0.875 V comparator with +13.1 mV offset: it
        // flips at step 55, cost 3, and ties with comparator 34 at step 58.
        trip[31] = nominal_trip(31) + 0.0131;
        trip[33] = 1.2;
        trip[34] = trip_for_flip(58);
    endtask

    // clock helpers
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_for_cal_done(input int limit, output int taken);
        taken = 0;
        while (!cal_done && taken < limit) begin
            @(posedge clk);
            taken++;
        end
    endtask

    task automatic clear_counters();
        schedule = {};
        assign_cycles = 0;
        select_errors = 0;
        firing_count_errors = 0;
        first_settle_edge = -1;
        first_fire_edge = '{-1, -1, -1};
        last_fire_edge = -1;
        done_edge = -1;
        first_code_edge = -1;
    endtask

    // check the schedule against the plan
    // Icarus cannot size a queue local to an automatic task, so the plan lives here.
    int planned [$];

    task automatic check_schedule(input string name);
        int errors;
        planned = {};
        for (int g = 0; g < 3; g++) begin
            repeat (4) planned.push_back(8 * FIRST_STEP + SETTLE);
            for (int step = FIRST_STEP; step <= LAST_STEP; step++) begin
                repeat (STEP_CYCLES - 1) planned.push_back(8 * step + SETTLE);
                planned.push_back(8 * step + g);
            end
        end
        errors = 0;
        for (int n = 0; n < planned.size(); n++) begin
            if (n >= schedule.size() || schedule[n] != planned[n]) begin
                errors++;
                if (errors <= 4)
                    $display("  %s: schedule entry %0d is step %0d group %0d, step %0d group %0d expected",
                             name, n, n < schedule.size() ? schedule[n] / 8 : -1,
                             n < schedule.size() ? schedule[n] % 8 : -1,
                             planned[n] / 8, planned[n] % 8);
            end
        end
        check(schedule.size() == SWEEP_CYCLES && errors == 0,
              $sformatf("%s: sweep of %0d cycles with %0d wrong, %0d expected",
                        name, schedule.size(), errors, SWEEP_CYCLES));
        check(firing_count_errors == 0,
              $sformatf("%s: %0d firing cycles without exactly 15 enabled", name, firing_count_errors));
    endtask

    // check one calibration
    task automatic check_calibration(input string name);
        int taken, flip_errors;
        calibrate_reference();
        wait_for_cal_done(4 * SWEEP_CYCLES, taken);
        #1;
        $display("%s: cal_done after %0d cycles, sweep %0d, assignment %0d, ties %0d",
                 name, taken, schedule.size(), assign_cycles, reference_ties);
        check(cal_done, {name, ": calibration completes"});
        check_schedule(name);
        check(assign_cycles <= 32, $sformatf("%s: assignment takes %0d cycles", name, assign_cycles));
        check(select_errors == 0, {name, ": tap selects are one-hot while the DAC is selected"});

        flip_errors = 0;
        for (int i = 0; i < COMPARATORS; i++) begin
            bit match;
            if (reference_flip[i] > LAST_STEP)
                match = !dut.engine.flipped[i];
            else
                match = dut.engine.flipped[i] && dut.engine.flip_step[i] == reference_flip[i];
            if (!match) begin
                flip_errors++;
                if (flip_errors <= 4)
                    $display("  %s: comparator %0d recorded flip %0d (flipped %0b), reference %0d",
                             name, i, dut.engine.flip_step[i], dut.engine.flipped[i], reference_flip[i]);
            end
        end
        check(flip_errors == 0, $sformatf("%s: %0d flip steps wrong", name, flip_errors));

        for (int k = 0; k < 15; k++) begin
            check(dut.engine.chosen_valid[k] == reference_valid[k] &&
                  (!reference_valid[k] || dut.engine.chosen[k] == reference_index[k]),
                  $sformatf("%s: threshold %0d picks %0d (valid %0b), reference %0d (valid %0b)",
                            name, k + 1, dut.engine.chosen[k], dut.engine.chosen_valid[k],
                            reference_index[k], reference_valid[k]));
        end
        check(en == reference_mask && !cal,
              $sformatf("%s: enables %h, reference %h", name, en, reference_mask));
    endtask

    // check conversion against the reference selection
    // Icarus cannot pass queues to tasks, so the levels and their codes live here.
    real levels [$];
    int  expected [$];
    int  wanted [$];

    task automatic check_levels(input string name);
        int errors;
        errors = 0;
        wanted = {};
        for (int n = 0; n < levels.size() + 3; n++) begin
            @(negedge clk);
            if (n < levels.size()) vin = levels[n];
            @(posedge clk);
            #0.5;
            if (n < levels.size()) wanted.push_back(expected.size() > 0 ? expected[n] : model_code(levels[n]));
            // code from the sampling edge three edges back
            if (n >= 3) begin
                int value;
                value = wanted.pop_front();
                if (code !== 4'(value)) begin
                    errors++;
                    if (errors <= 4)
                        $display("  %s: sample %0d at %.4f V gave code %0d, %0d expected",
                                 name, n - 3, levels[n - 3], code, value);
                end
            end
        end
        check(errors == 0, $sformatf("%s: %0d of %0d codes wrong", name, errors, levels.size()));
    endtask

    task automatic check_conversion(input string name, input bit ideal);
        int previous, reversals;

        // random levels, one a cycle, check the three-cycle latency
        levels = {};
        for (int n = 0; n < 40; n++)
            levels.push_back(0.55 + (next_random() % 500) * 0.001);
        expected = {};
        check_levels({name, " random"});

        // ramp of 32 half-LSB steps
        levels = {};
        for (int n = 0; n < 32; n++)
            levels.push_back(0.60625 + n * 0.0125);
        if (ideal)
            for (int n = 0; n < 32; n++) expected.push_back(n / 2);
        check_levels({name, " ramp"});
        previous = 0;
        reversals = 0;
        for (int n = 0; n < 32; n++) begin
            if (model_code(levels[n]) < previous) reversals++;
            previous = model_code(levels[n]);
        end
        check(reversals == 0, $sformatf("%s: ramp has %0d reversals", name, reversals));

        // code centres
        levels = {};
        expected = {};
        for (int k = 0; k < 16; k++) begin
            levels.push_back(0.6125 + k * 0.025);
            if (ideal) expected.push_back(k);
        end
        check_levels({name, " centres"});
    endtask

    task automatic pulse_recal();
        @(negedge clk);
        recal = 1'b1;
        cycles(3);
        @(negedge clk);
        recal = 1'b0;
        clear_counters();
    endtask

    // saturation of the encoder on its own
    logic [44:0] saturation_d = '0;
    logic [3:0]  saturation_code;

    alnflash_encoder saturation_encoder (
        .clk(clk),
        .reset_n(por_n),
        .restart(1'b0),
        .d(saturation_d),
        .selection({45{1'b1}}),
        .enable(1'b1),
        .code(saturation_code)
    );

    task automatic check_saturation();
        int errors;
        errors = 0;
        for (int count = 0; count <= COMPARATORS; count += 3) begin
            @(negedge clk);
            saturation_d = '0;
            for (int i = 0; i < count; i++) saturation_d[(i * 7) % COMPARATORS] = 1'b1;
            cycles(3);
            #0.5;
            if (saturation_code !== 4'(count > 15 ? 15 : count)) begin
                errors++;
                $display("  %0d decisions gave code %0d", count, saturation_code);
            end
        end
        check(errors == 0, "encoder saturates at 15");
    endtask

    // scramble every register of the engine and encoder
    // Icarus forces from whole variables only, so the random values are drawn into these.
    logic [2:0] scrambled_state;
    logic [31:0] scrambled_wait_count;
    logic [1:0] scrambled_settle_count;
    logic [1:0] scrambled_group;
    logic [6:0] scrambled_step;
    logic [1:0] scrambled_phase;
    logic [4:0] scrambled_slot;
    logic [2:0] scrambled_flush_count;
    logic [0:0] scrambled_tag_fire;
    logic [1:0] scrambled_tag_group;
    logic [6:0] scrambled_tag_step;
    logic [0:0] scrambled_cal_done;
    logic [44:0] scrambled_flipped;
    logic [44:0] scrambled_used;
    logic [14:0] scrambled_chosen_valid;
    logic [44:0] scrambled_en;
    logic [44:0] scrambled_captured;
    logic [3:0] scrambled_code;

    task automatic scramble();
        scrambled_state = {next_random(), next_random()};
        scrambled_wait_count = {next_random(), next_random()};
        scrambled_settle_count = {next_random(), next_random()};
        scrambled_group = {next_random(), next_random()};
        scrambled_step = {next_random(), next_random()};
        scrambled_phase = {next_random(), next_random()};
        scrambled_slot = {next_random(), next_random()};
        scrambled_flush_count = {next_random(), next_random()};
        scrambled_tag_fire = {next_random(), next_random()};
        scrambled_tag_group = {next_random(), next_random()};
        scrambled_tag_step = {next_random(), next_random()};
        scrambled_cal_done = {next_random(), next_random()};
        scrambled_flipped = {next_random(), next_random()};
        scrambled_used = {next_random(), next_random()};
        scrambled_chosen_valid = {next_random(), next_random()};
        scrambled_en = {next_random(), next_random()};
        scrambled_captured = {next_random(), next_random()};
        scrambled_code = {next_random(), next_random()};
        force dut.engine.state = scrambled_state;
        force dut.engine.wait_count = scrambled_wait_count;
        force dut.engine.settle_count = scrambled_settle_count;
        force dut.engine.group = scrambled_group;
        force dut.engine.step = scrambled_step;
        force dut.engine.phase = scrambled_phase;
        force dut.engine.slot = scrambled_slot;
        force dut.engine.flush_count = scrambled_flush_count;
        force dut.engine.tag_fire = scrambled_tag_fire;
        force dut.engine.tag_group = scrambled_tag_group;
        force dut.engine.tag_step = scrambled_tag_step;
        force dut.engine.cal_done = scrambled_cal_done;
        force dut.engine.flipped = scrambled_flipped;
        force dut.engine.used = scrambled_used;
        force dut.engine.chosen_valid = scrambled_chosen_valid;
        force dut.engine.en = scrambled_en;
        force dut.encoder.captured = scrambled_captured;
        force dut.encoder.code = scrambled_code;
        force dut.recal_sync = 2'b00;
        #1;
        release dut.engine.state;
        release dut.engine.wait_count;
        release dut.engine.settle_count;
        release dut.engine.group;
        release dut.engine.step;
        release dut.engine.phase;
        release dut.engine.slot;
        release dut.engine.flush_count;
        release dut.engine.tag_fire;
        release dut.engine.tag_group;
        release dut.engine.tag_step;
        release dut.engine.cal_done;
        release dut.engine.flipped;
        release dut.engine.used;
        release dut.engine.chosen_valid;
        release dut.engine.en;
        release dut.encoder.captured;
        release dut.encoder.code;
        release dut.recal_sync;

        // Array elements cannot be forced, so they are written once.
        for (int i = 0; i < COMPARATORS; i++) dut.engine.flip_step[i] = next_random();
        for (int k = 0; k < 15; k++) dut.engine.chosen[k] = next_random();
        for (int part = 0; part < 3; part++) dut.encoder.partial[part] = next_random();
    endtask

    // count cycles from reset release to the first DAC select
    task automatic cycles_to_sweep(input int limit, output int taken);
        taken = 0;
        while (!cal && taken < limit) begin
            @(posedge clk);
            taken++;
        end
    endtask

    initial begin
        int taken;

        $display("alnflash logic testbench: WAIT_CYCLES %0d, STEP_CYCLES %0d", WAIT_CYCLES, STEP_CYCLES);
        por_n = 1'b1;
        draw_trips(2.0);

        // power up from scrambled registers
        $display("power-up from scrambled registers, recal low");
        force dut.reset_sync = 2'b11;
        scramble();
        release dut.reset_sync;
        cycles(3);
        @(negedge clk);
        por_n = 1'b0;
        #1;
        check(en == '0 && code == 4'd0 && !cal_done && !cal, "power-on reset clears the outputs");
        cycles(2);
        @(negedge clk);
        clear_counters();
        por_n = 1'b1;
        cycles_to_sweep(WAIT_CYCLES + 10, taken);
        $display("first DAC select %0d cycles after the power-on reset", taken);
        check(taken >= WAIT_CYCLES && taken <= WAIT_CYCLES + 4,
              $sformatf("power-up waits %0d cycles, %0d expected", taken, WAIT_CYCLES));
        check_calibration("power-up, ideal draw");

        // Edges are counted from the one at which the synchronised reset rises, and a
        // firing edge is the rising edge at which a group fires.
        $display("schedule: first settle edge %0d, first firing edges %0d %0d %0d, last firing edge %0d",
                 first_settle_edge, first_fire_edge[0], first_fire_edge[1], first_fire_edge[2],
                 last_fire_edge);
        $display("schedule: cal_done rises at edge %0d, code first updated at edge %0d",
                 done_edge, first_code_edge);
        check(first_settle_edge == WAIT_CYCLES + 1 &&
              first_fire_edge[0] == WAIT_CYCLES + 4 + STEP_CYCLES &&
              first_fire_edge[1] == first_fire_edge[0] + GROUP_CYCLES &&
              first_fire_edge[2] == first_fire_edge[1] + GROUP_CYCLES &&
              last_fire_edge == WAIT_CYCLES + SWEEP_CYCLES,
              "power-up schedule lands on its edges");
        check_conversion("power-up, ideal draw", 1);

        if (FULL_SUITE) begin
            // seeded draws
            for (int draw = 0; draw < 3; draw++) begin
                draw_trips(7.5);
                $display("draw %0d, sigma 7.5 mV", draw);
                pulse_recal();
                cycles_to_sweep(10, taken);
                check(taken <= 4, $sformatf("recal starts the sweep after %0d cycles", taken));
                check_calibration($sformatf("draw %0d", draw));
                check_conversion($sformatf("draw %0d", draw), 0);
            end

            // ties of the design review
            draw_ties();
            $display("tie draw");
            pulse_recal();
            check_calibration("tie draw");
            check(reference_ties >= 4, $sformatf("tie draw contains %0d ties", reference_ties));
            check(dut.engine.chosen[0] == 1, "tie at threshold 1 goes to comparator 1, not 2");
            check(dut.engine.chosen[2] == 7, "tie at threshold 3 goes to comparator 7, not 8");
            check(dut.engine.chosen[3] == 11 && dut.engine.chosen[4] == 12,
                  "tie at threshold 5 skips the used comparator 11 for comparator 12");
            check(dut.engine.chosen[10] == 30 && dut.engine.chosen[11] == 31,
                  "tie at threshold 12 goes to comparator 31, not 34");
            check_conversion("tie draw", 0);

            // invalid comparators
            draw_trips(7.5);
            trip[0] = 0.54;
            trip[7] = step_level(LAST_STEP) + 0.0001;
            trip[22] = step_level(FIRST_STEP) - 0.0001;
            $display("draw with comparators flipping at the first step and one never");
            pulse_recal();
            check_calibration("invalid draw");
            check(!en[0] && !en[7] && !en[22], "invalid comparators stay off");
            check(dut.engine.flipped[0] && dut.engine.flip_step[0] == FIRST_STEP && !dut.engine.flipped[7] &&
                  dut.engine.flipped[22] && dut.engine.flip_step[22] == FIRST_STEP,
                  "first-step and never-flipping comparators are recorded as such");
            check_conversion("invalid draw", 0);

            // too few valid comparators
            // Comparator 1 flips at the first step, and no threshold may take it even with none left.
            for (int i = 0; i < COMPARATORS; i++) trip[i] = (i % 4 == 0) ? 0.6 + i * 0.009 : 1.2;
            trip[1] = 0.54;
            $display("draw with 12 valid comparators");
            pulse_recal();
            check_calibration("sparse draw");
            check($countones(en) == 12, $sformatf("sparse draw enables %0d comparators", $countones(en)));

            // recal in the middle of a sweep
            draw_trips(6.0);
            $display("recal during the sweep");
            pulse_recal();
            cycles(200);
            check(!cal_done && cal, "sweep is running");
            pulse_recal();
            check_calibration("restarted sweep");

            // recal in the middle of conversion
            $display("recal during conversion");
            levels = {};
            expected = {};
            for (int n = 0; n < 8; n++) levels.push_back(0.9);
            check_levels("before recal");
            check(code != 4'd0, "conversion is running");
            draw_trips(7.5);
            @(negedge clk);
            recal = 1'b1;
            cycles(3);
            #0.5;
            check(!cal_done && code == 4'd0 && en == '0 && !cal, "recal clears cal_done, code and the controls");
            @(negedge clk);
            recal = 1'b0;
            clear_counters();
            check_calibration("after recal in conversion");
            check_conversion("after recal in conversion", 0);

            // unused states
            for (int variant = 0; variant < 3; variant++) begin
                $display("unused state %0d", variant);
                clear_counters();
                @(posedge clk);
                #0.1;
                case (variant)
                    0: force dut.engine.state = 3'd6;
                    1: force dut.engine.state = 3'd7;
                    default: force dut.engine.group = 2'd3;
                endcase
                @(posedge clk);
                #0.1;
                release dut.engine.state;
                release dut.engine.group;
                #0.5;
                check(!cal_done && code == 4'd0, "unused state clears cal_done and code at once");
                cycles(3);
                check(cal, "unused state restarts calibration");
                check_calibration($sformatf("after unused state %0d", variant));
                check_conversion($sformatf("after unused state %0d", variant), 0);
            end

            // scrambled registers with the reset released and recal low
            for (int trial = 0; trial < 8; trial++) begin
                int limit;
                // Forced enables stand until the next falling edge, so they are not counted.
                @(negedge clk);
                #0.1;
                clear_counters();
                watch_enables = 0;
                scramble();
                @(negedge clk);
                #0.1;
                watch_enables = 1;
                limit = 2 * WAIT_CYCLES + 4 * SWEEP_CYCLES;
                wait_for_cal_done(limit, taken);
                cycles(4);
                #0.5;
                // Icarus reads $isunknown of a concatenation wider than 64 bits as 1, so each
                // output is tested on its own.
                check(cal_done && $countones(en) <= 15 && !$isunknown(en) && !$isunknown(s) &&
                      !$isunknown(q) && !$isunknown(cal) && !$isunknown(code),
                      $sformatf("scrambled trial %0d: cal_done %0b after %0d cycles, %0d enabled",
                                trial, cal_done, taken, $countones(en)));
            end
            $display("scrambled registers: %0d cycles with more than 15 enabled in conversion",
                     wide_enable_errors);
            check(wide_enable_errors == 0, "never more than 15 enabled outside calibration");

            // saturation
            $display("encoder saturation");
            check_saturation();
        end

        check(control_edge_errors == 0,
              $sformatf("controls change only on falling edges (%0d violations)", control_edge_errors));
        check(early_code_errors == 0,
              $sformatf("code stays 0 until cal_done (%0d violations)", early_code_errors));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "alnflash logic testbench failed");
        $finish;
    end

endmodule
