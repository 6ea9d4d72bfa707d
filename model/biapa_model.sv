// ==============================================================================
// biapa_model.sv: complex-envelope model of the chain at one corner
// ==============================================================================

// Turn-on times are read in ns and compared with $realtime.
`timescale 1ns/1ps

// The envelope is taken at 2.4 GHz. The input is the available wave at rfin
// (peak volts into 50 ohm) and the output is v(rfout) (peak volts across the
// 50 ohm load), both as real and imaginary parts, so for an input of
// amplitude a the output is G(a) exp(j Phi(a)) times the input.
module biapa_model #(
    parameter TABLE    = "biapa_model.tab",
    parameter SETTINGS = ""
) (
    input  real        in_re,
    input  real        in_im,
    input  logic       pa_en,
    input  logic [2:0] att,
    output real        out_re,
    output real        out_im
);

    localparam integer MAX_ROWS    = 64;
    localparam integer MAX_TURN_ON = 1024;
    localparam integer LINE_CHARS  = 1024;
    localparam real    R0          = 50.0;
    localparam real    PI          = 3.14159265358979323846;
    localparam real    TICK_NS     = 0.5;

    // AM-AM and AM-PM table, by rising available input power
    integer rows;
    real    pin_dbm     [0:MAX_ROWS-1];
    real    gain_db     [0:MAX_ROWS-1];
    real    phase_deg   [0:MAX_ROWS-1];
    real    gain_slope  [0:MAX_ROWS-1];
    real    phase_slope [0:MAX_ROWS-1];

    // gain step, power-down and turn-on, all zero without a settings file
    reg     settings_read;
    reg     have_settings;
    real    off_db, off_deg;
    real    cell_db     [0:2];
    real    cell_deg    [0:2];
    integer turn_on_rows;
    real    turn_on_ns  [0:MAX_TURN_ON-1];
    real    turn_on_db  [0:MAX_TURN_ON-1];

    // ------------------------------------------------------------------------
    // Table
    // ------------------------------------------------------------------------

    initial begin : load
        integer   file, count, fields, index;
        reg [8*256-1:0] line;
        real      x, g, p, gs, ps;

        rows = 0;
        file = $fopen(TABLE, "r");
        if (file == 0) $fatal(1, "biapa_model: cannot open %0s", TABLE);

        // comment lines, then the row count
        count = -1;
        while (count < 0 && !$feof(file)) begin
            if ($fgets(line, file) != 0 && line[8*256-1 -: 8] != "#") begin
                if ($sscanf(line, "%d", count) != 1) count = -1;
            end
        end
        if (count < 3 || count > MAX_ROWS)
            $fatal(1, "biapa_model: %0s has no row count from 3 to %0d", TABLE, MAX_ROWS);

        for (index = 0; index < count; index = index + 1) begin
            fields = $fscanf(file, "%f %f %f %f %f", x, g, p, gs, ps);
            if (fields != 5) $fatal(1, "biapa_model: row %0d of %0s is not five numbers", index, TABLE);
            if (index > 0 && x <= pin_dbm[index-1])
                $fatal(1, "biapa_model: pin not rising at row %0d of %0s", index, TABLE);
            pin_dbm[index]     = x;
            gain_db[index]     = g;
            phase_deg[index]   = p;
            gain_slope[index]  = gs;
            phase_slope[index] = ps;
        end
        $fclose(file);
        rows = count;
    end


    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    // first character of a line that $fgets stored right-justified
    function automatic [7:0] first_char(input reg [8*LINE_CHARS-1:0] text);
        integer k;
        reg [7:0] c;
        begin
            first_char = 8'd0;
            for (k = LINE_CHARS-1; k >= 0; k = k - 1) begin
                c = text[8*k +: 8];
                if (first_char == 8'd0 && c != 8'd0 && c != " " && c != "\t"
                        && c != "\n" && c != "\r")
                    first_char = c;
            end
        end
    endfunction

    function automatic integer plain(input real value);
        plain = value == value && value < 1.0e6 && value > -1.0e6;
    endfunction

    initial begin : load_settings
        integer         file, fields, line_number, index;
        reg [8*LINE_CHARS-1:0] line;
        reg [8*16-1:0]  keyword, code, extra;
        real            first, second;
        real            setting_db [0:3];
        real            setting_deg[0:3];
        reg  [3:0]      setting_seen;
        integer         off_lines;

        settings_read = 1'b0;
        have_settings = 1'b0;
        off_db        = 0.0;
        off_deg       = 0.0;
        turn_on_rows  = 0;
        for (index = 0; index < 3; index = index + 1) begin
            cell_db[index]  = 0.0;
            cell_deg[index] = 0.0;
        end

        if (SETTINGS != "") begin
            file = $fopen(SETTINGS, "r");
            if (file == 0) $fatal(1, "biapa_model: cannot open %0s", SETTINGS);

            setting_seen = 4'b0000;
            off_lines    = 0;
            line_number  = 0;
            while (!$feof(file)) begin
                line = 0;
                if ($fgets(line, file) != 0) begin
                    line_number = line_number + 1;
                    keyword = 0;
                    code    = 0;
                    extra   = 0;
                    if (first_char(line) == 8'd0 || first_char(line) == "#") begin
                        // blank or comment
                    end else if ($sscanf(line, "%s", keyword) == 1 && keyword == "off") begin
                        fields = $sscanf(line, "%s %f %f %s", keyword, first, second, extra);
                        if (fields != 3 || !plain(first) || !plain(second))
                            $fatal(1, "biapa_model: line %0d of %0s is not off <gain_db> <phase_deg>",
                                   line_number, SETTINGS);
                        if (off_lines > 0)
                            $fatal(1, "biapa_model: line %0d of %0s is a second off line",
                                   line_number, SETTINGS);
                        off_lines = off_lines + 1;
                        off_db    = first;
                        off_deg   = second;
                    end else if (keyword == "setting") begin
                        fields = $sscanf(line, "%s %s %f %f %s", keyword, code, first, second, extra);
                        if (fields != 4 || !plain(first) || !plain(second))
                            $fatal(1, "biapa_model: line %0d of %0s is not setting <code> <gain_db> <phase_deg>",
                                   line_number, SETTINGS);
                        case (code)
                            "0":     index = 0;
                            "1":     index = 1;
                            "3":     index = 2;
                            "7":     index = 3;
                            default: $fatal(1, "biapa_model: line %0d of %0s has a code that is not 0, 1, 3 or 7",
                                            line_number, SETTINGS);
                        endcase
                        if (setting_seen[index])
                            $fatal(1, "biapa_model: line %0d of %0s repeats setting %0s",
                                   line_number, SETTINGS, code);
                        setting_seen[index] = 1'b1;
                        setting_db[index]   = first;
                        setting_deg[index]  = second;
                    end else if (keyword == "turnon") begin
                        fields = $sscanf(line, "%s %f %f %s", keyword, first, second, extra);
                        if (fields != 3 || !plain(first) || !plain(second))
                            $fatal(1, "biapa_model: line %0d of %0s is not turnon <time_ns> <gain_db>",
                                   line_number, SETTINGS);
                        if (turn_on_rows >= MAX_TURN_ON)
                            $fatal(1, "biapa_model: line %0d of %0s is past %0d turnon lines",
                                   line_number, SETTINGS, MAX_TURN_ON);
                        if (first < 0.0 || (turn_on_rows > 0 && first <= turn_on_ns[turn_on_rows-1]))
                            $fatal(1, "biapa_model: line %0d of %0s has a turnon time that does not rise from 0",
                                   line_number, SETTINGS);
                        turn_on_ns[turn_on_rows] = first;
                        turn_on_db[turn_on_rows] = second;
                        turn_on_rows = turn_on_rows + 1;
                    end else begin
                        $fatal(1, "biapa_model: line %0d of %0s starts with no known keyword",
                               line_number, SETTINGS);
                    end
                end
            end
            $fclose(file);

            if (off_lines == 0)
                $fatal(1, "biapa_model: %0s has no off line", SETTINGS);
            if (!setting_seen[0]) $fatal(1, "biapa_model: %0s has no setting 0 line", SETTINGS);
            if (!setting_seen[1]) $fatal(1, "biapa_model: %0s has no setting 1 line", SETTINGS);
            if (!setting_seen[2]) $fatal(1, "biapa_model: %0s has no setting 3 line", SETTINGS);
            if (!setting_seen[3]) $fatal(1, "biapa_model: %0s has no setting 7 line", SETTINGS);
            if (turn_on_rows < 2)
                $fatal(1, "biapa_model: %0s has fewer than two turnon lines", SETTINGS);
            if (turn_on_db[turn_on_rows-1] > 1.0e-3 || turn_on_db[turn_on_rows-1] < -1.0e-3)
                $fatal(1, "biapa_model: the last turnon line of %0s is not 0 dB", SETTINGS);

            // each cell is the ratio of the codes on either side of it
            for (index = 0; index < 3; index = index + 1) begin
                cell_db[index]  = setting_db[index+1]  - setting_db[index];
                cell_deg[index] = setting_deg[index+1] - setting_deg[index];
            end
            have_settings = 1'b1;
        end
        settings_read = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Curves
    // ------------------------------------------------------------------------

    // cubic Hermite segment between two rows
    function automatic real hermite(input real x0, input real y0, input real m0,
                                    input real x1, input real y1, input real m1,
                                    input real x);
        real width, t;
        begin
            width   = x1 - x0;
            t       = (x - x0)/width;
            hermite = (1.0 + 2.0*t)*(1.0 - t)*(1.0 - t)*y0
                    + t*(1.0 - t)*(1.0 - t)*width*m0
                    + t*t*(3.0 - 2.0*t)*y1
                    + t*t*(t - 1.0)*width*m1;
        end
    endfunction

    // Below the table the small-signal gain and phase hold, above it both
    // follow the last secant in dB.
    task automatic curves(input real x, output real gain, output real phase);
        integer k;
        begin
            if (x <= pin_dbm[0]) begin
                gain  = gain_db[0];
                phase = phase_deg[0];
            end else if (x >= pin_dbm[rows-1]) begin
                gain  = gain_db[rows-1]   + gain_slope[rows-1]*(x - pin_dbm[rows-1]);
                phase = phase_deg[rows-1] + phase_slope[rows-1]*(x - pin_dbm[rows-1]);
            end else begin
                k = 1;
                while (x > pin_dbm[k]) k = k + 1;
                gain  = hermite(pin_dbm[k-1], gain_db[k-1],   gain_slope[k-1],
                                pin_dbm[k],   gain_db[k],     gain_slope[k],   x);
                phase = hermite(pin_dbm[k-1], phase_deg[k-1], phase_slope[k-1],
                                pin_dbm[k],   phase_deg[k],   phase_slope[k],  x);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Turn-on
    // ------------------------------------------------------------------------

    real    rise_ns = 0.0;
    integer rises   = 0;
    integer served  = 0;
    reg     tick    = 1'b0;

    always @(posedge pa_en) begin
        rise_ns = $realtime;
        rises   = rises + 1;
    end

    // The output has to move while the inputs stand still, so a tick wakes
    // the envelope until the last turnon point has passed.
    always begin : turn_on_clock
        wait (rises != served && settings_read);
        served = rises;
        while (have_settings && pa_en === 1'b1
               && $realtime - rise_ns <= turn_on_ns[turn_on_rows-1] + TICK_NS) begin
            #(TICK_NS) tick = !tick;
        end
    end

    // gain in dB relative to the settled gain, linear in time
    function automatic real turn_on_gain(input real since_ns);
        integer k;
        begin
            if (!have_settings) begin
                turn_on_gain = 0.0;
            end else if (since_ns <= turn_on_ns[0]) begin
                turn_on_gain = turn_on_db[0];
            end else if (since_ns >= turn_on_ns[turn_on_rows-1]) begin
                turn_on_gain = turn_on_db[turn_on_rows-1];
            end else begin
                k = 1;
                while (since_ns > turn_on_ns[k]) k = k + 1;
                turn_on_gain = turn_on_db[k-1] + (turn_on_db[k] - turn_on_db[k-1])
                             *(since_ns - turn_on_ns[k-1])/(turn_on_ns[k] - turn_on_ns[k-1]);
            end
        end
    endfunction

    // ------------------------------------------------------------------------
    // Envelope
    // ------------------------------------------------------------------------

    // Unknown control inputs give no output.
    always @(in_re or in_im or pa_en or att or tick or rows or settings_read) begin : envelope
        real    x_re, x_im, power, gain, phase, magnitude, angle, step_db, step_deg;
        integer k;
        if (rows == 0 || !settings_read || $isunknown(pa_en)
                || $isunknown(att[0]) || $isunknown(att[1]) || $isunknown(att[2])) begin
            out_re = 0.0;
            out_im = 0.0;
        end else if (!pa_en) begin
            if (have_settings) begin
                magnitude = $pow(10.0, off_db/20.0);
                angle     = off_deg*PI/180.0;
                out_re    = magnitude*(in_re*$cos(angle) - in_im*$sin(angle));
                out_im    = magnitude*(in_re*$sin(angle) + in_im*$cos(angle));
            end else begin
                out_re = 0.0;
                out_im = 0.0;
            end
        end else begin
            // attenuator cells ahead of the chain
            step_db  = 0.0;
            step_deg = 0.0;
            for (k = 0; k < 3; k = k + 1) begin
                if (att[k]) begin
                    step_db  = step_db  + cell_db[k];
                    step_deg = step_deg + cell_deg[k];
                end
            end
            if (att == 3'b000) begin
                x_re = in_re;
                x_im = in_im;
            end else begin
                magnitude = $pow(10.0, step_db/20.0);
                angle     = step_deg*PI/180.0;
                x_re      = magnitude*(in_re*$cos(angle) - in_im*$sin(angle));
                x_im      = magnitude*(in_re*$sin(angle) + in_im*$cos(angle));
            end

            // chain curves, then the turn-on envelope
            power = (x_re*x_re + x_im*x_im)/(2.0*R0);
            if (power <= 0.0) begin
                out_re = 0.0;
                out_im = 0.0;
            end else begin
                curves(10.0*$log10(power/1.0e-3), gain, phase);
                gain      = gain + turn_on_gain($realtime - rise_ns);
                magnitude = $pow(10.0, gain/20.0);
                angle     = phase*PI/180.0;
                out_re    = magnitude*(x_re*$cos(angle) - x_im*$sin(angle));
                out_im    = magnitude*(x_re*$sin(angle) + x_im*$cos(angle));
            end
        end
    end

endmodule
