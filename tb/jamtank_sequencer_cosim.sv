`timescale 1ns / 1ps

// d_cosim maps the vectors most significant bit first, so the digital ports
// of the instance are [en rst_n clk_ref] and [ready core_en settle bias_en].
module jamtank_sequencer_cosim (
    input  logic [2:0] din,
    output logic [3:0] dout
);

    jamtank_sequencer sequencer (
        .clk_ref (din[0]),
        .rst_n   (din[1]),
        .en      (din[2]),
        .bias_en (dout[0]),
        .settle  (dout[1]),
        .core_en (dout[2]),
        .ready   (dout[3])
    );

endmodule
