// Trim controller testbench
`timescale 1ns / 1ps

module tb_rx_trim_ctrl;

    localparam int LSB_UV = 260;
    localparam int PERIOD = 100;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       gain_low = 1'b0;
    logic [9:0] fuse_code = 10'd0;
    logic [9:0] fuse_code_low = {1'b1, 9'd230};
    logic       fuse_valid = 1'b0;
    logic [9:0] code;
    logic       sense;
    logic       done;

    int passed = 0;
    int failed = 0;
    int offset_uv = 0;
    bit checking_unknowns = 1'b0;
    bit clock_on = 1'b1;
    int rising_edges = 0;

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

    // Run the clock until clock_on falls, and count its rising edges
    always #(PERIOD / 2)
        if (clock_on)
            clk = ~clk;

    always @(posedge clk)
        rising_edges++;

    // Model the trimmed output in microvolts
    function automatic int residual_uv(input int offset, input logic [9:0] trim);
        int correction;
        correction = trim[8:0] * LSB_UV;
        return trim[9] ? offset - correction : offset + correction;
    endfunction

    // Decide on the falling edge and hold while sense is low, as the comparator does
    always @(negedge clk)
        if (sense)
            cmp <= residual_uv(offset_uv, code) > 0;

    // Watch every output for x and z once reset has been applied
    always @(clk)
        if (checking_unknowns && ^{code, sense, done} === 1'bx) begin
            $display("FAIL unknown output at %0t: code=%b sense=%b done=%b",
                     $time, code, sense, done);
            failed++;
        end

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("pass  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s (code=%b sense=%b done=%b at %0t)",
                     what, code, sense, done, $time);
        end
    endtask

    // Reference result of a truncating search
    function automatic logic [9:0] expected_code(input int offset);
        int magnitude;
        if (offset > 0) begin
            magnitude = (offset + LSB_UV - 1) / LSB_UV - 1;
            if (magnitude > 511)
                magnitude = 511;
            return {1'b1, 9'(magnitude)};
        end else begin
            magnitude = -offset / LSB_UV;
            if (magnitude > 511)
                magnitude = 511;
            return {1'b0, 9'(magnitude)};
        end
    endfunction

    task automatic apply_reset();
        #13 rst_n = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
    endtask

    // Raise start off the clock grid and count rising edges until done
    task automatic run_trim(input int offset, output int cycles);
        bit started;
        offset_uv = offset;
        @(posedge clk);
        #37 start = 1'b1;
        cycles = 0;
        started = 1'b0;
        do begin
            @(posedge clk);
            #1;
            cycles++;
            if (sense)
                started = 1'b1;
        end while (!(started && done) && cycles < 40);
    endtask

    task automatic trim_and_check(input int offset);
        int cycles;
        int residual;
        logic [9:0] expected;
        expected = expected_code(offset);
        run_trim(offset, cycles);
        residual = residual_uv(offset, code);
        check(done && !sense && cycles == 13 && code == expected,
              $sformatf("offset %0d uV: code %b/%0d (expected %b/%0d) in %0d cycles, residual %0d uV",
                        offset, code[9], code[8:0], expected[9], expected[8:0], cycles, residual));
        if (offset >= -511 * LSB_UV && offset <= 511 * LSB_UV)
            check(residual <= LSB_UV && residual > -LSB_UV,
                  $sformatf("offset %0d uV: residual %0d uV within 1 LSB", offset, residual));
        #(PERIOD / 2) start = 1'b0;
        repeat (4) @(posedge clk);
        #1;
    endtask

    // Stop the clock low, between two rising edges
    task automatic stop_clock();
        @(negedge clk);
        #1 clock_on = 1'b0;
    endtask

    task automatic restart_clock();
        #(PERIOD / 2) clock_on = 1'b1;
        repeat (2) @(posedge clk);
        #1;
    endtask

    // Switch the range with the clock stopped and check the code of each range
    task automatic check_ranges(input logic [9:0] high_code, input logic [9:0] low_code,
                                input string what);
        int edges;
        logic [9:0] high_seen;
        logic [9:0] low_seen;
        stop_clock();
        edges = rising_edges;
        gain_low = 1'b0;
        #3 high_seen = code;
        gain_low = 1'b1;
        #3 low_seen = code;
        gain_low = 1'b0;
        #3;
        check(high_seen == high_code && low_seen == low_code && code == high_code
              && rising_edges == edges && !sense,
              $sformatf("%s: high %b/%0d (expected %b/%0d), low %b/%0d (expected %b/%0d) without a clock edge",
                        what, high_seen[9], high_seen[8:0], high_code[9], high_code[8:0],
                        low_seen[9], low_seen[8:0], low_code[9], low_code[8:0]));
        restart_clock();
    endtask

    int offsets[$];
    int cycles;
    logic [9:0] held_code;
    logic [9:0] code_before;
    logic [9:0] high_trim;
    logic [9:0] low_trim;
    bit stayed;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("reset with fuse_valid 0");
        rst_n = 1'b0;
        #1;
        checking_unknowns = 1'b1;
        check(code == 10'd0 && !sense && !done, "outputs low during reset");
        apply_reset();
        check(code == 10'd0 && !sense && !done, "code zero, sense and done low after reset");

        $display("fused code");
        fuse_code = 10'b1_0101_0011;
        fuse_valid = 1'b1;
        apply_reset();
        check(code == fuse_code && !done, "fused code on the pins after reset");
        fuse_valid = 1'b0;
        #1;
        check(code == 10'd0, "zero on the pins with fuse_valid 0");
        fuse_valid = 1'b1;

        $display("search at several offsets");
        offsets = '{38000, -38000, 0, 1, -1, 259, 260, 261, -259, -260, -261,
                    520, -520, 25 * 260, 25 * 260 - 260, 25 * 260 + 260,
                    -25 * 260, -25 * 260 - 260, -25 * 260 + 260,
                    25 * 260 - 1, 25 * 260 + 1, -25 * 260 - 1, -25 * 260 + 1,
                    256 * 260, -256 * 260, 73000, -73000,
                    511 * 260, -511 * 260, 150000, -150000};
        foreach (offsets[i])
            trim_and_check(offsets[i]);

        $display("trim overrides the fused code");
        fuse_code = 10'b0_0000_1111;
        #1;
        check(code == expected_code(-150000), "search code kept after fuse_code changes");
        fuse_valid = 1'b0;
        #1;
        check(code == expected_code(-150000), "search code kept after fuse_valid falls");
        fuse_valid = 1'b1;

        $display("start held high past done");
        offset_uv = 12345;
        run_trim(offset_uv, cycles);
        held_code = code;
        stayed = 1'b1;
        offset_uv = -40000;
        repeat (60) begin
            @(posedge clk);
            #1;
            if (sense || !done || code != held_code)
                stayed = 1'b0;
        end
        check(stayed && held_code == expected_code(12345), "no restart while start stays high");

        $display("repeated trim");
        start = 1'b0;
        repeat (3) @(posedge clk);
        offset_uv = -40000;
        #29 start = 1'b1;
        wait (sense);
        #1;
        check(!done && code == 10'd0, "done and code cleared when the second trim begins");
        wait (done);
        #1;
        check(code == expected_code(-40000), $sformatf("second trim code %b/%0d", code[9], code[8:0]));
        #(3 * PERIOD) start = 1'b0;

        $display("start during a trim");
        repeat (3) @(posedge clk);
        offset_uv = 5000;
        #21 start = 1'b1;
        #(3 * PERIOD) start = 1'b0;
        #(2 * PERIOD) start = 1'b1;
        #(3 * PERIOD) start = 1'b0;
        #(PERIOD) start = 1'b1;
        cycles = 0;
        while (!done) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(code == expected_code(5000), "trim finishes with the right code");
        stayed = 1'b1;
        repeat (30) begin
            @(posedge clk);
            #1;
            if (sense || !done)
                stayed = 1'b0;
        end
        check(stayed, "no second trim after the ignored starts");
        start = 1'b0;

        $display("reset clears code and done");
        fuse_valid = 1'b0;
        apply_reset();
        check(code == 10'd0 && !done && !sense, "code and done cleared by reset, fuse_valid 0");
        fuse_valid = 1'b1;
        fuse_code = 10'b0_1100_0001;
        #1;
        check(code == fuse_code, "fused code back after reset");

        $display("reset during a trim");
        offset_uv = -70000;
        @(posedge clk);
        #41 start = 1'b1;
        repeat (6) @(posedge clk);
        #1;
        check(sense && !done, "trim under way");
        #20 rst_n = 1'b0;
        #1;
        check(!sense && !done && code == fuse_code, "reset aborts the trim and returns the fused code");
        start = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        check(!sense && !done && code == fuse_code, "no trim after reset without a new start");

        $display("fused code of each range after reset");
        fuse_code = {1'b0, 9'd339};
        fuse_code_low = {1'b1, 9'd58};
        gain_low = 1'b0;
        apply_reset();
        check(code == fuse_code && !sense && !done, "high range's fused code after reset with gain_low 0");
        gain_low = 1'b1;
        apply_reset();
        check(code == fuse_code_low && !sense && !done, "low range's fused code after reset with gain_low 1");
        fuse_valid = 1'b0;
        #1;
        check(code == 10'd0, "zero in the low range with fuse_valid 0");
        fuse_valid = 1'b1;
        #1;

        $display("gain_low changed without a clock");
        check_ranges(fuse_code, fuse_code_low, "fused codes");

        $display("trim in the low range");
        gain_low = 1'b1;
        trim_and_check(-21000);
        low_trim = expected_code(-21000);
        check(code == low_trim, "low range's code replaced by the trim");
        check_ranges(fuse_code, low_trim, "after the low trim, high range still fused");

        $display("trim in each range");
        gain_low = 1'b0;
        trim_and_check(47000);
        high_trim = expected_code(47000);
        check_ranges(high_trim, low_trim, "both ranges trimmed");
        fuse_code = {1'b1, 9'd5};
        fuse_code_low = {1'b0, 9'd262};
        fuse_valid = 1'b0;
        #1;
        check_ranges(high_trim, low_trim, "trimmed codes kept when the fuse lines change");
        fuse_valid = 1'b1;
        gain_low = 1'b1;
        trim_and_check(3300);
        low_trim = expected_code(3300);
        check_ranges(high_trim, low_trim, "second low trim replaces the low code only");

        $display("gain_low changed during a trim");
        gain_low = 1'b0;
        offset_uv = -9100;
        @(posedge clk);
        #33 start = 1'b1;
        wait (sense);
        repeat (4) @(posedge clk);
        #20 code_before = code;
        gain_low = 1'b1;
        #1;
        check(sense && !done && code == code_before, "search code kept on the pins when gain_low rises");
        stayed = 1'b1;
        while (!done) begin
            @(posedge clk);
            #1;
            if (!sense && !done)
                stayed = 1'b0;
        end
        check(stayed, "sense stays high until the trim ends");
        check(!sense && code == low_trim, "low range's code on the pins once the trim ends");
        high_trim = expected_code(-9100);
        check_ranges(high_trim, low_trim, "trim stored in its latched high range");
        start = 1'b0;
        repeat (3) @(posedge clk);
        gain_low = 1'b1;
        offset_uv = 16000;
        #27 start = 1'b1;
        wait (sense);
        repeat (7) @(posedge clk);
        #15 code_before = code;
        gain_low = 1'b0;
        #1;
        check(sense && !done && code == code_before, "search code kept on the pins when gain_low falls");
        wait (done);
        #1;
        check(!sense && code == high_trim, "high range's code on the pins once the trim ends");
        low_trim = expected_code(16000);
        check_ranges(high_trim, low_trim, "trim stored in its latched low range");
        start = 1'b0;

        $display("reset clears the codes of both ranges");
        apply_reset();
        check_ranges(fuse_code, fuse_code_low, "fused codes of both ranges after reset");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
