// Canceller settling on the receiver model
`timescale 1ns / 1ps

module tb_model_settling;

    localparam real BAND = 0.01;
    localparam real SAMPLE_NS = 10.0;
    localparam real RECORD_NS = 100.0e3;
    localparam real START_LIMIT_NS = 2.0e6;
    localparam real RESTING_A = 1.0e-12;

    logic       clk = 1'b0;
    logic       sense = 1'b0;
    logic [9:0] code = 10'd0;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       cmp;
    /* verilator lint_on UNUSEDSIGNAL */

    rhotik_rx model (
        .clk(clk),
        .sense(sense),
        .gain_low(1'b0),
        .code(code),
        .cmp(cmp)
    );

    function automatic real absolute(real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        real from_a, to_a, initial_a, final_a, band_a, step_ns, last_out_ns, waited_ns;

        if (!$value$plusargs("step_from_a=%f", from_a) || !$value$plusargs("step_to_a=%f", to_a))
            $fatal(1, "tb_model_settling: give the step as +step_from_a=AMPERES +step_to_a=AMPERES");

        // Let the canceller come up from the dark to the first level
        #1;
        model.photo_current_a = from_a;
        waited_ns = 0.0;
        while (absolute(model.dcc_current_a - model.dcc_balance_a(code)) > RESTING_A &&
               waited_ns < START_LIMIT_NS) begin
            #1000;
            waited_ns += 1000.0;
        end
        $display("step %.9e %.9e", from_a, to_a);
        if (waited_ns >= START_LIMIT_NS) begin
            $display("unsettled %.9e", model.dcc_current_a);
            $display("settling end");
            $finish;
        end

        // Step the photocurrent and watch the canceller current leave the 1% band for the last time
        initial_a = model.dcc_current_a;
        $display("before %.9e %.9e %.9e", initial_a, model.rssi_v, model.dcc_cutoff_hz(initial_a));
        model.photo_current_a = to_a;
        final_a = model.dcc_balance_a(code);
        band_a = BAND * absolute(final_a - initial_a);
        step_ns = $realtime;
        last_out_ns = step_ns;
        while ($realtime - step_ns < RECORD_NS) begin
            #(SAMPLE_NS);
            if (absolute(model.dcc_current_a - final_a) > band_a)
                last_out_ns = $realtime;
        end
        $display("after %.9e %.9e %.9e", final_a, model.rssi_v, model.dcc_cutoff_hz(final_a));
        if (last_out_ns >= step_ns + RECORD_NS - SAMPLE_NS)
            $display("unsettled %.9e", model.dcc_current_a);
        else
            $display("settled %.9e", (last_out_ns - step_ns) * 1.0e-9);
        $display("settling end");
        $finish;
    end

endmodule
