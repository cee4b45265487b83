// Conversion control for d_cosim

`timescale 1ns/100ps

// d_cosim starts every output at 0 in the operating point. The two outputs that are high in
// reset leave here inverted and are inverted back in ctrl_cosim.inc, so the operating point
// of a bench is the control's reset state.
module ctrl_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] win,
    output logic       az,
    output logic       ref_s,
    output logic       trk,
    output logic       boost,
    output logic       latch_rst_n,
    output logic       freeze,
    output logic       park_n,
    output logic [2:0] code,
    output logic       valid,
    output logic [2:0] code_q,
    output logic       valid_q,
    output logic       done
);

    logic latch_rst;
    logic park;

    saawta_ctrl control (
        .clk(clk), .rst_n(rst_n), .win(win),
        .az(az), .ref_s(ref_s), .trk(trk), .boost(boost), .latch_rst(latch_rst), .freeze(freeze),
        .park(park), .code(code), .valid(valid), .code_q(code_q), .valid_q(valid_q), .done(done)
    );

    assign latch_rst_n = ~latch_rst;
    assign park_n      = ~park;

endmodule
