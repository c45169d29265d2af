// Trim controller around the receiver model
`timescale 1ns / 1ps

module tb_trim_model;

    localparam real PERIOD_NS   = 100.0;
    localparam real WINDOW_NS   = 50.0;
    localparam real ROUNDING_V  = 1.0e-9;
    localparam int  TIE_LIMIT   = 4;
    localparam int  TIMEOUT     = 40;
    localparam int  SENSE_COUNT = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       gain_low = 1'b0;
    logic [9:0] fuse_code = 10'd0;
    logic [9:0] fuse_code_low = 10'd0;
    logic       fuse_valid = 1'b0;
    logic       cmp;
    logic [9:0] code;
    logic       sense;
    logic       done;

    int checks = 0;
    int failures = 0;

    rx_trim_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cmp(cmp),
        .gain_low(gain_low),
        .fuse_code(fuse_code),
        .fuse_code_low(fuse_code_low),
        .fuse_valid(fuse_valid),
        .code(code),
        .sense(sense),
        .done(done)
    );

    rhotik_rx model (
        .clk(clk),
        .sense(sense),
        .gain_low(gain_low),
        .code(code),
        .cmp(cmp)
    );

    // Clock at 10 MHz, falling high_ns after each rising edge
    // +decision_ns=N moves the comparator's decision closer to the code change, to show that the
    // bench sees a decision taken before the comparator input has settled.
    int high_ns = int'(WINDOW_NS);

    /* verilator lint_off ZERODLY */
    initial begin
        if ($value$plusargs("decision_ns=%d", high_ns))
            $display("comparator decides %0d ns after the code changes", high_ns);
        #(PERIOD_NS / 2.0);
        forever begin
            clk = 1'b1;
            #(high_ns);
            clk = 1'b0;
            #(PERIOD_NS - real'(high_ns));
        end
    end
    /* verilator lint_on ZERODLY */

    // Comparator input left behind when sense falls
    // The model holds its comparator input from the moment sense falls, and the next sign decision
    // settles from there. A normal trim leaves it within one step of the final code's output. After
    // an aborted trim its value is unknown, and the caller widens held_spread_v.
    real held_v = 0.0;
    real held_spread_v = 0.0;
    bit  tracking = 1'b0;

    always @(negedge sense)
        if (tracking) begin
            read_level(code, held_v);
            held_v = held_v - model.comparator_offset_v;
            held_spread_v = 2.0 * largest_lsb_v();
        end

    function automatic real absolute(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real largest_lsb_v();
        real source_v, sink_v;
        source_v = model.dac_lsb_v(1'b0);
        sink_v = model.dac_lsb_v(1'b1);
        return source_v > sink_v ? source_v : sink_v;
    endfunction

    // Read the model's settled output through one process
    // Functions are inlined at every call in Verilator, and the model's output_v pulls in the whole
    // complex-valued transimpedance, so each call site would add megabytes of C++. Every reading
    // here goes through this one call.
    logic [9:0] probe_code;
    real        probe_v;
    bit         probe_pending = 1'b0;

    always @(posedge probe_pending) begin
        probe_v = model.output_v(probe_code);
        probe_pending = 1'b0;
    end

    task automatic read_level(input logic [9:0] value, output real level);
        probe_code = value;
        probe_pending = 1'b1;
        wait (!probe_pending);
        level = probe_v + model.comparator_offset_v;
    endtask

    function automatic string volts(real value);
        return $sformatf("%.4f mV", value * 1.0e3);
    endfunction

    function automatic string code_text(logic [9:0] value);
        return $sformatf("%0d/%0d", value[9], value[8:0]);
    endfunction

    // Reference search on the model's DAC lines
    // A decision whose comparator input lies closer to zero than the settling left over from the
    // previous code (the window's decay times the step, carried from step to step) is a tie, and
    // both ways are accepted. The spread starts from the held input for the sign decision.
    logic [9:0] accepted [$];
    logic       ideal_sign;
    real        tie_v;

    task automatic find_reference();
        real window_decay, period_decay;
        int  branch_count;
        window_decay = $exp(-WINDOW_NS * 1.0e-9 / model.comparator_tau_s);
        period_decay = window_decay * window_decay;
        accepted.delete();
        tie_v = 0.0;
        branch_count = 1;

        for (int branch = 0; branch < branch_count; branch++) begin
            logic [9:0] trial, result;
            logic       sign, decision;
            real        target_v, previous_v, spread_v, bound_v, input_v;
            int         ties;
            bit         known;
            ties = 0;
            sign = 1'b0;
            result = 10'd0;
            previous_v = held_v;
            spread_v = held_spread_v;

            // Try the sign at zero magnitude, then the magnitude bits from the MSB
            for (int step = 0; step < 10; step++) begin
                trial = (step == 0) ? 10'd0 : (result | (10'd1 << (9 - step)));
                read_level(trial, input_v);
                target_v = input_v - model.comparator_offset_v;
                if (step == 0)
                    spread_v = absolute(target_v - previous_v) + spread_v;
                else
                    spread_v = absolute(target_v - previous_v) + spread_v * period_decay;
                bound_v = spread_v * window_decay + ROUNDING_V;
                decision = input_v > 0.0;
                if (absolute(input_v) <= bound_v) begin
                    if (ties < TIE_LIMIT && ((branch >> ties) & 1) == 1)
                        decision = !decision;
                    ties++;
                    if (bound_v > tie_v)
                        tie_v = bound_v;
                end
                if (step == 0) begin
                    sign = decision;
                    result = {sign, 9'd0};
                end else if (decision == sign) begin
                    result = trial;
                end
                previous_v = target_v;
            end

            // Keep each distinct result once
            if (branch == 0)
                ideal_sign = result[9];
            if (ties > TIE_LIMIT)
                ties = TIE_LIMIT;
            if ((1 << ties) > branch_count)
                branch_count = 1 << ties;
            known = 1'b0;
            foreach (accepted[index])
                if (accepted[index] == result)
                    known = 1'b1;
            if (!known)
                accepted.push_back(result);
        end
    endtask

    function automatic bit is_accepted(logic [9:0] value);
        foreach (accepted[index])
            if (accepted[index] == value)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic string accepted_text();
        string text;
        text = code_text(accepted[0]);
        for (int index = 1; index < accepted.size(); index++)
            text = {text, " or ", code_text(accepted[index])};
        return text;
    endfunction

    // Truncated residual: on the side of the starting offset, less than one LSB from zero
    function automatic bit in_window(real input_v, logic sign, real slack_v);
        real lsb_v;
        lsb_v = model.dac_lsb_v(sign);
        if (sign)
            return input_v > -slack_v && input_v <= lsb_v + slack_v;
        else
            return input_v <= slack_v && input_v > -lsb_v - slack_v;
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (condition) begin
            $display("ok    %s", what);
        end else begin
            failures++;
            $display("FAIL  %s (code %s, sense %b, done %b at %0t)",
                     what, code_text(code), sense, done, $time);
        end
    endtask

    // Raise start between clock edges and wait for done
    task automatic run_trim(output int sense_cycles, output bit finished);
        @(posedge clk);
        #37 start = 1'b1;
        sense_cycles = 0;
        finished = 1'b0;
        for (int cycle = 0; cycle < TIMEOUT && !finished; cycle++) begin
            @(posedge clk);
            #1;
            if (sense)
                sense_cycles++;
            if (done && !sense && sense_cycles > 0)
                finished = 1'b1;
        end
    endtask

    // Compare a finished trim with the reference
    task automatic check_result(input string label, input int sense_cycles, input bit finished);
        logic sign;
        real  slack_v, reference_v, found_v;
        bit   reachable;
        logic [9:0] candidate;
        check(finished && sense_cycles == SENSE_COUNT,
              $sformatf("%s: done after %0d decisions", label, sense_cycles));
        check(is_accepted(code),
              $sformatf("%s: code %s, reference %s", label, code_text(code), accepted_text()));

        // Judge the residual on the found sign when a tie allows it, else on the reference's
        sign = ideal_sign;
        foreach (accepted[index]) begin
            candidate = accepted[index];
            if (candidate[9] == code[9])
                sign = code[9];
        end
        slack_v = tie_v + ROUNDING_V;
        reachable = 1'b0;
        foreach (accepted[index]) begin
            candidate = accepted[index];
            if (candidate[9] == sign) begin
                read_level(candidate, reference_v);
                if (in_window(reference_v, sign, slack_v))
                    reachable = 1'b1;
            end
        end
        read_level(code, found_v);
        if (reachable)
            check(in_window(found_v, sign, slack_v),
                  $sformatf("%s: residual %s within one LSB (%s) on the side of sign %0d",
                            label, volts(found_v), volts(model.dac_lsb_v(sign)), sign));
        else
            $display("      %s: residual %s, beyond the DAC's reach", label, volts(found_v));
    endtask

    // One trim at a dark offset, start lowered after done
    task automatic trim_case(input real dark_v, input string label);
        int sense_cycles;
        bit finished;
        model.dark_offset_v = dark_v;
        find_reference();
        run_trim(sense_cycles, finished);
        #50 start = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check_result($sformatf("%s, dark %s", label, volts(dark_v)), sense_cycles, finished);
        check(done && !sense, $sformatf("%s: done kept after start falls", label));
    endtask

    // Dark offset that puts code value exactly on zero at the comparator
    function automatic real boundary_v(logic [9:0] value);
        return -(model.dac_output_v(value) + model.comparator_offset_v);
    endfunction

    task automatic apply_reset();
        #13 rst_n = 1'b0;
        #(2.0 * PERIOD_NS) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
    endtask

    // Pseudo-random offsets, the same in every simulator
    int unsigned lcg_state = 32'd20251;

    function automatic real next_fraction();
        lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
        return real'(lcg_state >> 8) / 16777216.0;
    endfunction

    int          sense_cycles;
    bit          finished;
    bit          stayed;
    logic [9:0]  held_code;
    logic [9:0]  held_code_low;
    real         full_source_v;
    real         full_sink_v;
    real         step_v;
    real         dark_v;
    logic [8:0]  edge_codes [8] = '{9'd1, 9'd2, 9'd127, 9'd255, 9'd256, 9'd257, 9'd510, 9'd511};

    // Stop a hung run with a failure
    initial begin
        #(2.0e6);
        $display("FAIL  the bench did not finish within 2 ms");
        $display("tb_trim_model: %0d checks, %0d failures", checks + 1, failures + 1);
        $finish;
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Check the fused code before any trim
        $display("fused code before the first trim");
        fuse_code = {1'b1, 9'd341};
        fuse_valid = 1'b1;
        apply_reset();
        tracking = 1'b1;
        check(code == fuse_code && !sense && !done, "fused code on the pins after reset");
        fuse_valid = 1'b0;
        #1;
        check(code == 10'd0 && !sense && !done, "zero on the pins without fuse_valid");
        fuse_valid = 1'b1;
        #1;
        check(code == fuse_code, "fused code back with fuse_valid");

        // Trim over the fused code
        $display("trim over the fused code");
        trim_case(0.020, "over the fused code");
        held_code = code;
        fuse_code = {1'b0, 9'd17};
        #1;
        check(code == held_code, "trimmed code kept when fuse_code changes");
        fuse_valid = 1'b0;
        #1;
        check(code == held_code, "trimmed code kept when fuse_valid falls");
        fuse_valid = 1'b1;

        // Sign decision at zero magnitude
        $display("offsets around the sign decision");
        step_v = largest_lsb_v();
        dark_v = boundary_v(10'd0);
        trim_case(dark_v, "sign at zero");
        trim_case(dark_v + step_v, "one step above the sign decision");
        trim_case(dark_v - step_v, "one step below the sign decision");
        trim_case(dark_v + 0.25 * step_v, "quarter step above the sign decision");
        trim_case(dark_v - 0.25 * step_v, "quarter step below the sign decision");

        // Code boundaries of both signs
        $display("offsets on and around code boundaries");
        for (int sign = 0; sign < 2; sign++)
            foreach (edge_codes[index]) begin
                logic [9:0] edge_code;
                string      name;
                edge_code = {sign[0], edge_codes[index]};
                step_v = model.dac_lsb_v(sign[0]);
                dark_v = boundary_v(edge_code);
                name = $sformatf("boundary of %s", code_text(edge_code));
                trim_case(dark_v, {name, " exactly"});
                trim_case(dark_v + step_v, {name, " plus one step"});
                trim_case(dark_v - step_v, {name, " minus one step"});
                trim_case(dark_v + 0.5 * step_v, {name, " plus half a step"});
                trim_case(dark_v - 0.5 * step_v, {name, " minus half a step"});
            end

        // Beyond full scale of each sign
        $display("offsets beyond full scale");
        full_sink_v = boundary_v({1'b1, 9'd511});
        full_source_v = boundary_v({1'b0, 9'd511});
        for (int index = 0; index < 3; index++) begin
            dark_v = full_sink_v + (index == 0 ? 2.0 * model.dac_lsb_v(1'b1) :
                                    index == 1 ? 0.2 * full_sink_v : 0.3);
            trim_case(dark_v, "beyond sinking full scale");
            check(code == {1'b1, 9'd511}, $sformatf("full sinking magnitude at dark %s", volts(dark_v)));
            dark_v = full_source_v - (index == 0 ? 2.0 * model.dac_lsb_v(1'b0) :
                                      index == 1 ? -0.2 * full_source_v : 0.3);
            trim_case(dark_v, "beyond sourcing full scale");
            check(code == {1'b0, 9'd511}, $sformatf("full sourcing magnitude at dark %s", volts(dark_v)));
        end

        // Offsets spread over both ranges
        $display("pseudo-random offsets");
        repeat (24) begin
            dark_v = full_source_v * 1.1 + (full_sink_v - full_source_v) * 1.1 * next_fraction();
            trim_case(dark_v, "spread");
        end

        // Start held high past done, then a restart would change the code
        $display("start held high past done");
        model.dark_offset_v = 0.031;
        find_reference();
        run_trim(sense_cycles, finished);
        check_result("start held, dark 31 mV", sense_cycles, finished);
        held_code = code;
        model.dark_offset_v = -0.045;
        stayed = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #1;
            if (sense || !done || code != held_code)
                stayed = 1'b0;
        end
        check(stayed, "no new trim while start stays high");

        // Repeated trim at another offset
        $display("repeated trim");
        start = 1'b0;
        repeat (3) @(posedge clk);
        find_reference();
        #29 start = 1'b1;
        wait (sense);
        #1;
        check(!done && code == 10'd0, "done and code cleared as the second trim begins");
        wait (done);
        #1;
        check(is_accepted(code), $sformatf("second trim: code %s, reference %s",
                                           code_text(code), accepted_text()));
        #(3.0 * PERIOD_NS) start = 1'b0;

        // Start toggled during a trim and held past done
        $display("start raised during a trim");
        repeat (3) @(posedge clk);
        model.dark_offset_v = -0.0123;
        find_reference();
        #21 start = 1'b1;
        #(3.0 * PERIOD_NS) start = 1'b0;
        #(2.0 * PERIOD_NS) start = 1'b1;
        #(2.0 * PERIOD_NS) start = 1'b0;
        #(PERIOD_NS) start = 1'b1;
        finished = 1'b0;
        for (int cycle = 0; cycle < TIMEOUT && !finished; cycle++) begin
            @(posedge clk);
            #1;
            finished = done && !sense;
        end
        check(finished && is_accepted(code),
              $sformatf("trim with start toggled: code %s, reference %s",
                        code_text(code), accepted_text()));
        stayed = 1'b1;
        repeat (30) begin
            @(posedge clk);
            #1;
            if (sense || !done)
                stayed = 1'b0;
        end
        check(stayed, "no second trim after the starts during the trim");
        start = 1'b0;

        // Reset during a trim
        $display("reset during a trim");
        fuse_code = {1'b0, 9'd200};
        model.dark_offset_v = 0.052;
        @(posedge clk);
        #41 start = 1'b1;
        repeat (6) @(posedge clk);
        #1;
        check(sense && !done, "trim under way");
        #20 rst_n = 1'b0;
        #1;
        check(!sense && !done && code == fuse_code, "reset aborts the trim and returns the fused code");
        held_spread_v = 1.0;
        start = 1'b0;
        #(2.0 * PERIOD_NS) rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        check(!sense && !done && code == fuse_code, "no trim after reset without a new start");
        trim_case(0.052, "after the aborted trim");
        trim_case(-0.0031, "next trim");

        // Start held high through a reset
        $display("start held high through a reset");
        start = 1'b1;
        #13 rst_n = 1'b0;
        #(2.0 * PERIOD_NS) rst_n = 1'b1;
        stayed = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #1;
            if (sense || done)
                stayed = 1'b0;
        end
        check(stayed && code == fuse_code, "no trim when start is high as reset ends");
        start = 1'b0;
        trim_case(0.0117, "trim after start falls and rises again");

        // Low range: its fused code, trims on its own DAC lines, and changes of range between them
        $display("low range");
        held_code = code;
        fuse_code_low = {1'b1, 9'd77};
        gain_low = 1'b1;
        #1;
        check(code == fuse_code_low && !sense, "low range's fused code on the pins once gain_low rises");
        step_v = largest_lsb_v();
        dark_v = boundary_v(10'd0);
        trim_case(dark_v + 0.25 * step_v, "low range, quarter step above the sign decision");
        trim_case(dark_v - 0.25 * step_v, "low range, quarter step below the sign decision");
        for (int sign = 0; sign < 2; sign++) begin
            logic [9:0] edge_code;
            edge_code = {sign[0], 9'd256};
            dark_v = boundary_v(edge_code);
            trim_case(dark_v + 0.5 * model.dac_lsb_v(sign[0]), $sformatf("low range, above %s", code_text(edge_code)));
            trim_case(dark_v - 0.5 * model.dac_lsb_v(sign[0]), $sformatf("low range, below %s", code_text(edge_code)));
        end
        full_sink_v = boundary_v({1'b1, 9'd511});
        full_source_v = boundary_v({1'b0, 9'd511});
        repeat (8) begin
            dark_v = full_source_v * 0.9 + (full_sink_v - full_source_v) * 0.9 * next_fraction();
            trim_case(dark_v, "low range, spread");
        end

        // Change the range between clock edges and read the code before the next edge
        held_code_low = code;
        @(negedge clk);
        #3 gain_low = 1'b0;
        #1;
        check(code == held_code && !sense, "high range's trimmed code back with the clock low");
        #3 gain_low = 1'b1;
        #1;
        check(code == held_code_low && !sense, "low range's trimmed code back with the clock low");
        trim_case(0.0021, "low range, trim after the changes");
        gain_low = 1'b0;
        #1;
        check(code == held_code, "high range's code kept through the low range's trims");

        $display("tb_trim_model: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
