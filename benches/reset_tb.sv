// Reset test of the conversion control and the model

`timescale 1ns/1ps

module reset_tb;

    localparam real tick_ns = 6.25;
    localparam int conversions = 4;

    logic clk;
    logic rst_n;
    logic [7:0] win;

    logic az, ref_s, trk, boost, latch_rst, freeze, park, valid, valid_q, done;
    logic [2:0] code, code_q;

    real vdd = 0.0;
    real iref = 0.0;
    real input_v [0:7] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real out, supply_current;
    logic [2:0] model_code, model_code_q;
    logic model_valid, model_valid_q, model_done;

    int unknown_outputs = 0;
    int samples = 0;
    bit clock_running = 1'b0;

    saawta_ctrl dut (
        .clk(clk), .rst_n(rst_n), .win(win),
        .az(az), .ref_s(ref_s), .trk(trk), .boost(boost), .latch_rst(latch_rst), .freeze(freeze),
        .park(park), .code(code), .valid(valid), .code_q(code_q), .valid_q(valid_q), .done(done)
    );

    saawta_model macro (
        .vdd(vdd), .in0(input_v[0]), .in1(input_v[1]), .in2(input_v[2]), .in3(input_v[3]),
        .in4(input_v[4]), .in5(input_v[5]), .in6(input_v[6]), .in7(input_v[7]), .iref(iref),
        .clk(clk), .rst_n(rst_n), .out(out), .code(model_code), .valid(model_valid),
        .code_q(model_code_q), .valid_q(model_valid_q), .done(model_done),
        .supply_current(supply_current)
    );

    // Count the unknown bits of a group of outputs
    task automatic count(input string when, input string name, input logic [15:0] bits, input int width);
        int unknown = 0;
        string text = "";
        for (int k = width - 1; k >= 0; k--) begin
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                unknown++;
            text = {text, $sformatf("%b", bits[k])};
        end
        if (unknown > 0)
            $display("unknown: %s, %s = %s", when, name, text);
        unknown_outputs += unknown;
    endtask

    task automatic sample(input string when, input bit with_live_code);
        samples++;
        count(when, "az ref_s trk boost latch_rst freeze park", {az, ref_s, trk, boost, latch_rst, freeze, park}, 7);
        count(when, "code_q valid_q done", {code_q, valid_q, done}, 5);
        count(when, "model code_q valid_q done", {model_code_q, model_valid_q, model_done}, 5);
        count(when, "model code valid", {model_code, model_valid}, 4);
        if (with_live_code)
            count(when, "code valid", {code, valid}, 4);
    endtask

    // Stand in for the latches: latch 3 sets in the compare phase, and every latch resets with latch_rst
    always @(negedge latch_rst) if (rst_n === 1'b1) #(2.0 * tick_ns) win = 8'b0000_1000;
    always @(posedge latch_rst) win = 8'd0;

    // Sample every output 0.5 ns after each clock edge once the inputs are known
    always @(clk) if (clock_running) begin
        #0.5;
        sample($sformatf("%0.3f ns", $realtime), 1'b1);
    end

    initial begin
        // Hold reset with every input unknown. The live code follows win, which is
        // unknown here, so only the registered outputs are counted.
        #1.0;
        rst_n = 1'b0;
        #20.0;
        $display("reset: inputs at X, rst_n low");
        sample("reset with inputs at X", 1'b0);

        // Known inputs and a running clock, reset still low
        $display("reset: inputs known, rst_n low");
        vdd = 1.8;
        iref = 10e-6;
        for (int k = 0; k < 8; k++)
            input_v[k] = k == 3 ? 1.02 : 1.0;
        win = 8'd0;
        clk = 1'b0;
        clock_running = 1'b1;
        fork
            forever begin
                #(tick_ns / 2);
                clk = ~clk;
            end
        join_none

        // Release between edges and run a few conversions
        #(4.3 * tick_ns);
        $display("reset: rst_n released");
        rst_n = 1'b1;
        #(conversions * 16 * tick_ns);
        clock_running = 1'b0;
        #1.0;

        // The last conversion must have reported latch 3 through both paths
        $display("registered: code_q %0d valid_q %b, model code_q %0d valid_q %b",
                 code_q, valid_q, model_code_q, model_valid_q);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
