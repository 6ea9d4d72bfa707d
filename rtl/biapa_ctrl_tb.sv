// ==============================================================================
// biapa_ctrl_tb.sv: controller sequence and chain gain, self-checking
// ==============================================================================

`timescale 1ns/1ps

module biapa_ctrl_tb #(
    parameter TABLE    = "",
    parameter SETTINGS = ""
);

    localparam real    PERIOD_NS     = 31.25;
    localparam real    TONE_DBM      = -30.0;
    localparam real    R0            = 50.0;
    localparam real    STEP_DB       = 3.75;
    localparam real    GAIN_DB       = 0.1;
    localparam real    PHASE_DEG     = 0.5;
    localparam integer BIAS_CLOCKS   = 4;
    localparam integer RANDOM_CLOCKS = 400;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       en    = 1'b0;
    logic [1:0] gain  = 2'd3;
    logic       pa_en;
    logic [2:0] att;
    real        in_re, in_im, out_re, out_im;

    integer failures        = 0;
    integer sequence_checks = 0;
    integer step_checks     = 0;
    integer gain_checks     = 0;
    integer off_checks      = 0;
    integer seed            = 5813;

    biapa_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .gain(gain), .pa_en(pa_en), .att(att)
    );

    biapa_model #(.TABLE(TABLE), .SETTINGS(SETTINGS)) chain (
        .in_re(in_re), .in_im(in_im), .pa_en(pa_en), .att(att),
        .out_re(out_re), .out_im(out_im)
    );

    always #(PERIOD_NS/2.0) clk = !clk;

    // ------------------------------------------------------------------------
    // Expected gains
    // ------------------------------------------------------------------------

    // Read here from the files themselves, not from the model, so that a
    // model that misreads them is caught too.
    real small_db, small_deg, small_pin, off_db, off_deg, settle_ns;
    real code_db  [0:7];
    real code_deg [0:7];

    // $sscanf leaves a word right-justified, led by zero bytes
    function automatic integer blank_or_comment(input reg [8*1024-1:0] text);
        reg [8*16-1:0] word;
        reg [7:0]      first;
        integer        k;
        begin
            word  = 0;
            first = 8'd0;
            if ($sscanf(text, "%s", word) == 1)
                for (k = 15; k >= 0; k = k - 1)
                    if (first == 8'd0) first = word[8*k +: 8];
            blank_or_comment = first == 8'd0 || first == "#";
        end
    endfunction

    initial begin : expected_gains
        integer        file, count, fields, code, k;
        reg [8*1024-1:0] line;
        reg [8*16-1:0] word;
        real           first, second, third;
        real           setting_db [0:7];
        real           setting_deg[0:7];
        reg  [7:0]     seen;
        reg            have_off;

        if (TABLE == "" || SETTINGS == "")
            $fatal(1, "biapa_ctrl_tb: TABLE and SETTINGS must both be given");

        // first row of the table, held below it
        file = $fopen(TABLE, "r");
        if (file == 0) $fatal(1, "biapa_ctrl_tb: cannot open %0s", TABLE);
        count = -1;
        while (count < 0 && $fgets(line, file) != 0)
            if (!blank_or_comment(line) && $sscanf(line, "%d", count) != 1) count = -1;
        if ($fscanf(file, "%f %f %f", small_pin, small_db, small_deg) != 3)
            $fatal(1, "biapa_ctrl_tb: no first row in %0s", TABLE);
        $fclose(file);
        if (TONE_DBM + 1.0 > small_pin)
            $fatal(1, "biapa_ctrl_tb: the tone is not below the first row of %0s", TABLE);

        // settings
        file = $fopen(SETTINGS, "r");
        if (file == 0) $fatal(1, "biapa_ctrl_tb: cannot open %0s", SETTINGS);
        seen      = 8'd0;
        have_off  = 1'b0;
        settle_ns = -1.0;
        while ($fgets(line, file) != 0) begin
            if (!blank_or_comment(line)) begin
                word   = 0;
                fields = $sscanf(line, "%s %f %f %f", word, first, second, third);
                if (word == "off" && fields == 3) begin
                    off_db  = first;
                    off_deg  = second;
                    have_off = 1'b1;
                end else if (word == "setting" && fields == 4) begin
                    code = $rtoi(first);
                    if (code != 0 && code != 1 && code != 3 && code != 7)
                        $fatal(1, "biapa_ctrl_tb: setting code %0d in %0s", code, SETTINGS);
                    setting_db[code]  = second;
                    setting_deg[code] = third;
                    seen[code] = 1'b1;
                end else if (word == "turnon" && fields == 3) begin
                    settle_ns = first;
                end else begin
                    $fatal(1, "biapa_ctrl_tb: line not understood in %0s", SETTINGS);
                end
            end
        end
        $fclose(file);
        if (!have_off || seen != 8'b1000_1011 || settle_ns < 0.0)
            $fatal(1, "biapa_ctrl_tb: %0s lacks an off, setting or turnon line", SETTINGS);

        // Any code is the product of its cells, each the ratio of the
        // thermometer codes on either side of it.
        for (code = 0; code < 8; code = code + 1) begin
            code_db[code]  = small_db;
            code_deg[code] = small_deg;
            for (k = 0; k < 3; k = k + 1) begin
                if (code[k]) begin
                    code_db[code]  = code_db[code]  + setting_db[(2 << k) - 1]  - setting_db[(1 << k) - 1];
                    code_deg[code] = code_deg[code] + setting_deg[(2 << k) - 1] - setting_deg[(1 << k) - 1];
                end
            end
        end
    end

    initial begin
        in_re = 0.6*$sqrt(2.0*R0*1.0e-3*$pow(10.0, TONE_DBM/10.0));
        in_im = 0.8*$sqrt(2.0*R0*1.0e-3*$pow(10.0, TONE_DBM/10.0));
    end

    // ------------------------------------------------------------------------
    // Reference sequence
    // ------------------------------------------------------------------------

    // Counted in cells switched out and clocks since pa_en rose, so that it
    // shares no structure with the shift register of the design.
    logic   ref_on;
    integer ref_out, ref_clocks, ref_released;

    function automatic [2:0] thermometer(input integer cells_in);
        integer k;
        begin
            for (k = 0; k < 3; k = k + 1) thermometer[k] = k < cells_in;
        end
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_on       <= 1'b0;
            ref_out      <= 0;
            ref_clocks   <= 0;
            ref_released <= 0;
        end else if (ref_released < 2) begin
            ref_released <= ref_released + 1;
        end else if (!ref_on) begin
            ref_out <= 0;
            if (en) begin
                ref_on     <= 1'b1;
                ref_clocks <= 0;
            end
        end else if (en) begin
            ref_clocks <= ref_clocks + 1;
            if (ref_clocks + 1 >= BIAS_CLOCKS) begin
                if (ref_out < gain)      ref_out <= ref_out + 1;
                else if (ref_out > gain) ref_out <= ref_out - 1;
            end
        end else begin
            ref_clocks <= ref_clocks + 1;
            if (ref_out > 0) ref_out <= ref_out - 1;
            else             ref_on  <= 1'b0;
        end
    end

    always @(posedge clk) begin
        #1.0;
        sequence_checks = sequence_checks + 1;
        if (pa_en !== ref_on || att !== thermometer(3 - ref_out)) begin
            failures = failures + 1;
            $display("%0.2f ns: pa_en %b att %b, expected %b %b", $realtime, pa_en, att,
                     ref_on, thermometer(3 - ref_out));
        end
    end

    // ------------------------------------------------------------------------
    // Chain output
    // ------------------------------------------------------------------------

    // Sampled 1 ns before each edge, where the output of the last edge has
    // stood longest.
    real rise_ns   = -1.0e9;
    real last_ns   = -1.0e9;
    real last_dbm  = 0.0;
    reg  last_on   = 1'b0;

    always @(posedge pa_en) rise_ns = $realtime;

    always @(posedge clk) begin : output_checks
        real now_ns, out_dbm, measured_db, measured_deg, error_deg;
        reg  settled;
        #(PERIOD_NS - 1.0);
        now_ns  = $realtime;
        out_dbm = 10.0*$log10((out_re*out_re + out_im*out_im)/(2.0*R0)/1.0e-3);
        measured_db  = 20.0*$log10($sqrt((out_re*out_re + out_im*out_im)/(in_re*in_re + in_im*in_im)));
        measured_deg = ($atan2(out_im, out_re) - $atan2(in_im, in_re))*180.0/3.14159265358979;
        settled = pa_en === 1'b1 && now_ns - rise_ns > settle_ns;

        // step of the ramp
        if (settled && last_on && last_ns - rise_ns > settle_ns) begin
            step_checks = step_checks + 1;
            if (out_dbm - last_dbm > STEP_DB || last_dbm - out_dbm > STEP_DB) begin
                failures = failures + 1;
                $display("%0.2f ns: output stepped %0.3f dB in one clock", now_ns, out_dbm - last_dbm);
            end
        end

        // gain of the code that stands
        if (settled && !$isunknown(att[0]) && !$isunknown(att[1]) && !$isunknown(att[2])) begin
            gain_checks = gain_checks + 1;
            error_deg = measured_deg - code_deg[att];
            error_deg = error_deg - 360.0*$floor(error_deg/360.0 + 0.5);
            if (measured_db - code_db[att] > GAIN_DB || code_db[att] - measured_db > GAIN_DB
                    || error_deg > PHASE_DEG || error_deg < -PHASE_DEG) begin
                failures = failures + 1;
                $display("%0.2f ns: att %b gain %0.3f dB %0.2f deg, expected %0.3f dB %0.2f deg",
                         now_ns, att, measured_db, measured_deg, code_db[att], code_deg[att]);
            end
        end

        // power-down
        if (pa_en === 1'b0) begin
            off_checks = off_checks + 1;
            error_deg = measured_deg - off_deg;
            error_deg = error_deg - 360.0*$floor(error_deg/360.0 + 0.5);
            if (measured_db - off_db > GAIN_DB || off_db - measured_db > GAIN_DB
                    || error_deg > PHASE_DEG || error_deg < -PHASE_DEG) begin
                failures = failures + 1;
                $display("%0.2f ns: off gain %0.3f dB %0.2f deg, expected %0.3f dB %0.2f deg",
                         now_ns, measured_db, measured_deg, off_db, off_deg);
            end
        end

        last_ns  = now_ns;
        last_dbm = out_dbm;
        last_on  = pa_en === 1'b1;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // inputs change on the falling edge, half a clock from the sampling edge
    task automatic request(input logic enable, input logic [1:0] setting, input integer clocks);
        begin
            @(negedge clk);
            en   = enable;
            gain = setting;
            repeat (clocks - 1) @(negedge clk);
        end
    endtask

    task automatic check_reset_now(input [8*24-1:0] where);
        begin
            sequence_checks = sequence_checks + 1;
            if (pa_en !== 1'b0 || att !== 3'b111) begin
                failures = failures + 1;
                $display("%0.2f ns: pa_en %b att %b %0s", $realtime, pa_en, att, where);
            end
        end
    endtask

    integer setting, clock;

    initial begin
        // reset, asserted and released between edges
        #2.0 rst_n = 1'b0;
        #1.0 check_reset_now("1 ns into reset");
        #(3.0*PERIOD_NS + 7.3) rst_n = 1'b1;
        request(1'b0, 2'd3, 4);

        // en up at each setting, then down
        for (setting = 3; setting >= 0; setting = setting - 1) begin
            request(1'b1, setting[1:0], 12);
            request(1'b0, setting[1:0], 8);
        end

        // gain moves by three and by one, and during the wait
        request(1'b1, 2'd3, 2);
        request(1'b1, 2'd1, 8);
        request(1'b1, 2'd0, 6);
        request(1'b1, 2'd3, 6);
        request(1'b1, 2'd0, 6);
        request(1'b1, 2'd1, 3);
        request(1'b1, 2'd2, 3);
        request(1'b1, 2'd3, 3);
        request(1'b1, 2'd2, 3);
        request(1'b1, 2'd1, 3);
        request(1'b1, 2'd3, 6);

        // en back up during the switch-in, after one cell and after the last
        request(1'b0, 2'd3, 1);
        request(1'b1, 2'd3, 6);
        request(1'b0, 2'd3, 3);
        request(1'b1, 2'd3, 6);
        request(1'b0, 2'd3, 4);
        request(1'b1, 2'd3, 10);

        // en down during the wait, and up again
        request(1'b0, 2'd2, 6);
        request(1'b1, 2'd2, 2);
        request(1'b0, 2'd2, 1);
        request(1'b1, 2'd2, 10);

        // reset in the middle of a ramp
        request(1'b1, 2'd0, 6);
        request(1'b1, 2'd3, 2);
        #7.0 rst_n = 1'b0;
        #1.0 check_reset_now("1 ns into a reset");
        #(2.0*PERIOD_NS) rst_n = 1'b1;
        request(1'b1, 2'd3, 12);

        // random requests from a fixed seed
        for (clock = 0; clock < RANDOM_CLOCKS; clock = clock + 1) begin
            @(negedge clk);
            if ($unsigned($random(seed)) % 8 == 0) en = !en;
            if ($unsigned($random(seed)) % 5 == 0) gain = $unsigned($random(seed)) % 4;
        end

        request(1'b0, 2'd3, 10);

        // every kind of check must have run
        if (sequence_checks == 0 || step_checks == 0 || gain_checks == 0 || off_checks == 0) begin
            failures = failures + 1;
            $display("a kind of check never ran");
        end
        $display("checks: sequence %0d, step %0d, gain %0d, off %0d",
                 sequence_checks, step_checks, gain_checks, off_checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
