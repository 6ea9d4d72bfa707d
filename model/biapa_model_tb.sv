// ==============================================================================
// biapa_model_tb.sv: drives the model with an envelope sample file
// ==============================================================================

// The table is a parameter, set at compile time with -P, and the sample
// files are plusargs: +stimulus holds one input sample a line (real and
// imaginary part) and +response receives the output for each sample.
module biapa_model_tb #(
    parameter TABLE = "biapa_model.tab"
);

    real in_re, in_im, out_re, out_im;
    reg [8*1024-1:0] stimulus_path, response_path;
    integer stimulus, response, fields, samples;

    biapa_model #(.TABLE(TABLE)) dut (
        .in_re(in_re), .in_im(in_im), .pa_en(1'b1), .att(3'b000),
        .out_re(out_re), .out_im(out_im)
    );

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "biapa_model_tb: no +stimulus");
        if (!$value$plusargs("response=%s", response_path)) $fatal(1, "biapa_model_tb: no +response");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "biapa_model_tb: cannot open %0s", stimulus_path);
        response = $fopen(response_path, "w");
        if (response == 0) $fatal(1, "biapa_model_tb: cannot write %0s", response_path);

        // the table is read at time zero
        in_re = 0.0;
        in_im = 0.0;
        #1;
        if (dut.rows < 3) $fatal(1, "biapa_model_tb: the model holds no table");

        samples = 0;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%f %f\n", in_re, in_im);
            if (fields == 2) begin
                #1;
                $fdisplay(response, "%.12e %.12e", out_re, out_im);
                samples = samples + 1;
            end else if (fields > 0 || !$feof(stimulus)) begin
                $fatal(1, "biapa_model_tb: sample %0d of %0s is not two numbers", samples, stimulus_path);
            end
        end
        $fclose(stimulus);
        $fclose(response);
        if (samples == 0) $fatal(1, "biapa_model_tb: %0s holds no sample", stimulus_path);
        $display("biapa_model_tb: %0d samples", samples);
        $finish;
    end

endmodule
