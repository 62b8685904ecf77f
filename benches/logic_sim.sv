// Self-checking testbench of sar_logic inside the real-number model
`timescale 1ns / 1ps

module logic_sim;

    // The clock sits on the model's 1 ps grid, so its period is 14.286 ns (69.99 MHz).
    localparam real HalfPeriod = 7.143;
    localparam real MarginLsb = 0.05;
    localparam real MarginNs = 0.05;
    localparam real OverRange = 1.5;
    localparam int ReportLimit = 20;
    localparam int Attempts = 10000;

    logic       clk;
    logic       rst_n;
    real        vinp;
    real        vinn;
    logic [9:0] data;
    logic       valid;
    logic       decision;

    sar_adc_model dut (
        .clk, .rst_n, .vinp, .vinn, .slope(0.0), .curvature(0.0), .data, .valid, .decision
    );

    // run options
    string  parameters;
    integer target;
    integer seed;
    integer resets;
    bit     late_inputs;

    // figures of the parameter file
    real vref;
    real lsb;
    real attenuation;
    real t1mv;
    real tau;
    real read_deadline;
    real cut_deadline;

    // results
    integer failures;
    integer reported;
    integer conversions;
    integer late_decisions;
    integer cut_decisions;
    integer changed_codes;
    integer wrong_codes;

    // conversion in flight
    integer edge_count;
    integer cycle;
    bit     converting;
    bit     expect_valid;
    real    fall_time;
    real    pending_difference;
    real    held_difference;
    integer expected_code;
    integer expected_read_late;
    integer expected_cut_late;
    integer seen_read_late;
    integer cut_at_start;
    bit     held_clear;
    integer inputs_drawn;
    bit     stopping;

    task automatic fail(input string message);
        failures++;
        if (reported < ReportLimit) $display("FAIL at %0.3f ns: %s", $realtime, message);
        reported++;
    endtask

    // own reader of the parameter file
    // the model's own reader of the parameter file
    function automatic real figure(input string name);
        return model_parameters::lookup(name);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // The reference assumes an exact converter, so anything else in the file stops the run.
    task automatic require_ideal;
        integer option;
        real unit;
        real array;

        if (!$value$plusargs("noise=%d", option) || option != 0)
            $fatal(1, "logic_sim: the reference needs +noise=0");
        if ($value$plusargs("mismatch_seed=%d", option))
            $fatal(1, "logic_sim: the reference needs the model without mismatch");
        if (figure("sampler_offset_v") != 0.0 || figure("sampler_r1_v") != 0.0 || figure("sampler_r2_v") != 0.0
                || figure("sampler_r3_v") != 0.0 || figure("sampler_c1_v") != 0.0 || figure("sampler_c1r1_v") != 0.0
                || figure("sampler_c1r2_v") != 0.0
                || figure("comparator_threshold_v") != 0.0)
            $fatal(1, "logic_sim: %s is not ideal in its sampler or comparator threshold", parameters);

        unit = figure("cap_0");
        array = figure("cap_dummy");
        if (magnitude(array - unit) > 1e-6 * unit)
            $fatal(1, "logic_sim: the dummy is not one unit");
        for (int position = 0; position < 10; position++) begin
            real capacitance;
            capacitance = figure($sformatf("cap_%0d", position));
            if (magnitude(capacitance - unit * (1 << position)) > 1e-6 * unit * (1 << position))
                $fatal(1, "logic_sim: cap_%0d is not binary", position);
            array += capacitance;
        end
        attenuation = array / (array + figure("top_parasitic_f"));
    endtask

    // successive approximation with the comparator's decision-time law
    // A decision later than the falling edge reads 1 (R11), and one later still is also cut
    // short by reset_b falling, which the comparator counts. Clears clear when a decision or a
    // deadline lies within the margins, so that the caller draws another input.
    task automatic predict(input real difference, output integer code, output integer read_late,
                           output integer cut_late, output bit clear);
        integer trial_code;
        real distance;
        real strength;
        real decision_time;

        clear = 1;
        code = 0;
        read_late = 0;
        cut_late = 0;
        for (int position = 9; position >= 0; position--) begin
            trial_code = code + (1 << position);
            distance = difference - (trial_code - 512) * lsb;
            strength = attenuation * magnitude(distance);
            decision_time = (strength > 0.0) ? t1mv + tau * $ln(1.0e-3 / strength) : 1.0e9;
            if (magnitude(decision_time - read_deadline) < MarginNs
                    || magnitude(decision_time - cut_deadline) < MarginNs)
                clear = 0;
            if (decision_time > read_deadline) begin
                read_late++;
                if (decision_time > cut_deadline) cut_late++;
                code = trial_code;
            end else begin
                if (magnitude(distance) < MarginLsb * lsb) clear = 0;
                if (distance > 0.0) code = trial_code;
            end
        end
    endtask

    function automatic integer ideal_code(input real difference);
        real steps;
        steps = $floor(difference / lsb) + 512.0;
        if (steps < 0.0) return 0;
        if (steps > 1023.0) return 1023;
        return integer'(steps);
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(seed, 0, 1 << 30) / real'(1 << 30);
    endfunction

    // input choice
    // The first inputs sit at both ends of the range and just beyond. Then the plain run
    // draws 85% inside the range and 15% up to 1.5 full scales; the late run puts 75% of
    // its inputs near a trial level of a random bit, within 1.6 read windows.
    function automatic real candidate(input integer index);
        integer position;
        integer level;
        real window;
        real side;

        case (index)
            0: return -768.3 * lsb;
            1: return -512.5 * lsb;
            2: return -511.6 * lsb;
            3: return -510.4 * lsb;
            4: return -256.5 * lsb;
            5: return -0.5 * lsb;
            6: return 0.5 * lsb;
            7: return 255.5 * lsb;
            8: return 510.5 * lsb;
            9: return 511.5 * lsb;
            10: return 512.5 * lsb;
            11: return 768.3 * lsb;
            default: ;
        endcase

        if (late_inputs && uniform(0.0, 1.0) < 0.75) begin
            position = $dist_uniform(seed, 0, 9);
            level = ($dist_uniform(seed, 0, (1 << (9 - position)) - 1) << (position + 1)) + (1 << position);
            window = 1.0e-3 * $exp(-(read_deadline - t1mv) / tau) / attenuation;
            return (level - 512) * lsb + uniform(-1.6, 1.6) * window;
        end

        if (uniform(0.0, 1.0) < 0.85) return uniform(-512.0, 512.0) * lsb;
        side = (uniform(0.0, 1.0) < 0.5) ? -1.0 : 1.0;
        return side * uniform(512.0, 512.0 * OverRange) * lsb;
    endfunction

    task automatic next_input;
        integer code;
        integer read_late;
        integer cut_late;
        real difference;
        bit clear;
        int attempt;

        for (attempt = 0; attempt < Attempts; attempt++) begin
            difference = candidate(inputs_drawn);
            predict(difference, code, read_late, cut_late, clear);
            if (clear) break;
        end
        if (attempt == Attempts) $fatal(1, "logic_sim: no input clear of the margins");
        inputs_drawn++;
        pending_difference = difference;
        vinp = vref / 2.0 + difference / 2.0;
        vinn = vref / 2.0 - difference / 2.0;
    endtask

    // conversion tracking
    // After reset the cycle count restarts: falling edge 1 starts tracking, edge 5 holds the
    // input, edges 6 to 15 take bits 9 to 0 and edge 15 is the first valid one.
    always @(negedge clk) begin
        fall_time = $realtime;
        if (rst_n === 1'b1) begin
            edge_count++;
            cycle = (edge_count + 11) % 14;

            if (converting && cycle >= 3 && dut.latch.q === 1'b1 && dut.latch.qb === 1'b1)
                seen_read_late++;

            expect_valid = (cycle == 12 && edge_count >= 15);
            if (cycle == 12 && !expect_valid && converting) fail("conversion bookkeeping lost");

            if (cycle == 2) begin
                held_difference = pending_difference;
                predict(held_difference, expected_code, expected_read_late, expected_cut_late, held_clear);
                if (!held_clear) fail("held input inside a margin");
                if (expected_read_late == 0 && expected_code != ideal_code(held_difference))
                    fail($sformatf("reference %0d against floor %0d", expected_code, ideal_code(held_difference)));
                seen_read_late = 0;
                cut_at_start = dut.comparator.cut_short;
                converting = 1;
            end

            // after reset_b has fallen from the last bit cycle
            #1;
            if (cycle == 12) begin
                if (expect_valid) check_conversion();
                converting = 0;
                if (!stopping) next_input();
            end
        end
    end

    task automatic check_conversion;
        integer cut_seen;

        cut_seen = dut.comparator.cut_short - cut_at_start;
        if (data !== expected_code[9:0]) begin
            wrong_codes++;
            fail($sformatf("input %0.4f LSB gave %0d, expected %0d", held_difference / lsb, data, expected_code));
        end
        if (seen_read_late != expected_read_late)
            fail($sformatf("input %0.4f LSB: %0d decisions late at the falling edge, expected %0d",
                           held_difference / lsb, seen_read_late, expected_read_late));
        if (cut_seen != expected_cut_late)
            fail($sformatf("input %0.4f LSB: %0d decisions cut short by reset_b, expected %0d",
                           held_difference / lsb, cut_seen, expected_cut_late));
        if (expected_code != ideal_code(held_difference)) changed_codes++;
        late_decisions += seen_read_late;
        cut_decisions += cut_seen;
        conversions++;
    endtask

    // valid is high for the whole cycle after edge 12 of a complete conversion, low otherwise
    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            if (valid !== 1'b0) fail("valid not low in reset");
            if (data !== 10'd0) fail("data not cleared in reset");
        end else if (valid !== expect_valid) begin
            fail($sformatf("valid is %b, expected %b, cycle %0d of edge %0d", valid, expect_valid, cycle, edge_count));
        end
    end

    // valid and data may only move at the falling edge that ends a conversion, or in reset
    always @(valid) begin
        if (rst_n === 1'b1 && $realtime != fall_time) fail("valid moved away from a falling edge");
    end

    always @(data) begin
        if (rst_n === 1'b1 && !($realtime == fall_time && expect_valid))
            fail($sformatf("data moved to %0d outside the end of a conversion", data));
    end

    // clock
    initial begin
        clk = 1'b0;
        forever #(HalfPeriod) clk = ~clk;
    end

    // Reset is asserted and released 3 ns after a rising edge, clear of every check.
    task automatic reset_for(input integer cycles);
        rst_n = 1'b0;
        converting = 0;
        expect_valid = 0;
        edge_count = 0;
        repeat (cycles) @(posedge clk);
        #3;
        rst_n = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "logic_sim: no +parameters=FILE given");
        if (!$value$plusargs("conversions=%d", target)) target = 2000;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("resets=%d", resets)) resets = 4;
        late_inputs = $test$plusargs("late_inputs");

        require_ideal();
        vref = figure("vref_v");
        lsb = 2.0 * vref / 1024.0;
        t1mv = figure("decision_t1mv_s") * 1e9;
        tau = figure("decision_tau_s") * 1e9;
        read_deadline = HalfPeriod - figure("reset_delay_s") * 1e9;
        cut_deadline = read_deadline + figure("release_delay_s") * 1e9;
        $display("late at the falling edge within %0.4f LSB of a trial level, cut short within %0.4f LSB",
                 1.0e-3 * $exp(-(read_deadline - t1mv) / tau) / attenuation / lsb,
                 1.0e-3 * $exp(-(cut_deadline - t1mv) / tau) / attenuation / lsb);

        failures = 0;
        reported = 0;
        conversions = 0;
        late_decisions = 0;
        cut_decisions = 0;
        changed_codes = 0;
        wrong_codes = 0;
        inputs_drawn = 0;
        stopping = 0;
        edge_count = 0;
        cycle = 0;
        fall_time = -1.0;
        vinp = vref / 2.0;
        vinn = vref / 2.0;

        // start from reset, then reset again mid-conversion after every share of the run
        rst_n = 1'b1;
        #1;
        reset_for(2);
        for (int count = 1; count <= resets; count++) begin
            wait (conversions >= target * count / (resets + 1));
            repeat ($dist_uniform(seed, 1, 13)) @(posedge clk);
            #3;
            reset_for($dist_uniform(seed, 1, 3));
        end
        wait (conversions >= target);
        stopping = 1;
        repeat (3) @(posedge clk);
        report();
    end

    task automatic report;
        if (late_inputs && late_decisions == 0) fail("no late decision occurred");
        $display("wrong codes: %0d, codes moved by late decisions: %0d, decisions cut short by reset_b: %0d",
                 wrong_codes, changed_codes, cut_decisions);
        $display("failures = %0d", failures);
        $display("conversions = %0d", conversions);
        $display("late_decisions = %0d", late_decisions);
        $finish;
    endtask

    // A stalled converter ends the run at twice its length, as a failure.
    initial begin
        #1;
        #(2.0 * (target + 10) * 28.0 * HalfPeriod);
        fail($sformatf("time-out with %0d conversions", conversions));
        report();
    end

endmodule
