// Controller for d_cosim

// The port order is lost in the Verilator build, so the bus is one vector each way.
// d_cosim lists a vector from its most significant bit down.
module controller_cosim (
    input  logic [3:0]  inputs,
    output logic [23:0] outputs
);

    // Inputs: CLK PD CMP CHK
    // Outputs: PHI RUN CHECK TAPSEL ACTIVE DISCH EN1[A..I] EN2[A..I]
    controller core (
        .clk    (inputs[3]),
        .pd     (inputs[2]),
        .cmp    (inputs[1]),
        .chk    (inputs[0]),
        .phi    (outputs[23]),
        .run    (outputs[22]),
        .check  (outputs[21]),
        .tapsel (outputs[20]),
        .active (outputs[19]),
        .disch  (outputs[18]),
        .en1    (outputs[17:9]),
        .en2    (outputs[8:0])
    );

endmodule
