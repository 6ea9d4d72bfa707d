// ==============================================================================
// biapa_ctrl.sv: enable and gain-ramp controller of the chain
// ==============================================================================

`timescale 1ns/1ps

module biapa_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] gain,
    output logic       pa_en,
    output logic [2:0] att
);

    // Clocks of bias settling, pa_en high with every cell in, before the
    // first cell is switched out. Four clocks (125 ns) cover the chain's
    // turn-on of up to 105 ns at the slow corners. The count is loaded one
    // short, because the edge that switches that cell out ends the last clock
    // of the wait.
    localparam logic [2:0] BIAS_WAIT = 3'd4;

    localparam logic [2:0] ALL_IN = 3'b111;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] wait_count;
    logic [2:0] target;

    // ------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Requested code
    // ------------------------------------------------------------------------

    always_comb begin
        case (gain)
            2'd3:    target = 3'b000;
            2'd2:    target = 3'b001;
            2'd1:    target = 3'b011;
            default: target = 3'b111;
        endcase
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The cells move one a clock, so att always holds a thermometer code.
    // A right shift switches the highest cell out and a left shift with a one
    // switches the next cell in.
    //
    // en rising again while the cells are being switched in finds pa_en still
    // high and the wait long over, so the ramp turns round at the next edge
    // and moves one cell a clock towards the requested code, with no second
    // wait and no pulse on pa_en. Once pa_en has fallen, en starts the whole
    // sequence again with a full wait.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pa_en      <= 1'b0;
            att        <= ALL_IN;
            wait_count <= 2'd0;
        end else if (!pa_en) begin
            att <= ALL_IN;
            if (en) begin
                pa_en      <= 1'b1;
                wait_count <= 2'(BIAS_WAIT - 3'd1);
            end
        end else if (en) begin
            if (wait_count != 2'd0)
                wait_count <= wait_count - 2'd1;
            else if (att > target)
                att <= {1'b0, att[2:1]};
            else if (att < target)
                att <= {att[1:0], 1'b1};
        end else begin
            wait_count <= 2'd0;
            if (att != ALL_IN)
                att <= {att[1:0], 1'b1};
            else
                pa_en <= 1'b0;
        end
    end

endmodule
