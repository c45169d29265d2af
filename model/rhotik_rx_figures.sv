// Receiver model figures
`timescale 1ns / 1ps

module rhotik_rx_figures;

    logic       clk = 1'b0;
    logic       sense = 1'b0;
    logic       gain_low = 1'b0;
    logic [9:0] code = 10'd0;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       cmp;
    /* verilator lint_on UNUSEDSIGNAL */

    rhotik_rx model (
        .clk(clk),
        .sense(sense),
        .gain_low(gain_low),
        .code(code),
        .cmp(cmp)
    );

    // Print once the model has read its parameters at time zero
    initial begin
        real photo_a;
        #1;
        $display("model_zt_dbohm = %.6f", model.midband_dbohm());
        $display("model_bw_mhz = %.4f", model.bandwidth_hz() / 1.0e6);
        $display("model_dac_source_lsb_mv = %.6f", model.dac_lsb_v(1'b0) * 1.0e3);
        $display("model_dac_sink_lsb_mv = %.6f", model.dac_lsb_v(1'b1) * 1.0e3);
        $display("model_zt_dc_ohm = %.6f", model.zt_dc_ohm);
        $display("model_dcc_cutoff_5ua_khz = %.6f", model.dcc_cutoff_hz(5.0e-6) / 1.0e3);
        $display("model_dcc_cutoff_200ua_khz = %.6f", model.dcc_cutoff_hz(200.0e-6) / 1.0e3);

        // RSSI pin at the average photocurrent given as +rssi_photo_a=AMPERES
        if (!$value$plusargs("rssi_photo_a=%f", photo_a))
            $fatal(1, "rhotik_rx_figures: give the RSSI's photocurrent as +rssi_photo_a=AMPERES");
        model.photo_current_a = photo_a;
        $display("model_rssi_v = %.9e", model.rssi_of_v(model.dcc_balance_a(code)));

        // Low range
        model.photo_current_a = 0.0;
        gain_low = 1'b1;
        #1;
        $display("model_zt_low_dbohm = %.6f", model.midband_dbohm());
        $display("model_bw_low_mhz = %.4f", model.bandwidth_hz() / 1.0e6);
        $display("model_dac_source_lsb_low_mv = %.6f", model.dac_lsb_v(1'b0) * 1.0e3);
        $display("model_dac_sink_lsb_low_mv = %.6f", model.dac_lsb_v(1'b1) * 1.0e3);
        $finish;
    end

endmodule
