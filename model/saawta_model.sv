// saawta real-number model

`timescale 1ns/1ps

`ifndef SAAWTA_PARAMS
`define SAAWTA_PARAMS "saawta_params_tt.svh"
`endif

module saawta_analog (
    input  real        vdd,
    input  real        in0, in1, in2, in3, in4, in5, in6, in7,
    input  real        iref,
    output real        out,
    input  logic       az,
    input  logic       ref_s,
    input  logic       trk,
    input  logic       boost,
    input  logic       latch_rst,
    input  logic       freeze,
    input  logic       park,
    output logic [7:0] win,
    output real        supply_current
);

    `include `SAAWTA_PARAMS

    // Time step while the race or the copy moves; the model waits for events otherwise
    localparam real step_ns = 0.05;

    real residual_offset_v [0:7];
    real input_v [0:7];
    real effective_v [0:7];
    real seen_v [0:7];
    real share [0:7];
    real charge_fc [0:7];
    real crossed_ns [0:7];

    integer seed = 1;
    real offset_scale = 1.0;

    event inputs_changed;
    logic inputs_moved;
    logic quiet;
    realtime last_ns;
    realtime seen_ns;
    real elapsed_ns;
    real wait_ns;

    logic settling;
    logic racing;
    integer leader;
    real follower_current_a;
    real seen_top_v;
    real share_sum;
    real previous_charge_fc;
    real first_crossing_ns;
    real set_ns;
    logic pending;

    integer selected;
    real copy_target_v;
    real copy_change_v;
    real copy_limit_v;

    function automatic real between_levels(input real level_v, input real at_0v8, input real at_1v2);
        return at_0v8 + (at_1v2 - at_0v8) * (level_v - 0.8) / 0.4;
    endfunction

    // Draw the residual offsets after auto-zero
    initial begin
        integer micro_volts;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("offset_scale=%f", offset_scale))
            offset_scale = 1.0;
        for (int k = 0; k < 8; k++) begin
            micro_volts = $dist_normal(seed, 0, $rtoi(residual_offset_sigma_v * 1e6));
            residual_offset_v[k] = offset_scale * micro_volts * 1e-6;
        end
    end

    always @(in0, in1, in2, in3, in4, in5, in6, in7) begin
        inputs_moved = 1'b1;
        -> inputs_changed;
    end

    // Supply current, boosted tails in the sample phase
    always @* supply_current = boost ? supply_current_sample_a : supply_current_compare_a;

    initial begin
        win = 8'd0;
        out = park_level_v;
        inputs_moved = 1'b1;
        quiet = 1'b0;
        wait_ns = step_ns;
        last_ns = 0.0;
        seen_ns = 0.0;
        settling = 1'b0;
        racing = 1'b0;
        first_crossing_ns = -1.0;
        for (int k = 0; k < 8; k++) begin
            seen_v[k] = 0.0;
            charge_fc[k] = 0.0;
            crossed_ns[k] = -1.0;
        end

        forever begin
            // Step while something moves, else wait
            if (quiet)
                @(az or latch_rst or freeze or park or inputs_changed);
            else
                #(wait_ns);
            elapsed_ns = $realtime - last_ns;
            last_ns = $realtime;

            // Settle the inputs that the extractor sees, from a common level once az opens.
            // They settle in closed form since their last update, so they are updated only
            // where the race, an input or az needs them, which keeps the copy's steps short.
            if (racing || inputs_moved || settling != !az) begin
                for (int k = 0; k < 8; k++)
                    seen_v[k] = settling ? effective_v[k] + (seen_v[k] - effective_v[k])
                                           * $exp(-($realtime - seen_ns) / settling_time_constant_ns)
                                         : 0.0;
                seen_ns = $realtime;

                // Share the follower current by the seen inputs
                seen_top_v = seen_v[0];
                for (int k = 1; k < 8; k++)
                    if (seen_v[k] > seen_top_v)
                        seen_top_v = seen_v[k];
                share_sum = 0.0;
                for (int k = 0; k < 8; k++) begin
                    share[k] = $exp((seen_v[k] - seen_top_v) / share_voltage_v);
                    share_sum += share[k];
                end
            end

            // Race: each latch integrates its follower current less the floor, never below zero
            if (racing) begin
                for (int k = 0; k < 8; k++) begin
                    previous_charge_fc = charge_fc[k];
                    charge_fc[k] += (follower_current_a * share[k] / share_sum - floor_current_a)
                                    * elapsed_ns * 1e6;
                    if (charge_fc[k] < 0.0)
                        charge_fc[k] = 0.0;
                    if (crossed_ns[k] < 0.0 && charge_fc[k] >= trip_charge_fc) begin
                        crossed_ns[k] = $realtime - elapsed_ns * (charge_fc[k] - trip_charge_fc)
                                        / (charge_fc[k] - previous_charge_fc);
                        if (first_crossing_ns < 0.0 || crossed_ns[k] < first_crossing_ns)
                            first_crossing_ns = crossed_ns[k];
                    end
                end
            end

            // Rank the inputs with their residual offsets
            if (inputs_moved) begin
                inputs_moved = 1'b0;
                input_v[0] = in0; input_v[1] = in1; input_v[2] = in2; input_v[3] = in3;
                input_v[4] = in4; input_v[5] = in5; input_v[6] = in6; input_v[7] = in7;
                leader = 0;
                for (int k = 0; k < 8; k++) begin
                    effective_v[k] = input_v[k] + residual_offset_v[k];
                    if (effective_v[k] > effective_v[leader])
                        leader = k;
                end
                follower_current_a = between_levels(input_v[leader], follower_current_0v8_a,
                                                    follower_current_1v2_a);
            end

            // Latches: the first to cross, and any other within its lockout, set a latch delay
            // after their crossing; freeze blocks every set and latch_rst clears all
            pending = 1'b0;
            set_ns = 0.0;
            if (latch_rst) begin
                win = 8'd0;
                first_crossing_ns = -1.0;
                for (int k = 0; k < 8; k++) begin
                    charge_fc[k] = 0.0;
                    crossed_ns[k] = -1.0;
                end
            end else if (!freeze && first_crossing_ns >= 0.0) begin
                for (int k = 0; k < 8; k++)
                    if (!win[k] && crossed_ns[k] >= 0.0
                        && crossed_ns[k] <= first_crossing_ns + lockout_delay_ns) begin
                        if ($realtime >= crossed_ns[k] + latch_delay_ns - 1e-6)
                            win[k] = 1'b1;
                        else if (!pending || crossed_ns[k] + latch_delay_ns < set_ns) begin
                            pending = 1'b1;
                            set_ns = crossed_ns[k] + latch_delay_ns;
                        end
                    end
            end
            settling = !az;
            racing = !latch_rst && !freeze
                     && (first_crossing_ns < 0.0 || $realtime <= first_crossing_ns + lockout_delay_ns || pending);

            // Copy: park holds out at the park level, else the selected input reaches out
            // with slewing and first-order settling
            selected = -1;
            for (int k = 0; k < 8; k++)
                if (win[k])
                    selected = k;
            if (park)
                out = park_level_v;
            copy_target_v = out;
            if (!park && $countones(win) == 1) begin
                copy_target_v = input_v[selected] + copy_offset_v;
                copy_change_v = (copy_target_v - out) * elapsed_ns / copy_time_constant_ns;
                copy_limit_v = copy_slew_rate_v_per_ns * elapsed_ns;
                if (copy_change_v > copy_limit_v)
                    copy_change_v = copy_limit_v;
                else if (copy_change_v < -copy_limit_v)
                    copy_change_v = -copy_limit_v;
                out = out + copy_change_v;
            end

            // Step to the next set exactly; wait while nothing races and out has settled
            wait_ns = step_ns;
            if (pending && set_ns - $realtime < wait_ns)
                wait_ns = set_ns - $realtime > 1e-3 ? set_ns - $realtime : 1e-3;
            quiet = !racing && copy_target_v - out < 1e-6 && out - copy_target_v < 1e-6;
        end
    end

endmodule

module saawta_model (
    input  real        vdd,
    input  real        in0, in1, in2, in3, in4, in5, in6, in7,
    input  real        iref,
    input  logic       clk,
    input  logic       rst_n,
    output real        out,
    output logic [2:0] code,
    output logic       valid,
    output logic [2:0] code_q,
    output logic       valid_q,
    output logic       done,
    output real        supply_current
);

    logic [7:0] win;
    logic az, ref_s, trk, boost, latch_rst, freeze, park;

    saawta_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .win(win),
        .az(az), .ref_s(ref_s), .trk(trk), .boost(boost), .latch_rst(latch_rst), .freeze(freeze),
        .park(park), .code(code), .valid(valid), .code_q(code_q), .valid_q(valid_q), .done(done)
    );

    saawta_analog analog (
        .vdd(vdd), .in0(in0), .in1(in1), .in2(in2), .in3(in3),
        .in4(in4), .in5(in5), .in6(in6), .in7(in7), .iref(iref), .out(out),
        .az(az), .ref_s(ref_s), .trk(trk), .boost(boost), .latch_rst(latch_rst), .freeze(freeze),
        .park(park), .win(win), .supply_current(supply_current)
    );

endmodule
