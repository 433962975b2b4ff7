`timescale 10ns / 10ns

// Input and output vectors only, because d_cosim maps ports by position. An output vector
// wider than 32 bits stalls d_cosim's Icarus bridge at the first time step, so the outputs
// go out as the switch phases and the rest.
//
// d_cosim holds every output at zero at the operating point, so the phases that are high in
// reset leave inverted and the harness turns them back. The operating point then has every
// reset switch closed. The 50 MHz clock is made here, one 10 ns tick a half period, because a
// clock from SPICE on the tick grid lost edges where d_cosim rounded its time down a tick.
module bulroic_cosim (
    input  logic [14:0] pins_in,
    output logic [7:0]  phases_out,
    output logic [26:0] pins_out
);

    logic       rst, s1, sin, can, rrst, az, clr, strobe, gate, valid, ovr, unr;
    logic [2:0] cfen, cdsen;
    logic [4:0] trimo;
    logic [1:0] lpfo;
    logic [9:0] dout;
    logic       clk = 1'b0;

    always #1 clk = ~clk;

    bulroic_ctrl control (
        .clk   (clk),
        .rst_n (pins_in[11]),
        .start (pins_in[10]),
        .comp  (pins_in[9]),
        .gain  (pins_in[8:7]),
        .cdsg  (pins_in[6:5]),
        .trim  (pins_in[4:0]),
        .lpf   (pins_in[13:12]),
        .cal   (pins_in[14]),
        .rst, .s1, .sin, .can, .rrst, .az, .clr, .strobe,
        .cfen, .cdsen, .trimo, .lpfo, .gate,
        .dout, .valid, .ovr, .unr
    );

    assign phases_out = {~rst, ~s1, ~sin, can, ~rrst, ~az, ~clr, strobe};
    assign pins_out = {lpfo, cfen, cdsen, trimo, gate, dout, valid, ovr, unr};

endmodule
