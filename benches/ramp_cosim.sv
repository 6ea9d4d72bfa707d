// ==============================================================================
// ramp_cosim.sv: biapa_ctrl on one input and one output vector
// ==============================================================================

// d_cosim maps bracketed node lists onto vector ports, most significant bit
// first, and one vector each way keeps the order fixed.
`timescale 1ns/1ps

module ramp_cosim (
    input  logic [4:0] pins_in,     // clk rst_n en gain[1] gain[0]
    output logic [3:0] pins_out     // pa_en att[2] att[1] att[0]
);

    biapa_ctrl controller (
        .clk   (pins_in[4]),
        .rst_n (pins_in[3]),
        .en    (pins_in[2]),
        .gain  (pins_in[1:0]),
        .pa_en (pins_out[3]),
        .att   (pins_out[2:0])
    );

endmodule
