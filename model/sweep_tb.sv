// Model frequency sweep

`timescale 1ps / 1ps

module sweep_tb;
    `include "testbench.svh"

    `include "measure.svh"

    string freqs, code;
    integer file, count, mode_value;
    real frequency, amplitude, gain;
    integer settle_periods, periods;

    initial begin
        inp = 0.0;
        inn = 0.0;
        vctrl = 0.0;
        mode = 1'b0;
        if (!$value$plusargs("freqs=%s", freqs) || !$value$plusargs("mode=%d", mode_value)
                || !$value$plusargs("vctrl=%f", vctrl) || !$value$plusargs("code=%s", code)) begin
            $display("sweep_tb: error: give +freqs=FILE, +mode=0|1, +vctrl=VOLTS and +code=GAIN1GAIN0");
            $finish(1);
        end
        mode = mode_value[0];
        restore = 1'b0;

        // gain code as its two pin levels
        if (code == "00" || code == "01" || code == "10" || code == "11") begin
            gain1 = code[0] == "1";
            gain0 = code[1] == "1";
        end else begin
            $display("sweep_tb: error: gain code %s is not 00, 01, 10 or 11", code);
            $finish(1);
        end
        file = $fopen(freqs, "r");
        if (file == 0) begin
            $display("sweep_tb: error: cannot read %s", freqs);
            $finish(1);
        end

        // measure each line "frequency settle_periods periods", half a step off the model's steps
        #(STEP_PS / 2);
        // drive 10 uV across the inputs, so that OUT swings some 16 mV at most at code 11 and the
        // pairs stay near rest, as the transistors' ac analysis takes them
        amplitude = 10.0e-6;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %d %d\n", frequency, settle_periods, periods);
            if (count == 3) begin
                measure_amplitude(frequency, amplitude, 0.0, 0.0, settle_periods, periods, gain);
                $display("gain_db %.6e %.9e", frequency, 20.0 * $log10(gain / amplitude));
            end else if (count > 0) begin
                $display("sweep_tb: error: bad line in %s", freqs);
                $finish(1);
            end
        end
        $fclose(file);
        $finish;
    end
endmodule
