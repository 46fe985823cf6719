// Sequencer for ngspice
// Vlnggen orders the ports of the top by its own rules, so the pins travel as one vector
// each way. The first node of the instance's bracket is the vector's top bit.
module celda_seq_cosim (
    input  logic [2:0] pins_in,
    output logic [1:0] pins_out
);
    celda_seq sequencer (
        .en(pins_in[2]), .clk(pins_in[1]), .rst_n(pins_in[0]),
        .bias_en(pins_out[1]), .drive_en(pins_out[0]));
endmodule
