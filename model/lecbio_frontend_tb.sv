// lecbio model testbench

`timescale 1ps / 1ps

module lecbio_frontend_tb;
    `include "testbench.svh"

    `include "measure.svh"

    integer checks = 0;
    integer failures = 0;
    logic powered = 1'b0;

    // count one check and print it
    task automatic check(input string name, input real value, input real expected, input real tolerance,
                         input string unit);
        real difference;
        difference = value - expected;
        checks = checks + 1;
        if (difference != difference || difference > tolerance || difference < -tolerance) begin
            failures = failures + 1;
            $display("FAIL %s: %.4f %s, expected %.4f within %.4f", name, value, unit, expected, tolerance);
        end else begin
            $display("pass %s: %.4f %s, expected %.4f within %.4f", name, value, unit, expected, tolerance);
        end
    endtask

    // complex division, (a + jb) / (c + jd)
    function automatic real quotient_re(input real a, input real b, input real c, input real d);
        return (a * c + b * d) / (c * c + d * d);
    endfunction

    function automatic real quotient_im(input real a, input real b, input real c, input real d);
        return (b * c - a * d) / (c * c + d * d);
    endfunction

    // tuning law of the fitted equations
    function automatic real tuning(input real control, input real range_k);
        return 1.0 + range_k / (1.0 + $exp(-(control - dut.TUNE_MID) / dut.TUNE_WIDTH));
    endfunction

    // one of four fitted values by gain code
    function automatic real at_code(input logic [1:0] code, input real at_00, input real at_01,
                                    input real at_10, input real at_11);
        return code == 2'b00 ? at_00 : (code == 2'b01 ? at_01 : (code == 2'b10 ? at_10 : at_11));
    endfunction

    // small-signal response of the fitted equations, magnitude in dB
    // With the preamp's loop closed, NM follows NP, and the feedback pair high-passes the signal
    // of both inputs. With c_sn and c_sp the node capacitances less the share KAPPA that couples
    // them, v_pre = -(C_in / 2) [(c_sn s + G_n) s / (c_sp (s + w_p)) + s] / (C_f s + G_n) per volt
    // across the inputs, where w_p = G_p / c_sp. Stage 2 adds its own high-pass pole G_2 / C_f2.
    function automatic real expected_db(input real frequency, input logic high, input real control,
                                        input logic [1:0] code);
        real w, gm, g_total, c_total, g_n, w_p, w_2, w_pre, w_2h, midband, gain2, c_f2;
        real re_a, im_a, re_b, im_b, re_h, im_h, magnitude, c_sn, c_sp;
        w = TWO_PI * frequency;
        gain2 = at_code(code, dut.GAIN2_00, dut.GAIN2_01, dut.GAIN2_10, dut.GAIN2_11);
        gain2 = gain2 < 0.0 ? -gain2 : gain2;
        c_f2 = at_code(code, dut.C_IN2_00, dut.C_IN2_01, dut.C_IN2_10, dut.C_IN2_11) / gain2;
        gm = high ? dut.GM_HIGH : dut.GM_LOW;
        g_total = high ? dut.G_TOTAL_HIGH : dut.G_TOTAL_LOW;
        c_total = (high ? dut.C_CORE_HIGH : dut.C_CORE_LOW)
                  + at_code(code, dut.C_LOAD_00, dut.C_LOAD_01, dut.C_LOAD_10, dut.C_LOAD_11);
        c_sn = dut.C_SN * (1.0 - dut.KAPPA);
        c_sp = dut.C_SP * (1.0 - dut.KAPPA);

        // pair conductances at rest and the high-pass poles they set
        g_n = dut.G_N * tuning(control, dut.TUNE_KN);
        w_p = dut.G_P * tuning(control, dut.TUNE_KP) / c_sp;
        w_2 = at_code(code, dut.G_2_00, dut.G_2_01, dut.G_2_10, dut.G_2_11)
              * tuning(control, at_code(code, dut.TUNE_K2_00, dut.TUNE_K2_01, dut.TUNE_K2_10, dut.TUNE_K2_11))
              / c_f2;

        // low-pass poles of the preamp and stage 2
        w_pre = g_total / c_total;
        w_2h = TWO_PI * at_code(code, dut.F_H2_00, dut.F_H2_01, dut.F_H2_10, dut.F_H2_11);

        // preamp high-pass, normalised to one in the passband
        re_a = quotient_re(-w * w * c_sn, w * g_n, c_sp * w_p, c_sp * w);
        im_a = quotient_im(-w * w * c_sn, w * g_n, c_sp * w_p, c_sp * w);
        re_b = g_n * (c_sn / c_sp + 1.0) / dut.C_F;
        im_b = w * (c_sn / c_sp + 1.0);
        re_h = quotient_re(re_a, im_a + w, re_b, im_b);
        im_h = quotient_im(re_a, im_a + w, re_b, im_b);
        magnitude = $sqrt(re_h * re_h + im_h * im_h);

        // passband gain with the finite loop gain, then the poles
        midband = gm * dut.C_IN / ((1.0 + dut.KAPPA) * g_total) * (1.0 / dut.C_SN + 1.0 / dut.C_SP) / 2.0 * gain2;
        magnitude = magnitude * midband;
        magnitude = magnitude / $sqrt(1.0 + (w / w_pre) ** 2.0) / $sqrt(1.0 + (w / w_2h) ** 2.0);
        magnitude = magnitude * w / $sqrt(w * w + w_2 * w_2);
        return 20.0 * $log10(magnitude);
    endfunction

    // a corner of the fitted equations by bisection, rising or falling
    function automatic real expected_corner(input real low, input real high, input real level,
                                            input logic rising, input logic mode_high,
                                            input logic [1:0] code);
        real middle;
        integer step;
        for (step = 0; step < 60; step = step + 1) begin
            middle = $sqrt(low * high);
            if ((expected_db(middle, mode_high, 0.0, code) > level) == rising)
                high = middle;
            else
                low = middle;
        end
        return $sqrt(low * high);
    endfunction

    // flag NaN at OUT after power-up, printing the first step only
    integer not_a_number = 0;

    always #(STEP_PS) begin
        if (powered && (out != out || out > 1.0e30 || out < -1.0e30)) begin
            if (not_a_number == 0) begin
                failures = failures + 1;
                $display("FAIL OUT is not a number from %0t ps", $time);
            end
            not_a_number = not_a_number + 1;
        end
    end

    string which;
    real amplitude, gain, peak, corner, lowest, highest;
    integer index, code;
    logic [1:0] pins;

    initial begin
        inp = 0.0;
        inn = 0.0;
        vctrl = 0.0;
        mode = 1'b0;
        gain1 = 1'b0;
        gain0 = 1'b1;
        restore = 1'b0;
        // pick the checks, the high-pass corner being compiled with a longer step
        if (!$value$plusargs("check=%s", which) || (which != "band" && which != "highpass")) begin
            $display("lecbio_frontend_tb: error: give +check=band or +check=highpass");
            $fatal(1);
        end
        #(STEP_PS / 2);
        powered = 1'b1;
        // drive 10 uV across the inputs, so that OUT swings some 16 mV at most at code 11 and the
        // pairs stay near rest, as the transistors' ac analysis takes them
        amplitude = 10.0e-6;

        if (which == "band") begin
            // passband gain at 10 Hz and the gain at each upper corner, every code in both modes
            for (code = 0; code < 4; code = code + 1) begin
                pins = code[1:0];
                {gain1, gain0} = pins;
                for (index = 0; index < 2; index = index + 1) begin
                    mode = index[0];
                    peak = expected_db(4.0, mode, 0.0, pins);
                    // settle the first drive after power-up for 2 s, so that the start-up transient
                    // of the high-pass poles has died down
                    measure_amplitude(10.0, amplitude, 0.0, 0.0, code == 0 && index == 0 ? 20 : 2, 3, gain);
                    check($sformatf("gain at 10 Hz, code %b, %s mode", pins, mode ? "high" : "low"),
                          20.0 * $log10(gain / amplitude), expected_db(10.0, mode, 0.0, pins), 0.05, "dB");

                    corner = expected_corner(4.0, 5000.0, peak - 3.0, 1'b0, mode, pins);
                    measure_amplitude(corner, amplitude, 0.0, 0.0, 4, 3, gain);
                    check($sformatf("gain at the upper corner %.2f Hz, code %b, %s mode", corner, pins,
                                    mode ? "high" : "low"),
                          20.0 * $log10(gain / amplitude), peak - 3.0, 0.1, "dB");
                end
            end

            // clipping at OUT, code 01, 20 mV steps across the inputs drive both stages past their limits
            {gain1, gain0} = 2'b01;
            mode = 1'b1;
            lowest = 1.0e30;
            highest = -1.0e30;
            for (index = 0; index < 3; index = index + 1) begin
                inp = index == 1 ? -10.0e-3 : 10.0e-3;
                inn = -inp;
                repeat ($rtoi(0.05 / DT)) begin
                    #(STEP_PS);
                    lowest = out < lowest ? out : lowest;
                    highest = out > highest ? out : highest;
                end
            end
            check("OUT lowest level", lowest, dut.V_OUT_MIN, 1.0e-3, "V");
            check("OUT highest level", highest, dut.V_OUT_MAX, 1.0e-3, "V");
            check("OUT past its lower limit", lowest < dut.V_OUT_MIN ? dut.V_OUT_MIN - lowest : 0.0, 0.0, 0.0, "V");
            check("OUT past its upper limit", highest > dut.V_OUT_MAX ? highest - dut.V_OUT_MAX : 0.0, 0.0, 0.0, "V");

            // a 300 mV electrode step saturates the preamp and raises SAT; a 10 ms restore then
            // brings OUT back near its rest level once both stages are released, and SAT falls
            // The tolerance is a quarter of the 20 mV recovery band: after the release NM drifts
            // back to its own rest level, by about 1.5 mV at OUT within the first ms at fast_hot.
            inp = 0.0;
            inn = 0.3;
            repeat ($rtoi(0.05 / DT)) #(STEP_PS);
            check("SAT with the preamp saturated", sat ? 1.0 : 0.0, 1.0, 0.0, "");
            restore = 1'b1;
            repeat ($rtoi(0.01 / DT)) #(STEP_PS);
            restore = 1'b0;
            repeat ($rtoi((dut.RELEASE_1 + dut.RELEASE_2 + 1.0e-3) / DT)) #(STEP_PS);
            check("OUT after a restore", out, dut.V_OUT0_01, 5.0e-3, "V");
            check("SAT after a restore", sat ? 1.0 : 0.0, 0.0, 0.0, "");
        end else begin
            // gain at the high-pass corner of the equations, low mode, every code
            mode = 1'b0;
            for (code = 0; code < 4; code = code + 1) begin
                pins = code[1:0];
                {gain1, gain0} = pins;
                peak = expected_db(4.0, 1'b0, 0.0, pins);
                corner = expected_corner(1.0e-5, 4.0, peak - 3.0, 1'b1, 1'b0, pins);
                measure_amplitude(corner, amplitude, 0.0, 0.0, 6, 4, gain);
                check($sformatf("gain at the high-pass corner %.4f Hz, code %b, VCTRL = VSS", corner, pins),
                      20.0 * $log10(gain / amplitude), peak - 3.0, 0.3, "dB");
            end
        end

        $display("lecbio_frontend_tb: %0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "model testbench failed");
        $finish;
    end
endmodule
