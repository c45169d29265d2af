// Rhotik receiver real-number model
`timescale 1ns / 1ps

module rhotik_rx (
    input  logic       clk,
    input  logic       sense,
    input  logic       gain_low,
    input  logic [9:0] code,
    output logic       cmp
);

    localparam real PI = 3.14159265358979;
    localparam int  MAGNITUDE_FULL = 511;

    // Input network (photodiode and pad, coil, protection)
    real c_pad_f;
    real l_coil_h;
    real r_coil_ohm;
    real c_esd_f;

    // Main TIA: three inverting stages, Rf with Cf across it, the output
    // stage's resistance and the feedback node's capacitance, as in the range selected
    real c_in_f;
    real rf_ohm;
    real cf_f;
    real stage1_gain;
    real stage2_gain;
    real stage3_gain;
    real stage1_pole_hz;
    real stage2_pole_hz;
    real stage3_pole_hz;
    real stage3_output_ohm;
    real c_fb_f;

    // Post-amplifier
    real postamp_gain;
    real postamp_pole_hz;

    // Trim DAC at the output, one line for each sign, as in the range selected
    real dac_source_zero_v;
    real dac_source_range_v;
    real dac_sink_zero_v;
    real dac_sink_range_v;

    // Comparator and the dark state
    real comparator_offset_v;
    real comparator_tau_s;

    // Average-current canceller: balance of the averaged output, integrator constant against the
    // source current, lag above the integrator, off current, and the RSSI copy into its 10 kohm load
    real dcc_offset_v;
    real dcc_droop_ohm;
    real dcc_rate_a_per_vs;
    real dcc_knee_a;
    real dcc_lag_hz;
    real dcc_off_a;
    real rssi_scale_ohm;

    // Set by a testbench
    real dark_offset_v;
    real photo_current_a;

    // Canceller state, and the voltage on the rssi pin for a testbench to read
    real dcc_current_a;
    /* verilator lint_off UNUSEDSIGNAL */
    real rssi_v;
    /* verilator lint_on UNUSEDSIGNAL */
    real zt_dc_ohm;
    bit  loaded = 1'b0;

    // TIA and DAC parameters of each range: c_in_f to c_fb_f, then the DAC's four
    real range_values [2][15];

    // Complex numbers as two packed doubles, {re, im}, because Icarus has
    // no unpacked structs as function results
    typedef logic [127:0] complex_t;

    function automatic complex_t cx(real re, real im);
        return {$realtobits(re), $realtobits(im)};
    endfunction

    /* verilator lint_off UNUSEDSIGNAL */
    function automatic real re_of(complex_t z);
        return $bitstoreal(z[127:64]);
    endfunction

    function automatic real im_of(complex_t z);
        return $bitstoreal(z[63:0]);
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */

    function automatic complex_t cx_add(complex_t a, complex_t b);
        return cx(re_of(a) + re_of(b), im_of(a) + im_of(b));
    endfunction

    function automatic complex_t cx_mul(complex_t a, complex_t b);
        return cx(re_of(a) * re_of(b) - im_of(a) * im_of(b),
                  re_of(a) * im_of(b) + im_of(a) * re_of(b));
    endfunction

    function automatic complex_t cx_div(complex_t a, complex_t b);
        real den;
        den = re_of(b) * re_of(b) + im_of(b) * im_of(b);
        return cx((re_of(a) * re_of(b) + im_of(a) * im_of(b)) / den,
                  (im_of(a) * re_of(b) - re_of(a) * im_of(b)) / den);
    endfunction

    function automatic real cx_abs(complex_t z);
        return $sqrt(re_of(z) * re_of(z) + im_of(z) * im_of(z));
    endfunction

    // Au(s) = -a1 a2 a3 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), loop open and fb at AC ground
    function automatic complex_t open_loop_gain(real f_hz);
        complex_t den;
        den = cx_mul(cx_mul(cx(1.0, f_hz / stage1_pole_hz), cx(1.0, f_hz / stage2_pole_hz)),
                     cx(1.0, f_hz / stage3_pole_hz));
        return cx_div(cx(-stage1_gain * stage2_gain * stage3_gain, 0.0), den);
    endfunction

    // Gain from in to out with the loop closed. The output stage drives Rf and Cf and the feedback
    // node's own capacitance through its output resistance, so A = (Au + Zo Yf) / (1 + Zo (Yf + s Cfb)),
    // with Zo = Ro / (1 + s/w3).
    function automatic complex_t loaded_gain(real f_hz);
        real w;
        complex_t a_open, z_out, yf, y_load;
        w      = 2.0 * PI * f_hz;
        a_open = open_loop_gain(f_hz);
        z_out  = cx_div(cx(stage3_output_ohm, 0.0), cx(1.0, f_hz / stage3_pole_hz));
        yf     = cx(1.0 / rf_ohm, w * cf_f);
        y_load = cx_add(yf, cx(0.0, w * c_fb_f));
        return cx_div(cx_add(a_open, cx_mul(z_out, yf)),
                      cx_add(cx(1.0, 0.0), cx_mul(z_out, y_load)));
    endfunction

    // Vout / Iin = A / Yin
    function automatic complex_t tia_transimpedance(real f_hz);
        return cx_div(loaded_gain(f_hz), tia_input_admittance(f_hz));
    endfunction

    // Current into the TIA input for 1 A at the photodiode: the pad
    // capacitance and the coil divide it ahead of the protection and the
    // TIA's own input admittance.
    function automatic complex_t input_network_gain(real f_hz);
        real w;
        complex_t y_tia, y_in, z_coil, z_branch, y_pad;
        w        = 2.0 * PI * f_hz;
        y_tia    = tia_input_admittance(f_hz);
        y_in     = cx_add(cx(0.0, w * c_esd_f), y_tia);
        z_coil   = cx(r_coil_ohm, w * l_coil_h);
        z_branch = cx_add(z_coil, cx_div(cx(1.0, 0.0), y_in));
        y_pad    = cx(0.0, w * c_pad_f);
        // share into the coil branch, then into the TIA against the protection
        return cx_mul(cx_div(cx(1.0, 0.0), cx_add(cx(1.0, 0.0), cx_mul(y_pad, z_branch))),
                      cx_div(y_tia, y_in));
    endfunction

    // Yin = s Cin + Yf (1 - A)
    function automatic complex_t tia_input_admittance(real f_hz);
        real w;
        complex_t a, yf;
        w  = 2.0 * PI * f_hz;
        a  = loaded_gain(f_hz);
        yf = cx(1.0 / rf_ohm, w * cf_f);
        return cx_add(cx(0.0, w * c_in_f), cx_mul(yf, cx(1.0 - re_of(a), -im_of(a))));
    endfunction

    // Differential output per ampere of photocurrent
    function automatic complex_t transimpedance(real f_hz);
        complex_t postamp;
        postamp = cx_div(cx(postamp_gain, 0.0), cx(1.0, f_hz / postamp_pole_hz));
        return cx_mul(cx_mul(input_network_gain(f_hz), tia_transimpedance(f_hz)), postamp);
    endfunction

    function automatic real transimpedance_dbohm(real f_hz);
        return 20.0 * $log10(cx_abs(transimpedance(f_hz)));
    endfunction

    // Midband: 10 MHz, as in the ac bench
    function automatic real midband_dbohm();
        return transimpedance_dbohm(10.0e6);
    endfunction

    // First -3 dB point above midband, on a 1% frequency grid
    function automatic real bandwidth_hz();
        real f_hz, edge_db;
        edge_db = midband_dbohm() - 3.0;
        f_hz = 10.0e6;
        while (f_hz < 100.0e9 && transimpedance_dbohm(f_hz) > edge_db)
            f_hz = f_hz * 1.01;
        return f_hz;
    endfunction

    // Output shift of the trim DAC: sign 0 sources and raises the output,
    // sign 1 sinks and lowers it, each along its own line to full scale
    function automatic real dac_output_v(logic [9:0] trim_code);
        real magnitude;
        magnitude = real'(trim_code[8:0]);
        if (trim_code[9])
            return dac_sink_zero_v - dac_sink_range_v * magnitude / real'(MAGNITUDE_FULL);
        else
            return dac_source_zero_v + dac_source_range_v * magnitude / real'(MAGNITUDE_FULL);
    endfunction

    // Mean step of one sign
    function automatic real dac_lsb_v(logic sign);
        return (sign ? dac_sink_range_v : dac_source_range_v) / real'(MAGNITUDE_FULL);
    endfunction

    // Settled differential output with the canceller held off, as the comparator sees it. The
    // photocurrent is drawn out of the input, which raises the output.
    function automatic real output_v(logic [9:0] trim_code);
        return dark_offset_v + dac_output_v(trim_code) + zt_dc_ohm * photo_current_a;
    endfunction

    // Average output with the canceller as it stands
    function automatic real average_output_v(logic [9:0] trim_code);
        return output_v(trim_code) - zt_dc_ohm * (sense ? 0.0 : dcc_current_a);
    endfunction

    // Integrator constant at a source current, which follows the degenerated source's transconductance
    function automatic real dcc_rate(real current_a);
        return dcc_rate_a_per_vs * current_a / (current_a + dcc_knee_a);
    endfunction

    // Low-frequency cutoff of the receiver with the canceller carrying current_a. The loop gain is
    // w0 / (s (1 + s/wl)) with w0 = Zdc rate, and 1 / (1 + loop) reaches -3 dB at w^2 =
    // 2 w0^2 / (b + sqrt(b^2 + 4 w0^2 / wl^2)), b = 1 + 2 w0 / wl.
    function automatic real dcc_cutoff_hz(real current_a);
        real w0, wl, b, w_squared;
        w0 = zt_dc_ohm * dcc_rate(current_a);
        wl = 2.0 * PI * dcc_lag_hz;
        b  = 1.0 + 2.0 * w0 / wl;
        w_squared = 2.0 * w0 * w0 / (b + $sqrt(b * b + 4.0 * w0 * w0 / (wl * wl)));
        return $sqrt(w_squared) / (2.0 * PI);
    endfunction

    // Canceller current at which the averaged output meets the balance, none below it
    function automatic real dcc_balance_a(logic [9:0] trim_code);
        real current_a;
        current_a = (output_v(trim_code) - dcc_offset_v) / (zt_dc_ohm + dcc_droop_ohm);
        return current_a > 0.0 ? current_a : 0.0;
    endfunction

    function automatic real rssi_of_v(real current_a);
        return rssi_scale_ohm * current_a;
    endfunction

    // Parameter names, in the order of the file that the model bench writes
    localparam int PARAM_COUNT = 45;

    function automatic string param_name(int index);
        case (index)
            0:  return "c_pad_f";
            1:  return "l_coil_h";
            2:  return "r_coil_ohm";
            3:  return "c_esd_f";
            4:  return "c_in_f";
            5:  return "rf_ohm";
            6:  return "cf_f";
            7:  return "stage1_gain";
            8:  return "stage2_gain";
            9:  return "stage3_gain";
            10: return "stage1_pole_hz";
            11: return "stage2_pole_hz";
            12: return "stage3_pole_hz";
            13: return "stage3_output_ohm";
            14: return "c_fb_f";
            15: return "postamp_gain";
            16: return "postamp_pole_hz";
            17: return "dac_source_zero_v";
            18: return "dac_source_range_v";
            19: return "dac_sink_zero_v";
            20: return "dac_sink_range_v";
            21: return "comparator_offset_v";
            22: return "comparator_tau_s";
            23: return "dcc_offset_v";
            24: return "dcc_droop_ohm";
            25: return "dcc_rate_a_per_vs";
            26: return "dcc_knee_a";
            27: return "dcc_lag_hz";
            28: return "dcc_off_a";
            29: return "rssi_scale_ohm";
            30: return "low_c_in_f";
            31: return "low_rf_ohm";
            32: return "low_cf_f";
            33: return "low_stage1_gain";
            34: return "low_stage2_gain";
            35: return "low_stage3_gain";
            36: return "low_stage1_pole_hz";
            37: return "low_stage2_pole_hz";
            38: return "low_stage3_pole_hz";
            39: return "low_stage3_output_ohm";
            40: return "low_c_fb_f";
            41: return "low_dac_source_zero_v";
            42: return "low_dac_source_range_v";
            43: return "low_dac_sink_zero_v";
            44: return "low_dac_sink_range_v";
            default: return "";
        endcase
    endfunction

    function automatic int param_index(string name);
        for (int index = 0; index < PARAM_COUNT; index++)
            if (param_name(index) == name)
                return index;
        return -1;
    endfunction

    // Strip spaces, tabs and the line end from both sides
    function automatic string trimmed(string text);
        int first, last;
        first = 0;
        last  = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t"))
            first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" ||
                                 text[last] == "\n" || text[last] == "\r"))
            last--;
        if (last < first)
            return "";
        return text.substr(first, last);
    endfunction

    // A plain decimal number such as 1.5e-9, with no unit letters
    function automatic bit is_number(string text);
        bit digit_seen;
        digit_seen = 1'b0;
        for (int index = 0; index < text.len(); index++) begin
            if (text[index] >= "0" && text[index] <= "9")
                digit_seen = 1'b1;
            else if (text[index] != "." && text[index] != "e" && text[index] != "E" &&
                     text[index] != "+" && text[index] != "-")
                return 1'b0;
        end
        return digit_seen;
    endfunction

    // Read "name = value" lines; a missing, repeated, unknown or garbled one is fatal
    task automatic load_parameters(string path);
        int    file, index, equals;
        string line, name, text;
        real   values [PARAM_COUNT];
        bit    seen [PARAM_COUNT];
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "rhotik_rx: cannot open parameter file %s", path);
        for (index = 0; index < PARAM_COUNT; index++)
            seen[index] = 1'b0;
        while ($fgets(line, file) != 0) begin
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "#")
                continue;
            equals = -1;
            for (int position = 0; position < line.len(); position++)
                if (equals < 0 && line[position] == "=")
                    equals = position;
            if (equals < 1 || equals == line.len() - 1)
                $fatal(1, "rhotik_rx: unreadable line in %s: %s", path, line);
            name = trimmed(line.substr(0, equals - 1));
            text = trimmed(line.substr(equals + 1, line.len() - 1));
            if (!is_number(text))
                $fatal(1, "rhotik_rx: %s is not a number for %s in %s", text, name, path);
            index = param_index(name);
            if (index < 0)
                $fatal(1, "rhotik_rx: unknown parameter %s in %s", name, path);
            if (seen[index])
                $fatal(1, "rhotik_rx: %s given twice in %s", name, path);
            seen[index]  = 1'b1;
            values[index] = text.atoreal();
        end
        $fclose(file);
        for (index = 0; index < PARAM_COUNT; index++)
            if (!seen[index])
                $fatal(1, "rhotik_rx: %s missing from %s", param_name(index), path);

        c_pad_f             = values[0];
        l_coil_h            = values[1];
        r_coil_ohm          = values[2];
        c_esd_f             = values[3];
        postamp_gain        = values[15];
        postamp_pole_hz     = values[16];
        comparator_offset_v = values[21];
        comparator_tau_s    = values[22];
        dcc_offset_v        = values[23];
        dcc_droop_ohm       = values[24];
        dcc_rate_a_per_vs   = values[25];
        dcc_knee_a          = values[26];
        dcc_lag_hz          = values[27];
        dcc_off_a           = values[28];
        rssi_scale_ohm      = values[29];

        // Keep both ranges. The file holds the high range's TIA at 4 to 14 and its DAC at 17 to 20,
        // and the low range's, in the same order, from 30.
        for (index = 0; index < 11; index++) begin
            range_values[0][index] = values[4 + index];
            range_values[1][index] = values[30 + index];
        end
        for (index = 0; index < 4; index++) begin
            range_values[0][11 + index] = values[17 + index];
            range_values[1][11 + index] = values[41 + index];
        end
    endtask

    // Make one range's TIA and DAC the model's, and take its DC transimpedance
    task automatic use_range(bit low);
        int r;
        r = low ? 1 : 0;
        c_in_f             = range_values[r][0];
        rf_ohm             = range_values[r][1];
        cf_f               = range_values[r][2];
        stage1_gain        = range_values[r][3];
        stage2_gain        = range_values[r][4];
        stage3_gain        = range_values[r][5];
        stage1_pole_hz     = range_values[r][6];
        stage2_pole_hz     = range_values[r][7];
        stage3_pole_hz     = range_values[r][8];
        stage3_output_ohm  = range_values[r][9];
        c_fb_f             = range_values[r][10];
        dac_source_zero_v  = range_values[r][11];
        dac_source_range_v = range_values[r][12];
        dac_sink_zero_v    = range_values[r][13];
        dac_sink_range_v   = range_values[r][14];
        zt_dc_ohm          = cx_abs(transimpedance(0.0));
    endtask

    // Comparator input: settles through the input switches' RC towards the
    // output, and holds its last value while sense is low
    real  settle_from_v;
    real  settle_target_v;
    real  settle_start_ns;
    logic connected;

    function automatic real settled_v(real target_v);
        real elapsed_s;
        elapsed_s = ($realtime - settle_start_ns) * 1.0e-9;
        return target_v + (settle_from_v - target_v) * $exp(-elapsed_s / comparator_tau_s);
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("rhotik_params=%s", path))
            $fatal(1, "rhotik_rx: give the parameter file as +rhotik_params=FILE");
        load_parameters(path);
        use_range(gain_low === 1'b1);
        dark_offset_v   = 0.0;
        photo_current_a = 0.0;
        dcc_current_a   = 0.0;
        rssi_v          = 0.0;
        settle_from_v   = 0.0;
        settle_target_v = 0.0;
        settle_start_ns = 0.0;
        connected       = 1'b0;
        cmp             = 1'b0;
        loaded          = 1'b1;
    end

    // Restart the settling from where the input stands at each change. A change of range takes
    // effect at once, as the switches close within the comparator's settling.
    /* verilator lint_off SYNCASYNCNET */
    always @(code or sense or gain_low) begin
        if (!loaded)
            wait (loaded);
        if (connected)
            settle_from_v = settled_v(settle_target_v);
        use_range(gain_low === 1'b1);
        settle_start_ns = $realtime;
        settle_target_v = output_v(code);
        connected       = sense;
    end

    // Decide while clk is low and sense is high
    always @(negedge clk) begin
        if (sense)
            cmp <= (settled_v(output_v(code)) + comparator_offset_v) > 0.0;
    end
    /* verilator lint_on SYNCASYNCNET */

    // Canceller loop, a first-order average at the cutoff of its present current
    // The current steps towards its balance and rests once there until an input changes. The rate
    // is taken at no less than the off current, from which the real loop starts, because the cutoff
    // vanishes with the current. While sense is high the canceller is held off and cleared.
    localparam real DCC_STEP_NS = 10.0;
    localparam real DCC_SETTLED_A = 1.0e-12;

    always begin
        real target_a, rate_a, cutoff_hz;
        if (!loaded)
            wait (loaded);
        if (sense) begin
            dcc_current_a = 0.0;
            rssi_v = rssi_of_v(0.0);
            wait (!sense);
        end else begin
            target_a = dcc_balance_a(code);
            if (target_a - dcc_current_a <= DCC_SETTLED_A &&
                dcc_current_a - target_a <= DCC_SETTLED_A) begin
                dcc_current_a = target_a;
                rssi_v = rssi_of_v(dcc_current_a);
                @(sense or code or gain_low or photo_current_a or dark_offset_v);
            end else begin
                #(DCC_STEP_NS);
                if (!sense) begin
                    target_a = dcc_balance_a(code);
                    rate_a = dcc_current_a > dcc_off_a ? dcc_current_a : dcc_off_a;
                    cutoff_hz = dcc_cutoff_hz(rate_a);
                    dcc_current_a = target_a + (dcc_current_a - target_a) *
                                    $exp(-2.0 * PI * cutoff_hz * DCC_STEP_NS * 1.0e-9);
                    rssi_v = rssi_of_v(dcc_current_a);
                end
            end
        end
    end

endmodule
