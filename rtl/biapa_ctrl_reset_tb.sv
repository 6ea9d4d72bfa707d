// ==============================================================================
// biapa_ctrl_reset_tb.sv: unknown outputs around reset
// ==============================================================================

`timescale 1ns/1ps

module biapa_ctrl_reset_tb;

    localparam real    PERIOD_NS    = 31.25;
    localparam integer AFTER_CLOCKS = 20;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       en    = 1'bx;
    logic [1:0] gain  = 2'bxx;
    logic       pa_en;
    logic [2:0] att;

    integer unknowns = 0;
    integer checks   = 0;
    integer seed     = 2917;
    integer round, clock;

    biapa_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .gain(gain), .pa_en(pa_en), .att(att)
    );

    always #(PERIOD_NS/2.0) clk = !clk;

    // Each output is tested on its own, because Icarus returns 1 for
    // $isunknown of any concatenation.
    task automatic check(input [8*32-1:0] where);
        begin
            checks = checks + 1;
            if ($isunknown(pa_en)) begin
                unknowns = unknowns + 1;
                $display("%0.2f ns: pa_en unknown %0s", $realtime, where);
            end
            if ($isunknown(att[0])) begin
                unknowns = unknowns + 1;
                $display("%0.2f ns: att[0] unknown %0s", $realtime, where);
            end
            if ($isunknown(att[1])) begin
                unknowns = unknowns + 1;
                $display("%0.2f ns: att[1] unknown %0s", $realtime, where);
            end
            if ($isunknown(att[2])) begin
                unknowns = unknowns + 1;
                $display("%0.2f ns: att[2] unknown %0s", $realtime, where);
            end
        end
    endtask

    // unknown and random inputs in turn
    task automatic scramble(input integer turn);
        begin
            if (turn % 2 == 0) begin
                en   = 1'bx;
                gain = 2'bxx;
            end else begin
                en   = $random(seed);
                gain = $random(seed);
            end
        end
    endtask

    task automatic known_inputs;
        begin
            en   = $unsigned($random(seed)) % 4 != 0;
            gain = $random(seed);
        end
    endtask

    // ------------------------------------------------------------------------
    // Reset with the inputs unknown
    // ------------------------------------------------------------------------

    // Round 0 asserts reset at power-up ahead of the first edge, while every
    // flop is unknown. Round 1 asserts it in the middle of a ramp, 9.4 ns
    // after an edge.
    initial begin
        for (round = 0; round < 2; round = round + 1) begin
            if (round == 0) #5.3;
            else            #9.4;
            rst_n = 1'b0;
            scramble(0);
            #0.5 check("0.5 ns after assertion");

            for (clock = 0; clock < 8; clock = clock + 1) begin
                @(negedge clk) #3.0 scramble(clock + 1);
                @(posedge clk) #1.0 check("in reset");
            end

            // Released 0.3 ns after an edge as from a register, then between
            // edges. The inputs stay unknown up to the second edge after
            // release, which the synchronizer must still hold in reset.
            if (round == 0) @(posedge clk) #0.3;
            else            #11.2;
            rst_n = 1'b1;
            scramble(0);
            #0.1 check("at release");
            @(posedge clk) #1.0 check("first edge after release");
            @(posedge clk) #1.0 check("second edge after release");
            known_inputs;

            for (clock = 0; clock < AFTER_CLOCKS; clock = clock + 1) begin
                @(posedge clk) #1.0 check("after release");
                @(negedge clk) known_inputs;
            end

            // a ramp for the second round to break into
            @(negedge clk);
            en   = 1'b1;
            gain = 2'd3;
            repeat (4) @(posedge clk);
        end

        $display("reset checks: %0d of four outputs", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
