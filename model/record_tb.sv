// Model ECG and step records

`timescale 1ps / 1ps

module record_tb;
    `include "testbench.svh"

    localparam integer MAX_SAMPLES = 200000;

    real times [0:MAX_SAMPLES-1];
    real inp_samples [0:MAX_SAMPLES-1];
    real inn_samples [0:MAX_SAMPLES-1];

    string record, input_name, output_name, line;
    integer file, output_file, count, samples, mode_value, index, next_sample;
    real t, share, step, limit;

    // stop with a message when a run cannot go on
    task automatic give_up(input string message);
        $display("record_tb: error: %s", message);
        $fatal(1);
    endtask

    // read the case file
    task automatic read_case;
        real sample_time, sample_inp, sample_inn;
        file = $fopen(input_name, "r");
        if (file == 0)
            give_up($sformatf("cannot read %s", input_name));
        samples = 0;
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count > 0 && line.len() > 0 && line[0] != "#" && line != "\n") begin
                if ($sscanf(line, "%f %f %f", sample_time, sample_inp, sample_inn) != 3)
                    give_up($sformatf("bad line in %s: %s", input_name, line));
                if (samples >= MAX_SAMPLES)
                    give_up($sformatf("%s has more than %0d samples", input_name, MAX_SAMPLES));
                if (samples > 0 && !(sample_time > times[samples - 1]))
                    give_up($sformatf("time does not rise in %s at %s", input_name, line));
                times[samples] = sample_time;
                inp_samples[samples] = sample_inp;
                inn_samples[samples] = sample_inn;
                samples = samples + 1;
            end
        end
        $fclose(file);
        if (samples < 2)
            give_up($sformatf("%s holds fewer than two samples", input_name));
    endtask

    // run the ECG record
    task automatic run_ecg;
        real half, out_sum, out_low, out_high;
        integer counted;
        read_case();
        output_file = $fopen(output_name, "w");
        if (output_file == 0)
            give_up($sformatf("cannot write %s", output_name));
        $fdisplay(output_file, "# Written by model/record_tb.sv, +record=ecg +mode=%0d, from %s", mode_value, input_name);
        $fdisplay(output_file, "# columns: time_s v_inp_V v_inn_V out_V (model, step %g s)", DT);
        half = times[samples - 1] / 2.0;
        out_low = 1.0e30;
        out_high = -1.0e30;
        out_sum = 0.0;
        counted = 0;
        inp = inp_samples[0];
        inn = inn_samples[0];
        index = 0;
        next_sample = 0;

        // step through the record, inputs interpolated half a step off the model's steps
        #(STEP_PS / 2);
        forever begin
            t = $realtime * 1.0e-12;
            if (t > times[samples - 1])
                break;
            while (index < samples - 2 && times[index + 1] <= t)
                index = index + 1;
            share = (t - times[index]) / (times[index + 1] - times[index]);
            inp = inp_samples[index] + share * (inp_samples[index + 1] - inp_samples[index]);
            inn = inn_samples[index] + share * (inn_samples[index + 1] - inn_samples[index]);
            if (out != out)
                give_up($sformatf("OUT is not a number at %g s", t));
            while (next_sample < samples && times[next_sample] <= t) begin
                $fdisplay(output_file, "%.4f %.9f %.9f %.9f", times[next_sample], inp_samples[next_sample],
                          inn_samples[next_sample], out);
                next_sample = next_sample + 1;
            end
            if (t >= half) begin
                out_low = out < out_low ? out : out_low;
                out_high = out > out_high ? out : out_high;
                out_sum = out_sum + out;
                counted = counted + 1;
            end
            #(STEP_PS);
        end
        $fclose(output_file);

        // OUT's levels over the last half
        $display("out_mean_v %.6f", out_sum / counted);
        $display("out_low_v %.6f", out_low);
        $display("out_high_v %.6f", out_high);
        $display("out_rest_v %.6f", dut.v_out0);
    endtask

    // run the electrode step
    // The inputs rest and INN steps by +step volts at 10 ms over 1 ms. The preamp has left
    // saturation once its output is a quarter of its swing back from either limit, and the run
    // ends once OUT is back within +band volts (1 mV unless given) of its level before the step,
    // or at +limit seconds. With +restore=1, RESTORE is high from 200 to 210 ms after the step.
    task automatic run_step;
        real report_times [0:7];
        real baseline, upper, lower, left, back, band, sat_delay;
        integer report, with_restore;
        if (!$value$plusargs("band=%f", band))
            band = 1.0e-3;
        if (!$value$plusargs("restore=%d", with_restore))
            with_restore = 0;
        sat_delay = -1.0;
        report_times[0] = 1.0;
        report_times[1] = 2.0;
        report_times[2] = 5.0;
        report_times[3] = 10.0;
        report_times[4] = 20.0;
        report_times[5] = 50.0;
        report_times[6] = 100.0;
        report_times[7] = 200.0;
        report = 0;
        left = -1.0;
        back = -1.0;
        inp = 0.0;
        inn = 0.0;
        upper = dut.V_PRE0 + 0.75 * (dut.V_PRE_MAX - dut.V_PRE0);
        lower = dut.V_PRE0 - 0.75 * (dut.V_PRE0 - dut.V_PRE_MIN);

        #(STEP_PS / 2);
        baseline = out;
        forever begin
            t = $realtime * 1.0e-12;
            inn = t < 10.0e-3 ? 0.0 : (t < 11.0e-3 ? step * (t - 10.0e-3) / 1.0e-3 : step);
            restore = with_restore != 0 && t >= 210.0e-3 && t < 220.0e-3;
            if (sat_delay < 0.0 && sat)
                sat_delay = t - 10.0e-3;
            if (out != out)
                give_up($sformatf("OUT is not a number at %g s", t));

            // discharge current of the non-inverting input node, at fixed times after the step
            if (report < 8 && t - 10.0e-3 >= report_times[report]) begin
                $display("current %.3f %.6e %.6e %.6f", report_times[report], dut.i_p, dut.v_np - dut.V_NP0, dut.v_pre);
                report = report + 1;
            end

            // preamp out of saturation, then OUT back at its level
            if (left < 0.0 && t > 20.0e-3 && dut.v_pre < upper && dut.v_pre > lower)
                left = t - 10.0e-3;
            if (left >= 0.0 && back < 0.0 && !restore && (out - baseline < band && baseline - out < band)) begin
                back = t - 10.0e-3;
                break;
            end
            if (t - 10.0e-3 >= limit)
                break;
            #(STEP_PS);
        end
        $display("saturation_left_s %.3f", left);
        $display("recovery_s %.4f", back);
        $display("record_s %.3f", limit);
        $display("sat_delay_s %.6f", sat_delay);
    endtask

    initial begin
        inp = 0.0;
        inn = 0.0;
        vctrl = 0.0;
        mode = 1'b0;
        // tie gain code 01, as the sign-off's fixture does
        gain1 = 1'b0;
        gain0 = 1'b1;
        restore = 1'b0;
        if (!$value$plusargs("record=%s", record) || !$value$plusargs("mode=%d", mode_value))
            give_up("give +record=ecg|step and +mode=0|1");
        mode = mode_value[0];
        if (record == "ecg") begin
            if (!$value$plusargs("input=%s", input_name) || !$value$plusargs("out=%s", output_name))
                give_up("give +input=CASE and +out=FILE");
            run_ecg();
        end else if (record == "step") begin
            if (!$value$plusargs("step=%f", step) || !$value$plusargs("limit=%f", limit))
                give_up("give +step=VOLTS and +limit=SECONDS");
            run_step();
        end else begin
            give_up($sformatf("unknown record %s", record));
        end
        $finish;
    end
endmodule
