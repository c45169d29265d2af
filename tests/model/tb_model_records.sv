// Trim records on the receiver model
`timescale 1ns / 1ps

module tb_model_records;

    localparam int  PERIOD = 100;
    localparam int  MAX_CYCLES = 40;
    localparam real BEYOND = 0.05;
    localparam int  STEPS_PER_LSB = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [9:0] code;
    logic       sense;
    logic       done;

    rhotik_rx model (
        .clk(clk),
        .sense(sense),
        .gain_low(1'b0),
        .code(code),
        .cmp(cmp)
    );

    rx_trim_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cmp(cmp),
        .gain_low(1'b0),
        .fuse_code(10'd0),
        .fuse_code_low(10'd0),
        .fuse_valid(1'b0),
        .code(code),
        .sense(sense),
        .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Raise start off the clock grid and wait for done after sense has been seen
    task automatic trim(output bit finished);
        int cycles;
        bit started;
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
        end while (!(started && done) && cycles < MAX_CYCLES);
        finished = started && done && !sense;
        #(PERIOD / 2) start = 1'b0;
        repeat (4) @(posedge clk);
        #1;
    endtask

    initial begin
        real step_v, low_v, high_v, offset_v, lsb_v;
        int  count;
        bit  finished;

        // Let the model read its parameters, then reset the controller
        #1;
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // Sweep past both full scales in quarter steps of the finer sign
        lsb_v = model.dac_lsb_v(1'b0);
        if (model.dac_lsb_v(1'b1) < lsb_v)
            lsb_v = model.dac_lsb_v(1'b1);
        step_v = lsb_v / STEPS_PER_LSB;
        low_v  = -(1.0 + BEYOND) * (model.dac_source_zero_v + model.dac_source_range_v);
        high_v = (1.0 + BEYOND) * (model.dac_sink_range_v - model.dac_sink_zero_v);
        count  = $rtoi((high_v - low_v) / step_v);
        $display("sweep %.9e %.9e %.9e %0d", low_v, high_v, step_v, count + 1);

        for (int index = 0; index <= count; index++) begin
            offset_v = low_v + index * step_v;
            model.dark_offset_v = offset_v;
            trim(finished);
            if (finished)
                $display("trim %.9e %0d %.9e", offset_v, code, model.output_v(code));
            else
                $display("unfinished %.9e", offset_v);
        end
        $display("records end");
        $finish;
    end

endmodule
