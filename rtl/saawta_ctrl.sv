// saawta conversion control

`timescale 1ns/100ps

module saawta_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] win,
    output logic       az,
    output logic       ref_s,
    output logic       trk,
    output logic       boost,
    output logic       latch_rst,
    output logic       freeze,
    output logic       park,
    output logic [2:0] code,
    output logic       valid,
    output logic [2:0] code_q,
    output logic       valid_q,
    output logic       done
);

    logic [3:0] tick;
    logic       armed;
    logic       sample;
    logic       compare;
    logic       latch_enable;
    logic       result_ready;
    logic [7:0] win_q;

    function automatic logic one_hot(input logic [7:0] bits);
        return (bits != 8'd0) && ((bits & (bits - 8'd1)) == 8'd0);
    endfunction

    function automatic logic [2:0] encode(input logic [7:0] bits);
        logic [2:0] index;
        index[0] = bits[1] | bits[3] | bits[5] | bits[7];
        index[1] = bits[2] | bits[3] | bits[6] | bits[7];
        index[2] = bits[4] | bits[5] | bits[6] | bits[7];
        return one_hot(bits) ? index : 3'd0;
    endfunction

    // Count ticks, with tick 0 on the first edge after reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick         <= 4'd15;
            armed        <= 1'b0;
            latch_enable <= 1'b0;
            sample       <= 1'b0;
            freeze       <= 1'b0;
            done         <= 1'b0;
            result_ready <= 1'b0;
            win_q        <= 8'd0;
        end else begin
            tick   <= tick + 4'd1;
            armed        <= tick != 4'd15;
            latch_enable <= tick >= 4'd8 && tick != 4'd15;
            sample <= tick <= 4'd5;
            freeze <= tick == 4'd13 || tick == 4'd14;
            done   <= tick == 4'd0 && result_ready;
            if (tick == 4'd14) begin
                win_q        <= win;
                result_ready <= 1'b1;
            end
        end
    end

    // Park the follower's hold node from reset up to tick 0 of the first conversion, while
    // no latch holds it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            park <= 1'b1;
        else
            park <= 1'b0;
    end

    // Start the compare phase on the falling edge in tick 7
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            compare <= 1'b0;
        else
            compare <= tick >= 4'd7;
    end

    // Gate the phases with armed, which falls on the rising edge of tick 0.
    // Each output combines one rising-edge and one falling-edge flop, and the
    // two never change together, so the outputs cannot glitch.
    assign az        = sample;
    assign ref_s     = sample;
    assign trk       = armed & compare;
    // Hold the latches clear until tick 9. Until then two close rivals still share
    // the extractor's settling current, and a race started earlier counts it for
    // both: at tick 8 a runner-up 9 mV down crossed 1.2 ns after the winner
    // (ss_cold), inside the spread of the latch mirrors.
    assign latch_rst = ~latch_enable;
    assign boost     = armed & ~compare;

    // Encode the live and the registered winner
    assign valid   = one_hot(win);
    assign code    = encode(win);
    assign valid_q = one_hot(win_q);
    assign code_q  = encode(win_q);

endmodule
