// saawta model conversion testbench

`timescale 1ns/1ps

module saawta_model_tb;

    localparam real tick_ns = 6.25;
    localparam real conversion_ns = 16 * tick_ns;
    localparam real clock_delay_ns = 1.1;
    localparam real reset_release_ns = 20.1;
    localparam real first_tick_ns = 26.0;
    localparam real input_delay_ns = 7.0;
    localparam real read_tick = 15.7;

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

    // Clock and reset, timed as in the transistor benches
    initial begin
        #(clock_delay_ns);
        forever begin
            clk = 1'b1;
            #(tick_ns / 2);
            clk = 1'b0;
            #(tick_ns / 2);
        end
    end

    initial #(reset_release_ns) rst_n = 1'b1;

    // Time each decision from az opening to the first rise of valid
    realtime az_opened = 0;
    realtime valid_rose = -1;

    always @(negedge dut.az) begin
        az_opened = $realtime;
        valid_rose = -1;
    end

    always @(posedge valid)
        if (valid_rose < 0 && !dut.az)
            valid_rose = $realtime;

    // Apply each conversion's inputs after the last done pulse and print its result
    string stimulus;
    integer conversions = 0;
    integer file;
    integer index;
    integer fields;
    real level [0:7];

    task automatic read_line(input integer expected);
        fields = $fscanf(file, "%d %f %f %f %f %f %f %f %f\n", index,
                         level[0], level[1], level[2], level[3], level[4], level[5], level[6], level[7]);
        if (fields != 9 || index != expected) begin
            $display("error: stimulus line %0d is garbled", expected);
            $fatal(1);
        end
    endtask

    initial begin
        realtime start;
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("conversions=%d", conversions)) begin
            $display("error: give +stimulus=FILE and +conversions=N");
            $fatal(1);
        end
        file = $fopen(stimulus, "r");
        if (file == 0) begin
            $display("error: cannot open %s", stimulus);
            $fatal(1);
        end

        read_line(0);
        for (int k = 0; k < 8; k++)
            input_v[k] = level[k];

        for (int n = 0; n < conversions; n++) begin
            start = first_tick_ns + n * conversion_ns;
            if (n > 0) begin
                read_line(n);
                #(start + input_delay_ns - $realtime);
                for (int k = 0; k < 8; k++)
                    input_v[k] = level[k];
            end
            #(start + read_tick * tick_ns - $realtime);
            $display("conversion %0d code %0d valid %0d decision_ns %0.4f", n, code_q, valid_q,
                     valid_rose > az_opened ? valid_rose - az_opened : -1.0);
        end
        $fclose(file);
        $finish;
    end

endmodule
