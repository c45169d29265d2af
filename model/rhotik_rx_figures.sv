// Receiver model figures
`timescale 1ns / 1ps

module rhotik_rx_figures;

    logic       clk = 1'b0;
    logic       sense = 1'b0;
    logic [9:0] code = 10'd0;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       cmp;
    /* verilator lint_on UNUSEDSIGNAL */

    rhotik_rx model (
        .clk(clk),
        .sense(sense),
        .code(code),
        .cmp(cmp)
    );

    // Print once the model has read its parameters at time zero
    initial begin
        #1;
        $display("model_zt_dbohm = %.6f", model.midband_dbohm());
        $display("model_bw_mhz = %.4f", model.bandwidth_hz() / 1.0e6);
        $display("model_dac_source_lsb_mv = %.6f", model.dac_lsb_v(1'b0) * 1.0e3);
        $display("model_dac_sink_lsb_mv = %.6f", model.dac_lsb_v(1'b1) * 1.0e3);
        $finish;
    end

endmodule
