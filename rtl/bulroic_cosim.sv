`timescale 1ns / 1ns

// One input and one output vector, because d_cosim maps ports by position.
module bulroic_cosim (
    input  logic [12:0] pins_in,
    output logic [32:0] pins_out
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

    assign pins_out = {rst, s1, sin, can, rrst, az, clr, strobe, cfen, cdsen, trimo, gate, dout, valid, ovr, unr};

endmodule
