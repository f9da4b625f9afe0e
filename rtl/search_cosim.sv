// Search logic with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ns

module search_cosim (
    input  logic [4:0]  din,   // {lo_ok, hi, mode, rstn, clk}
    output logic [17:0] dout   // {dac_mode, under, over, lock, gain, gsel, code, byp, stb, ph}
);

    search core (
        .clk      (din[0]),
        .rstn     (din[1]),
        .mode     (din[2]),
        .hi       (din[3]),
        .lo_ok    (din[4]),
        .ph       (dout[0]),
        .stb      (dout[1]),
        .byp      (dout[2]),
        .code     (dout[5:3]),
        .gsel     (dout[10:6]),
        .gain     (dout[13:11]),
        .lock     (dout[14]),
        .over     (dout[15]),
        .under    (dout[16]),
        .dac_mode (dout[17])
    );

endmodule
