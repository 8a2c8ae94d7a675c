// ---------------------------------------------------------------------------
// ratwake_logic_cosim.sv  One-vector wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------

// The ngspice bridge built by vlnggen orders ports by its own rules and takes
// no port wider than 64 bits, so the logic is reached through one input vector
// and one output vector. The whole-receiver benches run the 16-bit length, so
// only CW[15:0] crosses the bridge and the upper codeword bits are held low.
module ratwake_logic_cosim (
    input  logic [29:0] inputs,
    output logic [1:0]  outputs
);

    ratwake_logic logic_core (
        .din   (inputs[0]),
        .clk   (inputs[1]),
        .ddin  (inputs[2]),
        .rst_n (inputs[3]),
        .len   (inputs[4]),
        .thr   (inputs[13:5]),
        .cw    ({240'd0, inputs[29:14]}),
        .en    (outputs[0]),
        .wu    (outputs[1])
    );

endmodule
