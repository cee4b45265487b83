// saawta model park testbench

`timescale 1ns/1ps

module park_tb;

    localparam real tick_ns = 6.25;
    localparam real read_ns = 26.0 + 15.7 * tick_ns;
    localparam real reset_again_ns = 26.0 + 23.5 * tick_ns;

    real vdd = 1.8;
    real iref = 10e-6;
    real input_v [0:7];
    real out;
    real supply_current;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [2:0] code, code_q;
    logic valid, valid_q, done;

    saawta_model dut (
        .vdd(vdd), .in0(input_v[0]), .in1(input_v[1]), .in2(input_v[2]), .in3(input_v[3]),
        .in4(input_v[4]), .in5(input_v[5]), .in6(input_v[6]), .in7(input_v[7]), .iref(iref),
        .clk(clk), .rst_n(rst_n), .out(out), .code(code), .valid(valid), .code_q(code_q),
        .valid_q(valid_q), .done(done), .supply_current(supply_current)
    );

    // Clock, as in the model testbench
    initial begin
        #1.1;
        forever begin
            clk = 1'b1;
            #(tick_ns / 2);
            clk = 1'b0;
            #(tick_ns / 2);
        end
    end

    // Print out before the first clock edge, in reset, after the first copy and in a second reset
    initial begin
        for (int k = 0; k < 8; k++)
            input_v[k] = 0.8;
        input_v[3] = 1.2;
        #0.5;
        $display("out start %0.6f", out);
        #(19.0 - $realtime);
        $display("out reset %0.6f", out);
        #(20.1 - $realtime);
        rst_n = 1'b1;
        #(read_ns - $realtime);
        $display("out copied %0.6f code %0d valid %0d", out, code_q, valid_q);

        // Reset in tick 7, where only park moves and out has settled, so park must wake the model
        #(reset_again_ns - $realtime);
        rst_n = 1'b0;
        #3.0;
        $display("out reset_again %0.6f", out);
        $finish;
    end

endmodule
