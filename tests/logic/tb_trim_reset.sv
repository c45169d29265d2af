// Controller outputs after reset
`timescale 1ns / 1ps

module tb_trim_reset;

    localparam real PERIOD_NS = 100.0;
    localparam real SETTLE_NS = 0.001;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
    logic       gain_low = 1'b0;
    logic [9:0] fuse_code = {1'b1, 9'd93};
    logic [9:0] fuse_code_low = {1'b0, 9'd402};
    logic       fuse_valid = 1'b0;
    logic [9:0] code;
    logic       sense;
    logic       done;

    int  samples = 0;
    int  unknowns = 0;
    bit  watching = 1'b0;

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

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Decide pseudo-random comparator results while sense is high
    int unsigned lcg_state = 32'd7919;

    always @(negedge clk)
        if (sense === 1'b1) begin
            lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
            cmp <= lcg_state[16];
        end

    // Count the output bits that are x or z
    task automatic sample(input string where);
        int bits;
        bits = 0;
        for (int index = 0; index < 10; index++)
            if ($isunknown(code[index]))
                bits++;
        if ($isunknown(sense))
            bits++;
        if ($isunknown(done))
            bits++;
        samples++;
        if (bits > 0) begin
            unknowns += bits;
            $display("unknown  %0d bits at %0t (%s): code %b, sense %b, done %b",
                     bits, $realtime, where, code, sense, done);
        end
    endtask

    // Sample just after every clock edge, every reset assertion and every change of range
    always @(posedge clk)
        if (watching) begin
            #(SETTLE_NS);
            sample("rising clock edge");
        end

    always @(negedge clk)
        if (watching) begin
            #(SETTLE_NS);
            sample("falling clock edge");
        end

    always @(negedge rst_n)
        if (watching) begin
            #(SETTLE_NS);
            sample("reset asserted");
        end

    always @(gain_low)
        if (watching) begin
            #(SETTLE_NS);
            sample("gain_low changed");
        end

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // Assert reset at time zero
        // A nonblocking assignment gives an x-to-0 edge after every process waits on it, so the
        // asynchronous reset acts at once rather than at the first clock edge.
        rst_n <= 1'b0;
        $display("reset asserted at time zero");
        #(SETTLE_NS);
        sample("reset asserted at time zero");
        watching = 1'b1;
        #(2.3 * PERIOD_NS) rst_n = 1'b1;
        $display("reset released at %0t", $realtime);
        wait_cycles(3);

        // Fused code on, then a trim interrupted by reset between clock edges
        #17 fuse_valid = 1'b1;
        wait_cycles(2);
        #37 start = 1'b1;
        wait (sense === 1'b1);
        wait_cycles(6);
        #23 rst_n = 1'b0;
        $display("reset asserted during a trim at %0t", $realtime);
        start = 1'b0;
        #(1.5 * PERIOD_NS) rst_n = 1'b1;
        wait_cycles(4);

        // Full trim without the fused code, then a reset on a falling clock edge during a trim
        fuse_valid = 1'b0;
        #29 start = 1'b1;
        wait (done === 1'b1);
        wait_cycles(3);
        start = 1'b0;
        wait_cycles(4);
        #11 start = 1'b1;
        wait (sense === 1'b1);
        wait_cycles(3);
        @(negedge clk);
        rst_n = 1'b0;
        $display("reset asserted on a falling clock edge during a trim at %0t", $realtime);
        start = 1'b0;
        #(2.0 * PERIOD_NS) rst_n = 1'b1;
        wait_cycles(5);

        // Both ranges fused and switched with the clock low, then a trim in each range
        #13 fuse_valid = 1'b1;
        @(negedge clk);
        #7 gain_low = 1'b1;
        #11 gain_low = 1'b0;
        #9 gain_low = 1'b1;
        wait_cycles(2);
        #31 start = 1'b1;
        wait (done === 1'b1);
        wait_cycles(2);
        start = 1'b0;
        #19 gain_low = 1'b0;
        wait_cycles(3);
        #43 start = 1'b1;
        wait (done === 1'b1);
        wait_cycles(2);
        start = 1'b0;
        #7 gain_low = 1'b1;
        #7 gain_low = 1'b0;

        // Range changed during a trim, then a reset with the range changing under it
        wait_cycles(3);
        #21 start = 1'b1;
        wait (sense === 1'b1);
        wait_cycles(4);
        #13 gain_low = 1'b1;
        wait (done === 1'b1);
        wait_cycles(2);
        start = 1'b0;
        #17 rst_n = 1'b0;
        $display("reset asserted after trims in both ranges at %0t", $realtime);
        #31 gain_low = 1'b0;
        #(1.2 * PERIOD_NS) rst_n = 1'b1;
        wait_cycles(2);
        #5 gain_low = 1'b1;
        wait_cycles(3);

        $display("tb_trim_reset: %0d samples, %0d unknown output bits", samples, unknowns);
        $finish;
    end

endmodule
