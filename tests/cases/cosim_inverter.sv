`timescale 1ns/1ps

// inverter for the co-simulation path test
module cosim_inverter (
    input  logic in,
    output logic out
);
    assign out = ~in;
endmodule
