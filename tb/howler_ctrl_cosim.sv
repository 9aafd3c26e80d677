// howler_ctrl with its 50 MHz clock, for co-simulation in ngspice. d_cosim cannot take back an
// input edge that it has passed to Icarus when ngspice rejects a time step, so a clock fed in from
// the analog side is counted twice at times; a clock made here advances with Verilog time alone.
`timescale 1ns / 1ps

module howler_ctrl_cosim (
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] trim,
    output logic [5:0] code,
    output logic       bias_en,
    output logic       ready
);

    localparam real HALF_PERIOD = 10.0;

    logic clk = 1'b0;

    always #(HALF_PERIOD) clk = ~clk;

    howler_ctrl ctrl (.*);

endmodule
