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
    output logic [7:0] win,
    output real        supply_current
);

    `include `SAAWTA_PARAMS

    // Time step while the race, a latch or the copy moves; the model waits for events otherwise
    localparam real step_ns = 0.05;

    real residual_offset_v [0:7];
    real input_v [0:7];
    real effective_v [0:7];

    integer seed = 1;
    real offset_scale = 1.0;

    event inputs_changed;
    logic inputs_moved;
    logic quiet;
    real elapsed_ns;
    realtime az_opened_ns;

    integer leader;
    integer previous_leader;
    real leader_v;
    real leader_share;
    real rival_sum;
    real compare_time_ns;
    real race_time_ns;
    real race_integral_ns;
    logic race_resolved;
    real latch_time_ns;

    integer selected;
    real copy_target_v;
    real copy_change_v;
    real copy_limit_v;

    function automatic real interpolate_level(input real level_v, input real at_0v8, input real at_1v2);
        return at_0v8 + (at_1v2 - at_0v8) * (level_v - 0.8) / 0.4;
    endfunction

    function automatic real race_delay(input real level_v);
        return interpolate_level(level_v, race_delay_0v8_ns, race_delay_1v2_ns);
    endfunction

    function automatic real race_charge(input real level_v);
        return interpolate_level(level_v, race_charge_0v8_ns, race_charge_1v2_ns);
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

    always @(negedge az) az_opened_ns = $realtime;

    // Supply current, boosted tails in the sample phase
    always @* supply_current = boost ? supply_current_sample_a : supply_current_compare_a;

    initial begin
        win = 8'd0;
        out = 0.0;
        inputs_moved = 1'b1;
        quiet = 1'b0;
        az_opened_ns = 0;
        leader = 0;
        previous_leader = -1;
        race_integral_ns = 0.0;
        race_resolved = 1'b0;
        latch_time_ns = 0.0;

        forever begin
            // Step while something moves, else wait; nothing accumulates across a wait
            if (quiet) begin
                @(az or latch_rst or freeze or inputs_changed);
                elapsed_ns = 0.0;
            end else begin
                #(step_ns);
                elapsed_ns = step_ns;
            end

            // Rank the inputs with their residual offsets
            if (inputs_moved) begin
                inputs_moved = 1'b0;
                input_v[0] = in0; input_v[1] = in1; input_v[2] = in2; input_v[3] = in3;
                input_v[4] = in4; input_v[5] = in5; input_v[6] = in6; input_v[7] = in7;
                for (int k = 0; k < 8; k++)
                    effective_v[k] = input_v[k] + residual_offset_v[k];
                leader = 0;
                for (int k = 1; k < 8; k++)
                    if (effective_v[k] > effective_v[leader])
                        leader = k;
                leader_v = input_v[leader];

                // Share of the extractor current that the leader carries
                rival_sum = 0.0;
                for (int k = 0; k < 8; k++)
                    if (k != leader)
                        rival_sum += $exp(-(effective_v[leader] - effective_v[k]) / share_voltage_v);
                leader_share = 1.0 / (1.0 + rival_sum);
            end

            // Race: once the gate step has settled, the leader wins when its share beyond the
            // trip share, integrated over time, reaches the race charge. A new leader starts again.
            if (az) begin
                race_integral_ns = 0.0;
                race_resolved = 1'b0;
            end else begin
                if (leader != previous_leader) begin
                    race_integral_ns = 0.0;
                    race_resolved = 1'b0;
                end
                compare_time_ns = $realtime - az_opened_ns;
                race_time_ns = compare_time_ns - race_delay(leader_v);
                if (race_time_ns > 0 && leader_share > trip_share)
                    race_integral_ns += (leader_share - trip_share)
                                        * (race_time_ns < elapsed_ns ? race_time_ns : elapsed_ns);
                race_resolved = race_integral_ns >= race_charge(leader_v);
            end
            previous_leader = leader;

            // Latches: the leader's latch sets a latch delay after its release and the race
            if (latch_rst) begin
                win = 8'd0;
                latch_time_ns = 0.0;
            end else if (!freeze && win == 8'd0 && race_resolved) begin
                latch_time_ns += elapsed_ns;
                if (latch_time_ns >= latch_delay_ns - 1e-6)
                    win[leader] = 1'b1;
            end else begin
                latch_time_ns = 0.0;
            end

            // Copy: the selected input reaches out with slewing and first-order settling
            selected = -1;
            for (int k = 0; k < 8; k++)
                if (win[k])
                    selected = k;
            copy_target_v = out;
            if ($countones(win) == 1) begin
                copy_target_v = input_v[selected] + copy_offset_v;
                copy_change_v = (copy_target_v - out) * elapsed_ns / copy_time_constant_ns;
                copy_limit_v = copy_slew_rate_v_per_ns * elapsed_ns;
                if (copy_change_v > copy_limit_v)
                    copy_change_v = copy_limit_v;
                else if (copy_change_v < -copy_limit_v)
                    copy_change_v = -copy_limit_v;
                out = out + copy_change_v;
            end

            // Nothing moves while the latches are cleared in the sample phase, after a latch has
            // set and out has settled, below the trip share, or while a resolved race waits
            // for the latch release
            quiet = (copy_target_v - out < 1e-6 && out - copy_target_v < 1e-6)
                    && (az || freeze || win != 8'd0 || (!az && leader_share <= trip_share)
                        || (race_resolved && latch_rst));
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
    logic az, ref_s, trk, boost, latch_rst, freeze;

    saawta_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .win(win),
        .az(az), .ref_s(ref_s), .trk(trk), .boost(boost), .latch_rst(latch_rst), .freeze(freeze),
        .code(code), .valid(valid), .code_q(code_q), .valid_q(valid_q), .done(done)
    );

    saawta_analog analog (
        .vdd(vdd), .in0(in0), .in1(in1), .in2(in2), .in3(in3),
        .in4(in4), .in5(in5), .in6(in6), .in7(in7), .iref(iref), .out(out),
        .az(az), .ref_s(ref_s), .trk(trk), .boost(boost), .latch_rst(latch_rst), .freeze(freeze),
        .win(win), .supply_current(supply_current)
    );

endmodule
