// alnflash logic testbench

`timescale 1ns / 1ps

module alnflash_logic_tb;

    parameter int WAIT_CYCLES = 16;
    parameter int SETTLE = 2;
    parameter bit FULL_SUITE = 1;

    localparam real PERIOD = 5.0;
    localparam real VREFN = 0.55;
    localparam real QUARTER = 0.00625;
    localparam int SWEEP_CYCLES = 4 * 81 * SETTLE;

    logic        clk = 1'b0;
    logic        por_n = 1'b0;
    logic        recal = 1'b0;
    logic [56:0] d = '0;
    logic [56:0] en;
    logic [20:0] s;
    logic [3:0]  q;
    logic        cal;
    logic [3:0]  code;
    logic        cal_done;

    alnflash_logic #(
        .SETTLE(SETTLE),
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
    real trip [57];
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
            return 0;
        return 4 * tile - 3 + quarter;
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
        for (int i = 0; i < 57; i++)
            if (en[i]) d[i] <= #1.5 (bus > trip[i]);
    end

    // watch the control timing and the code gate
    int control_edge_errors = 0;
    int early_code_errors = 0;
    int sweep_cycles = 0;
    int assign_cycles = 0;
    int fires [4] = '{0, 0, 0, 0};
    int fire_mask_errors = 0;

    always @(en or s or q or cal)
        if (por_n && clk !== 1'b0) control_edge_errors++;

    always @(posedge clk) begin
        #0.5;
        if (!cal_done && code !== 4'd0) early_code_errors++;
        if (dut.engine.state == dut.engine.SWEEPING) sweep_cycles++;
        if (dut.engine.state == dut.engine.ASSIGNING) assign_cycles++;
    end

    always @(negedge clk) begin
        #0.1;
        if (cal && en != '0) begin
            int group;
            group = -1;
            for (int g = 0; g < 4; g++) begin
                logic [56:0] mask;
                for (int i = 0; i < 57; i++) mask[i] = (i % 4 == g);
                if (en == mask) group = g;
            end
            if (group < 0) fire_mask_errors++;
            else fires[group]++;
        end
    end

    // reference calibration
    int  reference_index [15];
    bit  reference_valid [15];
    int  reference_ties;
    logic [56:0] reference_mask;

    task automatic calibrate_reference();
        int flip [57];
        bit usable [57];
        bit used [57];
        reference_ties = 0;
        reference_mask = '0;
        for (int i = 0; i < 57; i++) begin
            flip[i] = 81;
            for (int step = 0; step <= 80; step++)
                if (step_level(step) > trip[i]) begin
                    flip[i] = step;
                    break;
                end
            usable[i] = flip[i] >= 1 && flip[i] <= 80;
            used[i] = 0;
        end
        for (int k = 1; k <= 15; k++) begin
            int best, best_cost, cost;
            best = -1;
            best_cost = 0;
            for (int i = 0; i < 57; i++) begin
                if (!usable[i] || used[i]) continue;
                cost = 2 * flip[i] - 8 * k - 17;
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
        for (int i = 0; i < 57; i++)
            if (reference_mask[i] && level > trip[i]) count++;
        return count > 15 ? 15 : count;
    endfunction

    // draw trips
    int seed = 20261219;

    task automatic draw_trips(input real sigma_mv);
        for (int i = 0; i < 57; i++) begin
            int offset_uv;
            offset_uv = $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0));
            trip[i] = VREFN + 0.025 * (i / 3 + 1) + offset_uv * 1.0e-6;
        end
    endtask

    function automatic logic [31:0] next_random();
        return $random(seed);
    endfunction

    // Trips sit 2 mV below a quarter tap, so every flip step is known exactly.
    function automatic real trip_for_flip(input int step);
        return step_level(step) - 0.002;
    endfunction

    task automatic draw_ties();
        draw_trips(7.5);
        for (int i = 0; i < 57; i++) begin
            int step;
            step = $rtoi((trip[i] - VREFN) / QUARTER + 0.5);
            trip[i] = trip_for_flip(step);
        end
        // threshold 1 is at steps 12 and 13: the higher index has the lower step
        trip[2] = trip_for_flip(13);
        trip[5] = trip_for_flip(12);
        // threshold 3 is at steps 20 and 21: the lower index has the lower step
        trip[9] = trip_for_flip(20);
        trip[14] = trip_for_flip(21);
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
        sweep_cycles = 0;
        assign_cycles = 0;
        fires = '{0, 0, 0, 0};
        fire_mask_errors = 0;
        select_errors = 0;
    endtask

    // check one calibration
    task automatic check_calibration(input string name);
        int taken;
        calibrate_reference();
        wait_for_cal_done(4 * SWEEP_CYCLES, taken);
        #1;
        $display("%s: cal_done after %0d cycles, sweep %0d, assignment %0d, ties %0d",
                 name, taken, sweep_cycles, assign_cycles, reference_ties);
        check(cal_done, {name, ": calibration completes"});
        check(sweep_cycles == SWEEP_CYCLES,
              $sformatf("%s: sweep takes %0d cycles, %0d expected", name, sweep_cycles, SWEEP_CYCLES));
        check(assign_cycles <= 32, $sformatf("%s: assignment takes %0d cycles", name, assign_cycles));
        check(fires[0] == 81 && fires[1] == 81 && fires[2] == 81 && fires[3] == 81,
              $sformatf("%s: group fires %0d %0d %0d %0d", name, fires[0], fires[1], fires[2], fires[3]));
        check(fire_mask_errors == 0, {name, ": every fire enables exactly one group"});
        check(select_errors == 0, {name, ": tap selects are one-hot while the DAC is selected"});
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
    logic [56:0] saturation_d = '0;
    logic [3:0]  saturation_code;

    alnflash_encoder saturation_encoder (
        .clk(clk),
        .reset_n(por_n),
        .restart(1'b0),
        .d(saturation_d),
        .selection({57{1'b1}}),
        .enable(1'b1),
        .code(saturation_code)
    );

    task automatic check_saturation();
        int errors;
        errors = 0;
        for (int count = 0; count <= 57; count += 3) begin
            @(negedge clk);
            saturation_d = '0;
            for (int i = 0; i < count; i++) saturation_d[(i * 7) % 57] = 1'b1;
            cycles(3);
            #0.5;
            if (saturation_code !== 4'(count > 15 ? 15 : count)) begin
                errors++;
                $display("  %0d decisions gave code %0d", count, saturation_code);
            end
        end
        check(errors == 0, "encoder saturates at 15");
    endtask

    // scramble every register before the power-on reset
    logic [2:0]  scramble_state;
    logic [31:0] scramble_0, scramble_1, scramble_2, scramble_3, scramble_4, scramble_5,
                 scramble_6, scramble_7;

    task automatic scramble();
        scramble_state = next_random();
        scramble_0 = next_random();
        scramble_1 = next_random();
        scramble_2 = next_random();
        scramble_3 = next_random();
        scramble_4 = next_random();
        scramble_5 = next_random();
        scramble_6 = next_random();
        scramble_7 = next_random();
        force dut.engine.state = scramble_state;
        force dut.engine.wait_count = scramble_0;
        force dut.engine.step = scramble_1;
        force dut.engine.slot = scramble_2;
        force dut.engine.flipped = {scramble_3, scramble_4};
        force dut.engine.used = {scramble_5, scramble_6};
        force dut.engine.chosen_valid = scramble_7;
        force dut.engine.cal_done = 1'b1;
        force dut.engine.en = {scramble_4, scramble_6};
        force dut.encoder.code = 4'd9;
        force dut.reset_sync = 2'b11;
        #1;
        release dut.engine.state;
        release dut.engine.wait_count;
        release dut.engine.step;
        release dut.engine.slot;
        release dut.engine.flipped;
        release dut.engine.used;
        release dut.engine.chosen_valid;
        release dut.engine.cal_done;
        release dut.engine.en;
        release dut.encoder.code;
        release dut.reset_sync;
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

        $display("alnflash logic testbench: WAIT_CYCLES %0d, SETTLE %0d", WAIT_CYCLES, SETTLE);
        por_n = 1'b1;
        draw_trips(2.0);

        // power up from scrambled registers
        $display("power-up from scrambled registers, recal low");
        scramble();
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

            // tie draw
            draw_ties();
            $display("tie draw");
            pulse_recal();
            check_calibration("tie draw");
            check(reference_ties > 0, "tie draw contains ties");
            check(dut.engine.chosen[0] == 2, "tie at threshold 1 goes to comparator 2");
            check(dut.engine.chosen[2] == 9, "tie at threshold 3 goes to comparator 9");
            check_conversion("tie draw", 0);

            // invalid comparators
            draw_trips(7.5);
            trip[0] = 0.54;
            trip[7] = 1.06;
            $display("draw with one comparator flipping at step 0 and one never");
            pulse_recal();
            check_calibration("invalid draw");
            check(!en[0] && !en[7], "invalid comparators stay off");
            check(dut.engine.flipped[0] && dut.engine.flip_step[0] == 0 && !dut.engine.flipped[7],
                  "step-0 and never-flipping comparators are recorded as such");
            check_conversion("invalid draw", 0);

            // too few valid comparators
            for (int i = 0; i < 57; i++) trip[i] = (i % 5 == 0) ? 0.6 + i * 0.007 : 1.2;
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

            // unused state
            $display("unused state");
            clear_counters();
            force dut.engine.state = 3'd6;
            @(posedge clk);
            #0.1;
            release dut.engine.state;
            cycles(3);
            check(!cal_done && cal, "unused state restarts calibration");
            check_calibration("after unused state");
            check_conversion("after unused state", 0);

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
