// Conversion control testbench

`timescale 1ns/1ps

module logic_tb;

    localparam real tick_ns = 6.25;
    localparam real half_ns = tick_ns / 2;
    localparam real conversion_ns = 16 * tick_ns;
    localparam real first_edge_ns = 10.0;
    localparam int max_conversions = 320;

    // The latch reset is released at tick 9, once the extractor has split close rivals
    localparam int latch_release_tick = 9;

    // Phase outputs, in the order of the edge records
    localparam int AZ = 0, REF = 1, TRK = 2, BOOST = 3, LATCH_RST = 4, FREEZE = 5, DONE = 6, PARK = 7;
    localparam int signals = 8;

    logic clk = 1'b0;
    logic rst_n;
    logic [7:0] win = 8'd0;

    logic az, ref_s, trk, boost, latch_rst, freeze, park, valid, valid_q, done;
    logic [2:0] code, code_q;

    real vdd = 1.8;
    real iref = 10e-6;
    real input_v [0:7];
    real out, supply_current;
    logic model_rst_n;
    logic [2:0] model_code, model_code_q;
    logic model_valid, model_valid_q, model_done;

    int checks = 0;
    int failures = 0;

    saawta_ctrl dut (
        .clk(clk), .rst_n(rst_n), .win(win),
        .az(az), .ref_s(ref_s), .trk(trk), .boost(boost), .latch_rst(latch_rst), .freeze(freeze),
        .park(park), .code(code), .valid(valid), .code_q(code_q), .valid_q(valid_q), .done(done)
    );

    saawta_model macro (
        .vdd(vdd), .in0(input_v[0]), .in1(input_v[1]), .in2(input_v[2]), .in3(input_v[3]),
        .in4(input_v[4]), .in5(input_v[5]), .in6(input_v[6]), .in7(input_v[7]), .iref(iref),
        .clk(clk), .rst_n(model_rst_n), .out(out), .code(model_code), .valid(model_valid),
        .code_q(model_code_q), .valid_q(model_valid_q), .done(model_done),
        .supply_current(supply_current)
    );

    // 160 MHz clock, rising edges at first_edge_ns + n tick_ns
    initial begin
        #(first_edge_ns);
        forever begin
            clk = 1'b1;
            #(half_ns);
            clk = 1'b0;
            #(half_ns);
        end
    end

    // Checks and their log

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (ok)
            $display("check %s: pass", name);
        else begin
            failures++;
            $display("check %s: FAIL (%s)", name, detail);
        end
    endtask

    function automatic bit one_hot(input logic [7:0] bits);
        return $countones(bits) == 1;
    endfunction

    function automatic int index_of(input logic [7:0] bits);
        for (int k = 0; k < 8; k++)
            if (bits[k])
                return k;
        return -1;
    endfunction

    // Timing of the conversions after the last reset release

    realtime start_ns;

    function automatic realtime next_rising_edge(input realtime t);
        return first_edge_ns + $ceil((t - first_edge_ns) / tick_ns + 1e-6) * tick_ns;
    endfunction

    function automatic realtime at(input realtime first, input int conversion, input real tick);
        return first + conversion * conversion_ns + tick * tick_ns;
    endfunction

    task automatic wait_until(input realtime t);
        if (t > $realtime)
            #(t - $realtime);
    endtask

    // Edge records: one bit for each half tick of each conversion

    logic [31:0] rises [0:signals-1][0:max_conversions-1];
    logic [31:0] falls [0:signals-1][0:max_conversions-1];
    bit recording = 1'b0;
    int unknown_edges = 0;

    task automatic clear_records;
        for (int s = 0; s < signals; s++)
            for (int n = 0; n < max_conversions; n++) begin
                rises[s][n] = 32'd0;
                falls[s][n] = 32'd0;
            end
    endtask

    task automatic record(input int signal, input logic level);
        realtime since;
        int conversion, half;
        if (!recording)
            return;
        since = $realtime - start_ns;
        conversion = $rtoi($floor((since + 0.01) / conversion_ns));
        half = $rtoi((since - conversion * conversion_ns) / half_ns + 0.5);
        if (since < -0.01 || conversion >= max_conversions)
            return;
        if (level === 1'b1)
            rises[signal][conversion] = rises[signal][conversion] | (32'd1 << half);
        else if (level === 1'b0)
            falls[signal][conversion] = falls[signal][conversion] | (32'd1 << half);
        else
            unknown_edges++;
    endtask

    always @(az) record(AZ, az);
    always @(ref_s) record(REF, ref_s);
    always @(trk) record(TRK, trk);
    always @(boost) record(BOOST, boost);
    always @(latch_rst) record(LATCH_RST, latch_rst);
    always @(freeze) record(FREEZE, freeze);
    always @(done) record(DONE, done);
    always @(park) record(PARK, park);

    // Time of the last park edge, for the checks at a reset release
    realtime park_changed_ns = 0.0;
    always @(park) park_changed_ns = $realtime;

    // Expected edges, in half ticks from tick 0. The first conversion after a
    // reset has no result to report and nothing to open at tick 0.
    function automatic logic [31:0] half_ticks(input int a, input int b);
        logic [31:0] bits = 32'd0;
        if (a >= 0) bits[a] = 1'b1;
        if (b >= 0) bits[b] = 1'b1;
        return bits;
    endfunction

    function automatic logic [31:0] expected_rises(input int signal, input bit first);
        case (signal)
            AZ, REF, BOOST: return half_ticks(2, -1);
            TRK: return half_ticks(15, -1);
            LATCH_RST: return first ? 32'd0 : half_ticks(0, -1);
            FREEZE: return half_ticks(28, -1);
            PARK: return 32'd0;
            default: return first ? 32'd0 : half_ticks(2, -1);
        endcase
    endfunction

    function automatic logic [31:0] expected_falls(input int signal, input bit first);
        case (signal)
            AZ, REF: return half_ticks(14, -1);
            BOOST: return half_ticks(15, -1);
            TRK, FREEZE: return first ? 32'd0 : half_ticks(0, -1);
            LATCH_RST: return half_ticks(2 * latch_release_tick, -1);
            PARK: return first ? half_ticks(0, -1) : 32'd0;
            default: return first ? 32'd0 : half_ticks(4, -1);
        endcase
    endfunction

    function automatic string edges_text(input logic [31:0] up, input logic [31:0] down);
        string text = "";
        for (int h = 0; h < 32; h++) begin
            if (up[h]) text = {text, $sformatf(" rise@%0.1f", h / 2.0)};
            if (down[h]) text = {text, $sformatf(" fall@%0.1f", h / 2.0)};
        end
        if (text == "")
            text = " none";
        return text;
    endfunction

    task automatic check_sequence(input string segment, input int conversions);
        string names [0:signals-1] = '{"az", "ref_s", "trk", "boost", "latch_rst", "freeze", "done", "park"};
        string texts [0:signals-1] = '{
            "closes at tick 1 and opens at tick 7",
            "closes at tick 1 and opens at tick 7",
            "closes at tick 7.5 and opens at tick 0",
            "closes at tick 1 and opens at tick 7.5",
            $sformatf("asserted at tick 0 and released at tick %0d", latch_release_tick),
            "asserted at ticks 14 and 15",
            "one clock wide at tick 1 after each result",
            "falls at tick 0 of the first conversion and stays low"};
        for (int s = 0; s < signals; s++) begin
            int wrong = 0;
            string detail = "";
            for (int n = 0; n < conversions; n++)
                if (rises[s][n] !== expected_rises(s, n == 0) || falls[s][n] !== expected_falls(s, n == 0)) begin
                    if (wrong == 0)
                        detail = $sformatf("conversion %0d:%s, expected%s", n,
                                           edges_text(rises[s][n], falls[s][n]),
                                           edges_text(expected_rises(s, n == 0), expected_falls(s, n == 0)));
                    wrong++;
                end
            check($sformatf("%s: %s %s in %0d conversions", segment, names[s], texts[s], conversions),
                  wrong == 0, $sformatf("%0d conversions wrong, first %s", wrong, detail));
        end
    endtask

    // Rules of the sequence, judged whenever a phase output moves

    int overlaps_trk_ref = 0, overlaps_trk_az = 0, overlaps_trk_boost = 0;
    int latches_open_in_sample = 0, latches_open_outside_compare = 0, freeze_in_reset = 0;
    int phase_samples = 0;

    always @(az or ref_s or trk or boost or latch_rst or freeze) begin
        #0.001;
        phase_samples++;
        if (trk !== 1'b0 && ref_s !== 1'b0) overlaps_trk_ref++;
        if (trk !== 1'b0 && az !== 1'b0) overlaps_trk_az++;
        if (trk !== 1'b0 && boost !== 1'b0) overlaps_trk_boost++;
        if (az !== 1'b0 && latch_rst !== 1'b1) latches_open_in_sample++;
        if (latch_rst !== 1'b1 && trk !== 1'b1) latches_open_outside_compare++;
        if (freeze !== 1'b0 && latch_rst !== 1'b0) freeze_in_reset++;
    end

    // Park, judged whenever it or the reset moves
    int park_low_in_reset = 0, park_high_in_conversion = 0;

    always @(park or rst_n) begin
        #0.001;
        if (rst_n === 1'b0 && park !== 1'b1) park_low_in_reset++;
        if (rst_n === 1'b1 && $realtime > start_ns && park !== 1'b0) park_high_in_conversion++;
    end

    // Latch vectors, registered

    task automatic apply_vector(input int conversion, input logic [7:0] bits);
        wait_until(at(start_ns, conversion, 10.2));
        win = bits;
    endtask

    task automatic clear_vector(input int conversion);
        wait_until(at(start_ns, conversion, 0.5));
        win = 8'd0;
    endtask

    task automatic check_result(input string name, input int conversion, input logic [7:0] captured);
        bit ok;
        wait_until(at(start_ns, conversion + 1, 1.5));
        if (one_hot(captured))
            ok = done === 1'b1 && valid_q === 1'b1 && code_q === index_of(captured);
        else
            ok = done === 1'b1 && valid_q === 1'b0;
        check(name, ok, $sformatf("win %b: done %b valid_q %b code_q %0d", captured, done, valid_q, code_q));
    endtask

    // Each vector is set in the compare phase and read at the next done
    task automatic vector_case(input string name, input int conversion, input logic [7:0] bits);
        apply_vector(conversion, bits);
        clear_vector(conversion + 1);
        check_result(name, conversion, bits);
    endtask

    // A latch that sets at, just before or just after the capture edge
    task automatic capture_edge_case(input string name, input int conversion, input logic [7:0] earlier,
                                     input logic [7:0] later, input real offset_ns);
        bit took_before, took_after;
        apply_vector(conversion, earlier);
        if (offset_ns == 0.0) begin
            wait_until(at(start_ns, conversion, 14.9));
            @(posedge clk);
        end else
            wait_until(at(start_ns, conversion, 15.0) + offset_ns);
        win = later;
        clear_vector(conversion + 1);
        wait_until(at(start_ns, conversion + 1, 1.5));
        took_before = one_hot(earlier) ? valid_q === 1'b1 && code_q === index_of(earlier) : valid_q === 1'b0;
        took_after = one_hot(later) ? valid_q === 1'b1 && code_q === index_of(later) : valid_q === 1'b0;
        if (offset_ns > 0.0)
            check(name, done === 1'b1 && took_before, $sformatf("valid_q %b code_q %0d", valid_q, code_q));
        else if (offset_ns < 0.0)
            check(name, done === 1'b1 && took_after, $sformatf("valid_q %b code_q %0d", valid_q, code_q));
        else
            check(name, done === 1'b1 && (took_before || took_after),
                  $sformatf("valid_q %b code_q %0d", valid_q, code_q));
    endtask

    // Reset in the middle of a conversion

    task automatic release_reset(input string segment, input realtime t);
        wait_until(t);
        rst_n = 1'b1;
        start_ns = next_rising_edge(t);
        clear_records;
        recording = 1'b1;

        // Check that park holds up to the first edge and falls on it
        wait_until(start_ns - 0.01);
        check($sformatf("%s: park held from the release at %0.2f ns to the first edge at %0.2f ns", segment, t, start_ns),
              park === 1'b1 && park_changed_ns < t,
              $sformatf("park %b, last edge at %0.3f ns", park, park_changed_ns));
        wait_until(start_ns + 0.01);
        check($sformatf("%s: park falls on the first edge, at tick 0", segment),
              park === 1'b0 && park_changed_ns > start_ns - 0.001 && park_changed_ns < start_ns + 0.001,
              $sformatf("park %b, last edge at %0.3f ns", park, park_changed_ns));
    endtask

    task automatic reset_case(input string segment, input int conversion, input real tick, input real release_ns);
        realtime asserted_ns;
        wait_until(at(start_ns, conversion, tick));
        recording = 1'b0;
        rst_n = 1'b0;
        asserted_ns = $realtime;
        #0.01;
        check($sformatf("%s: park rises at once", segment),
              park === 1'b1 && park_changed_ns == asserted_ns,
              $sformatf("park %b, last edge at %0.3f ns", park, park_changed_ns));
        check($sformatf("%s: every phase output goes to its reset state at once", segment),
              {az, ref_s, trk, boost, latch_rst, freeze} === 6'b000010,
              $sformatf("az %b ref_s %b trk %b boost %b latch_rst %b freeze %b",
                        az, ref_s, trk, boost, latch_rst, freeze));
        check($sformatf("%s: the registered result clears at once", segment),
              {done, valid_q, code_q} === 5'b00000,
              $sformatf("done %b valid_q %b code_q %0d", done, valid_q, code_q));
        win = 8'd0;

        // Release the reset and run a fresh conversion
        release_reset(segment, asserted_ns + release_ns);
        vector_case($sformatf("%s: first conversion after reset gives latch 5", segment), 0, 8'b0010_0000);
        vector_case($sformatf("%s: second conversion after reset gives latch 2", segment), 1, 8'b0000_0100);
        wait_until(at(start_ns, 2, 0.5));
        check_sequence(segment, 2);
    endtask

    // Whole conversions through the model

    task automatic model_conversions;
        realtime model_start;
        real base_v [0:2] = '{0.8, 1.0, 1.18};
        int winner;
        #22.0;
        model_rst_n = 1'b1;
        model_start = next_rising_edge($realtime);

        // Conversion n + 1 takes channel n 20 mV above the rest
        for (int n = 1; n <= 8; n++) begin
            winner = n - 1;
            wait_until(at(model_start, n, 2.0));
            for (int k = 0; k < 8; k++)
                input_v[k] = base_v[n % 3] + (k == winner ? 20e-3 : 0.0);
            wait_until(at(model_start, n, 13.5));
            check($sformatf("model: live code %0d at tick 13.5, 20 mV above the rest at %0.2f V", winner, base_v[n % 3]),
                  model_valid === 1'b1 && model_code === winner,
                  $sformatf("valid %b code %0d win %b", model_valid, model_code, macro.win));
            wait_until(at(model_start, n + 1, 1.5));
            check($sformatf("model: registered code %0d with done at tick 1", winner),
                  model_done === 1'b1 && model_valid_q === 1'b1 && model_code_q === winner,
                  $sformatf("done %b valid_q %b code_q %0d", model_done, model_valid_q, model_code_q));
        end
    endtask

    // Cases

    initial begin
        int conversion;
        logic [7:0] bits;
        int encoder_wrong, register_wrong;
        string detail, register_detail;

        // Assert the resets with an edge, which the asynchronous reset of the flops needs
        for (int k = 0; k < 8; k++)
            input_v[k] = 1.0;
        #1.0;
        rst_n = 1'b0;
        model_rst_n = 1'b0;
        fork
            model_conversions;
        join_none

        // Reset values
        #5.0;
        check("reset: phase outputs in their reset state",
              {az, ref_s, trk, boost, latch_rst, freeze} === 6'b000010,
              $sformatf("az %b ref_s %b trk %b boost %b latch_rst %b freeze %b", az, ref_s, trk, boost, latch_rst, freeze));
        check("reset: no result", {done, valid_q, code_q} === 5'b00000,
              $sformatf("done %b valid_q %b code_q %0d", done, valid_q, code_q));
        check("reset: park set", park === 1'b1, $sformatf("park %b", park));

        // Release 0.5 ns after an edge
        release_reset("first run", 23.0);

        // First conversion: no latch set
        vector_case("no latch set", 0, 8'd0);

        // One latch set, each channel
        for (int k = 0; k < 8; k++)
            vector_case($sformatf("latch %0d alone", k), 1 + k, 8'd1 << k);

        // Two and eight latches set
        vector_case("latches 0 and 7", 9, 8'b1000_0001);
        vector_case("latches 1 and 2", 10, 8'b0000_0110);
        vector_case("latches 6 and 7", 11, 8'b1100_0000);
        vector_case("all eight latches", 12, 8'hff);

        // A latch that sets around the capture edge at tick 15
        capture_edge_case("latch 1 sets 1 ps after the capture edge beside latch 7: code 7 kept",
                          13, 8'b1000_0000, 8'b1000_0010, 0.001);
        capture_edge_case("latch 1 sets 1 ps before the capture edge beside latch 7: not valid",
                          14, 8'b1000_0000, 8'b1000_0010, -0.001);
        capture_edge_case("latch 1 sets at the capture edge beside latch 7: code 7 or not valid",
                          15, 8'b1000_0000, 8'b1000_0010, 0.0);
        capture_edge_case("latch 1 sets alone at the capture edge: code 1 or not valid",
                          16, 8'b0000_0000, 8'b0000_0010, 0.0);
        capture_edge_case("win is registered at tick 15, not 0.1 ns before",
                          17, 8'b0000_0100, 8'b0000_1000, -0.1);
        capture_edge_case("win is registered at tick 15, not 0.1 ns after",
                          18, 8'b0000_0100, 8'b0001_0000, 0.1);

        // Every latch vector: live code and valid, registered code and valid
        encoder_wrong = 0;
        register_wrong = 0;
        detail = "";
        register_detail = "";
        for (int v = 0; v < 256; v++) begin
            conversion = 19 + v;
            bits = v;
            apply_vector(conversion, bits);
            #1.0;
            if (valid !== one_hot(bits) || (one_hot(bits) && code !== index_of(bits))) begin
                if (encoder_wrong == 0)
                    detail = $sformatf("win %b: valid %b code %0d", bits, valid, code);
                encoder_wrong++;
            end
            clear_vector(conversion + 1);
            wait_until(at(start_ns, conversion + 1, 1.5));
            if (done !== 1'b1 || valid_q !== one_hot(bits) || (one_hot(bits) && code_q !== index_of(bits))) begin
                if (register_wrong == 0)
                    register_detail = $sformatf("win %b: done %b valid_q %b code_q %0d", bits, done, valid_q, code_q);
                register_wrong++;
            end
        end
        check("live code and valid for all 256 latch vectors", encoder_wrong == 0,
              $sformatf("%0d wrong, first %s", encoder_wrong, detail));
        check("registered code and valid_q for all 256 latch vectors", register_wrong == 0,
              $sformatf("%0d wrong, first %s", register_wrong, register_detail));

        // The result holds from its capture to the next one
        conversion = 19 + 256;
        apply_vector(conversion, 8'b0000_1000);
        clear_vector(conversion + 1);
        apply_vector(conversion + 1, 8'b0100_0000);
        wait_until(at(start_ns, conversion + 1, 14.9));
        check("code 3 holds until the next capture", valid_q === 1'b1 && code_q === 3'd3 && done === 1'b0,
              $sformatf("valid_q %b code_q %0d done %b", valid_q, code_q, done));
        wait_until(at(start_ns, conversion + 1, 15.1));
        check("code 6 replaces it at tick 15", valid_q === 1'b1 && code_q === 3'd6,
              $sformatf("valid_q %b code_q %0d", valid_q, code_q));
        clear_vector(conversion + 2);
        wait_until(at(start_ns, conversion + 2, 0.9));
        check_sequence("first run", conversion + 2);

        // Reset at the done tick, in the compare phase with a latch set, and after the capture
        apply_vector(conversion + 2, 8'b0000_0001);
        clear_vector(conversion + 3);
        reset_case("reset at tick 1.3 with done high", conversion + 3, 1.3, 2.3 * tick_ns);
        apply_vector(2, 8'b0001_0000);
        reset_case("reset at tick 11.3 with latch 4 set", 2, 11.3, 2.3 * tick_ns);
        apply_vector(2, 8'b0001_0000);
        reset_case("reset at tick 15.3 after the capture", 2, 15.3, 2.3 * tick_ns);

        // Reset in the sample phase, released just before an edge
        reset_case("reset at tick 6.3, released 0.1 ns before an edge", 2, 6.3, 2.7 * tick_ns - 0.1);

        // Rules of the sequence over the whole run
        check("trk never closed while ref is closed", overlaps_trk_ref == 0, $sformatf("%0d times", overlaps_trk_ref));
        check("trk never closed while az is closed", overlaps_trk_az == 0, $sformatf("%0d times", overlaps_trk_az));
        check("trk and boost never closed together", overlaps_trk_boost == 0, $sformatf("%0d times", overlaps_trk_boost));
        check("latches held in reset while az is closed", latches_open_in_sample == 0,
              $sformatf("%0d times", latches_open_in_sample));
        check("latches released only while trk is closed", latches_open_outside_compare == 0,
              $sformatf("%0d times", latches_open_outside_compare));
        check("freeze only while the latches are released", freeze_in_reset == 0, $sformatf("%0d times", freeze_in_reset));
        check("no phase output edge to X or Z", unknown_edges == 0, $sformatf("%0d edges", unknown_edges));
        check("park high whenever rst_n is low", park_low_in_reset == 0, $sformatf("%0d times", park_low_in_reset));
        check("park low from tick 0 of the first conversion until the next reset", park_high_in_conversion == 0,
              $sformatf("%0d times", park_high_in_conversion));

        $display("phase_samples = %0d", phase_samples);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #200000;
        $display("error: the testbench ran past 200 us");
        $fatal(1);
    end

endmodule
