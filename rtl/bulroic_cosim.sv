`timescale 1ns / 1ns

// Input and output vectors only, because d_cosim maps ports by position. An output vector
// wider than 32 bits stalls d_cosim's Icarus bridge at the first time step, so the outputs
// go out as the switch phases and the rest.
module bulroic_cosim (
    input  logic [12:0] pins_in,
    output logic [7:0]  phases_out,
    output logic [24:0] pins_out
);

    logic       rst, s1, sin, can, rrst, az, clr, strobe, gate, valid, ovr, unr;
    logic [2:0] cfen, cdsen;
    logic [4:0] trimo;
    logic [9:0] dout;

    bulroic_ctrl control (
        .clk   (pins_in[12]),
        .rst_n (pins_in[11]),
        .start (pins_in[10]),
        .comp  (pins_in[9]),
        .gain  (pins_in[8:7]),
        .cdsg  (pins_in[6:5]),
        .trim  (pins_in[4:0]),
        .rst, .s1, .sin, .can, .rrst, .az, .clr, .strobe,
        .cfen, .cdsen, .trimo, .gate,
        .dout, .valid, .ovr, .unr
    );

    assign phases_out = {rst, s1, sin, can, rrst, az, clr, strobe};
    assign pins_out = {cfen, cdsen, trimo, gate, dout, valid, ovr, unr};

endmodule
