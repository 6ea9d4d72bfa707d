// ==============================================================================
// biapa_model.sv: complex-envelope model of the chain at one corner
// ==============================================================================

// The envelope is taken at 2.4 GHz. The input is the available wave at rfin
// (peak volts into 50 ohm) and the output is v(rfout) (peak volts across the
// 50 ohm load), both as real and imaginary parts, so for an input of
// amplitude a the output is G(a) exp(j Phi(a)) times the input.
module biapa_model #(
    parameter TABLE = "biapa_model.tab"
) (
    input  real in_re,
    input  real in_im,
    output real out_re,
    output real out_im
);

    localparam integer MAX_ROWS = 64;
    localparam real    R0       = 50.0;
    localparam real    PI       = 3.14159265358979323846;

    // AM-AM and AM-PM table, by rising available input power
    integer rows;
    real    pin_dbm     [0:MAX_ROWS-1];
    real    gain_db     [0:MAX_ROWS-1];
    real    phase_deg   [0:MAX_ROWS-1];
    real    gain_slope  [0:MAX_ROWS-1];
    real    phase_slope [0:MAX_ROWS-1];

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
    // Envelope
    // ------------------------------------------------------------------------

    always @* begin : envelope
        real power, gain, phase, magnitude, angle;
        power = (in_re*in_re + in_im*in_im)/(2.0*R0);
        if (rows == 0 || power <= 0.0) begin
            out_re = 0.0;
            out_im = 0.0;
        end else begin
            curves(10.0*$log10(power/1.0e-3), gain, phase);
            magnitude = $pow(10.0, gain/20.0);
            angle     = phase*PI/180.0;
            out_re    = magnitude*(in_re*$cos(angle) - in_im*$sin(angle));
            out_im    = magnitude*(in_re*$sin(angle) + in_im*$cos(angle));
        end
    end

endmodule
