// Test sequencer against its cycle model, with break-before-make checks

`timescale 1ns / 1ps

module sequencer_tb;
    import sequencer_phases::*;

    localparam realtime PERIOD        = 20.0;
    localparam int      RANDOM_CYCLES = 60000;
    localparam int      SHOWN         = 30;

    // output bits, as in {ladder_en, tap0, tap1, tap2, pin_off, fb_en, bus_out, bus_in, nonly, ponly}
    localparam int PIN = 5;
    localparam int FB  = 4;
    localparam int OUT = 3;
    localparam int IN  = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] test;
    logic       strobe;

    logic       ladder_en, tap0, tap1, tap2, pin_off, fb_en, bus_out, bus_in, nonly, ponly;
    logic [9:0] reference;
    wire  [9:0] observed = {ladder_en, tap0, tap1, tap2, pin_off, fb_en, bus_out, bus_in, nonly, ponly};
    wire  [2:0] taps     = {tap2, tap1, tap0};

    int mismatches, violations, misses, holes, compared;
    int seed = 1;

    test_sequencer dut (.*);

    sequencer_model model (
        .clk, .rst_n, .test, .strobe,
        .ladder_en(reference[9]), .tap0(reference[8]), .tap1(reference[7]), .tap2(reference[6]),
        .pin_off(reference[5]), .fb_en(reference[4]), .bus_out(reference[3]), .bus_in(reference[2]),
        .nonly(reference[1]), .ponly(reference[0])
    );

    always #(PERIOD / 2) clk = ~clk;

    // failure log
    function automatic string names(input logic [9:0] bits);
        string list [10] = '{"ponly", "nonly", "bus_in", "bus_out", "fb_en",
                             "pin_off", "tap2", "tap1", "tap0", "ladder_en"};
        string text = "";
        for (int i = 9; i >= 0; i--)
            if (bits[i] !== 1'b0) text = {text, text == "" ? "" : " ", list[i]};
        return text;
    endfunction

    task automatic report(input string kind, input string text);
        if (mismatches + violations + misses + holes <= SHOWN)
            $display("%s at %.1f ns: %s", kind, $realtime, text);
    endtask

    task automatic miss(input string text);
        misses++;
        report("directed", text);
    endtask

    // RTL against the model
    task automatic compare();
        logic [9:0] differing;
        compared++;
        for (int i = 0; i < 10; i++) differing[i] = observed[i] !== reference[i];
        if (differing != 0) begin
            mismatches++;
            report("mismatch", $sformatf("rtl %b, model %b, differ in %s",
                                         observed, reference, names(differing)));
        end
    endtask

    always @(negedge clk) compare();
    always @(negedge rst_n) #0.1 compare();

    // break-before-make rules
    int         pin_high, taps_low, buses_low, lines_low;
    logic [9:0] last = '0;
    bit         reset_seen;

    task automatic violation(input string text);
        violations++;
        report("protocol", text);
    endtask

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(negedge clk) begin
        logic [2:0] last_taps;
        logic       tap_rise, bus_rise;
        last_taps = {last[6], last[7], last[8]};
        tap_rise  = (taps & ~last_taps) != 0;
        bus_rise  = (bus_in && !last[IN]) || (bus_out && !last[OUT]);

        if ((tap_rise || (fb_en && !last[FB])) && pin_high < 2)
            violation("tap or feedback gate rose less than two cycles after PIN_OFF");
        if (tap_rise && taps_low < 2)
            violation("tap rose less than two cycles after a tap fell");
        if (bus_rise && buses_low < 2)
            violation("bus gate rose less than two cycles after a bus gate fell");
        if (!pin_off && last[PIN] && !reset_seen && rst_n && lines_low < 2)
            violation("PIN_OFF fell less than two cycles after the taps and feedback");
        if (!pin_off && (taps != 0 || fb_en || bus_in || bus_out))
            violation($sformatf("%s high while PIN_OFF is low", names(observed & 10'b0111011100)));
        if ($countones(taps) > 1)
            violation("more than one tap high");
        if (bus_in && bus_out)
            violation("both bus gates high");

        pin_high   = pin_off ? pin_high + 1 : 0;
        taps_low   = taps == 0 ? taps_low + 1 : 0;
        buses_low  = !bus_in && !bus_out ? buses_low + 1 : 0;
        lines_low  = taps == 0 && !fb_en ? lines_low + 1 : 0;
        last       = observed;
        reset_seen = 1'b0;
    end

    // coverage, from the model's phase
    int     transitions [0:4][0:4];
    int     dropped_requests [0:4];
    int     reset_hits [0:23];
    phase_t seen_phase = NORMAL;

    always @(negedge clk)
        if (!rst_n) begin
            seen_phase = NORMAL;
        end else begin
            transitions[seen_phase][model.phase]++;
            seen_phase = model.phase;
            if (model.strobe_seen[1] && !model.strobe_seen[2] && model.phase != READ)
                dropped_requests[model.phase]++;
        end

    function automatic int reset_bin();
        if (!rst_n) return -1;
        if (model.edges_since_release < 2) return 23;
        case (model.phase)
            NORMAL: return 0;
            LEAD:   return model.dwell;
            READ:   return 3 + model.position;
            BREAK:  return 8 + 2 * model.position + model.dwell;
            TRAIL:  return 20 + model.dwell;
        endcase
        return -1;
    endfunction

    function automatic string bin_name(input int bin);
        if (bin == 0)  return "idle";
        if (bin <= 2)  return $sformatf("enter, cycle %0d", bin);
        if (bin <= 8)  return $sformatf("step %0d", bin - 3);
        if (bin <= 20) return $sformatf("gap to step %0d, cycle %0d", (bin - 9) / 2, (bin - 9) % 2 + 1);
        if (bin <= 22) return $sformatf("exit, cycle %0d", bin - 20);
        return "reset release";
    endfunction

    function automatic string phase_name(input int value);
        phase_t phase = phase_t'(value);
        return phase.name();
    endfunction

    task automatic check_coverage();
        phase_t from [10] = '{NORMAL, LEAD, LEAD, LEAD, READ, READ, BREAK, BREAK, TRAIL, TRAIL};
        phase_t to   [10] = '{LEAD, LEAD, READ, TRAIL, BREAK, TRAIL, READ, TRAIL, NORMAL, LEAD};
        for (int i = 0; i < 10; i++)
            if (transitions[from[i]][to[i]] == 0) begin
                holes++;
                report("coverage", $sformatf("no transition from %s to %s",
                                             phase_name(from[i]), phase_name(to[i])));
            end
        for (int bin = 0; bin < 24; bin++)
            if (reset_hits[bin] == 0) begin
                holes++;
                report("coverage", $sformatf("no reset in %s", bin_name(bin)));
            end
        for (int phase = NORMAL; phase <= TRAIL; phase++)
            if (phase != READ && dropped_requests[phase] == 0) begin
                holes++;
                report("coverage", $sformatf("no strobe request in %s", phase_name(phase)));
            end
    endtask

    // stimulus helpers
    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // Input changes must never meet a clock edge in the same time step, or
    // the RTL and the model may sample them in a different order.
    task automatic wait_off_edge(input realtime span);
        longint place;
        #(span);
        place = longint'($realtime * 1000.0) % longint'(PERIOD * 500.0);
        if (place < 250 || place > longint'(PERIOD * 500.0) - 250) #0.5;
    endtask

    task automatic mid();
        @(negedge clk);
        #1.3;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
        #1.3;
    endtask

    task automatic assert_reset();
        int bin = reset_bin();
        if (bin >= 0) reset_hits[bin]++;
        rst_n = 1'b0;
    endtask

    task automatic start();
        mid();
        test   = 2'b00;
        strobe = 1'b0;
        assert_reset();
        cycles(3);
        rst_n = 1'b1;
        cycles(4);
    endtask

    task automatic select(input logic [1:0] code);
        mid();
        test = code;
    endtask

    task automatic enter(input logic [1:0] code);
        select(code);
        cycles(6);
        wait_for(READ, 0);
    endtask

    task automatic wait_for(input phase_t target, input int position = -1, input int dwell = 0);
        for (int i = 0; i < 100; i++) begin
            @(negedge clk);
            if (model.phase == target && (position < 0 || model.position == position)
                    && (dwell == 0 || model.dwell == dwell))
                return;
        end
        miss($sformatf("the model never reached %s at step %0d", phase_name(target), position));
    endtask

    task automatic pulse_strobe(input int samples);
        mid();
        strobe = 1'b1;
        repeat (samples) @(posedge clk);
        #3.3;
        strobe = 1'b0;
    endtask

    task automatic advance_to(input int position);
        for (int i = 0; i < 6 && !(model.phase == READ && model.position == position); i++) begin
            int next = (model.position + 1) % 6;
            pulse_strobe(3);
            wait_for(READ, next);
        end
    endtask

    // directed expectations, written from the step table
    function automatic logic [9:0] reading(input int position, input logic [1:0] code);
        logic [2:0] lines = 3'b001 << (position / 2);
        return {1'b1, lines[0], lines[1], lines[2], 1'b1, 1'b1,
                position % 2 == 1, position % 2 == 0, code == 2'b01, code == 2'b10};
    endfunction

    task automatic expect_reading(input int position, input logic [1:0] code);
        if (observed !== reading(position, code))
            miss($sformatf("code %b step %0d reads %b, expected %b",
                           code, position, observed, reading(position, code)));
    endtask

    task automatic expect_idle(input string when);
        if (observed !== 10'b0)
            miss($sformatf("outputs %b %s, expected all low", observed, when));
    endtask

    // The pins stay cut off and one pair stays selected for the whole change.
    task automatic watch_change(input string what, input int count);
        bit exit_seen = 1'b0;
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            if (!pin_off) miss({what, ": PIN_OFF fell"});
            if (!nonly && !ponly) miss({what, ": passed through code 11"});
            if (!fb_en) exit_seen = 1'b1;
        end
        if (!exit_seen) miss({what, ": the step sequence never left"});
    endtask

    // directed sequences
    task automatic walk_every_step();
        logic [1:0] codes [3] = '{2'b01, 2'b10, 2'b11};
        foreach (codes[i]) begin
            start();
            enter(codes[i]);
            cycles(3);
            expect_reading(0, codes[i]);
            for (int step = 1; step <= 6; step++) begin
                pulse_strobe(3);
                cycles(8);
                expect_reading(step % 6, codes[i]);
            end
            select(2'b00);
            cycles(12);
            expect_idle("after leaving test mode");
            pulse_strobe(3);
            cycles(8);
            expect_idle("after a strobe in normal mode");
        end
    endtask

    task automatic change_mid_step();
        // leave from a step, from a gap and from the enter wait
        start();
        enter(2'b11);
        advance_to(3);
        select(2'b00);
        cycles(12);
        expect_idle("after leaving from step 3");

        start();
        enter(2'b10);
        advance_to(1);
        mid();
        test   = 2'b00;
        strobe = 1'b1;
        cycles(4);
        strobe = 1'b0;
        cycles(10);
        expect_idle("after leaving from a gap");

        // 01 lasts two samples and acts, then 10 replaces it before the first tap
        start();
        select(2'b01);
        cycles(2);
        test = 2'b10;
        wait_for(LEAD);
        if (!nonly) miss("01 for two samples never acted");
        wait_for(READ, 0);
        cycles(2);
        expect_reading(0, 2'b10);

        // a strobe rise that reaches the exit is dropped
        select(2'b00);
        cycles(3);
        strobe = 1'b1;
        wait_for(TRAIL, -1, 1);
        if (!(model.strobe_seen[1] && !model.strobe_seen[2]))
            miss("the strobe rise missed the exit");
        cycles(4);
        strobe = 1'b0;
        cycles(8);
        expect_idle("after a strobe during the exit");
    endtask

    task automatic change_pairs();
        // 01 to 10 with both bits at once
        start();
        enter(2'b01);
        advance_to(2);
        select(2'b10);
        watch_change("01 to 10 at once", 12);
        cycles(2);
        expect_reading(0, 2'b10);

        // bit 1 first, 11 lasting 2.5 ns between two edges
        enter(2'b01);
        mid();
        test[1] = 1'b1;
        #2.5;
        test[0] = 1'b0;
        watch_change("01 to 10 through 11 between edges", 12);

        // 11 for exactly one sample
        enter(2'b01);
        advance_to(4);
        mid();
        test = 2'b11;
        @(posedge clk);
        #3.1;
        test = 2'b10;
        watch_change("01 to 10 through 11 for one sample", 12);
        cycles(2);
        expect_reading(0, 2'b10);

        // 00 for exactly one sample
        mid();
        test = 2'b00;
        @(posedge clk);
        #3.1;
        test = 2'b01;
        watch_change("10 to 01 through 00 for one sample", 12);
        cycles(2);
        expect_reading(0, 2'b01);

        // 11 for two samples acts, and the sequence leaves and enters again
        // with 10, because 11 has gone before the exit ends
        enter(2'b10);
        advance_to(3);
        mid();
        test = 2'b11;
        repeat (2) @(posedge clk);
        #3.1;
        test = 2'b10;
        watch_change("10 through 11 for two samples", 12);
        cycles(2);
        expect_reading(0, 2'b10);
    endtask

    task automatic glitch_codes();
        logic [1:0] glitches [3] = '{2'b00, 2'b11, 2'b01};
        start();
        enter(2'b10);
        advance_to(3);
        foreach (glitches[i]) begin
            mid();
            test = glitches[i];
            @(posedge clk);
            #3.1;
            test = 2'b10;
            for (int cycle = 0; cycle < 8; cycle++) begin
                @(negedge clk);
                expect_reading(3, 2'b10);
            end
        end
    endtask

    // STROBE shorter than two cycles. A pulse that no edge samples is lost,
    // and one that any edge samples makes one request. A request outside a
    // step (enter wait, gap, exit) is dropped and not held, so of two pulses
    // whose rises are sampled two edges apart only the first steps, while
    // rises three or more edges apart both step.
    task automatic short_strobes();
        start();
        enter(2'b01);

        // 5 ns between edges: lost
        mid();
        strobe = 1'b1;
        #5;
        strobe = 1'b0;
        cycles(8);
        expect_reading(0, 2'b01);

        // 5 ns across an edge: one step
        mid();
        #6;
        strobe = 1'b1;
        #5;
        strobe = 1'b0;
        cycles(8);
        expect_reading(1, 2'b01);

        // 19 ns across an edge: one step
        mid();
        #1;
        strobe = 1'b1;
        #19;
        strobe = 1'b0;
        cycles(8);
        expect_reading(2, 2'b01);

        // 30 ns, one or two samples: one step
        mid();
        strobe = 1'b1;
        #30;
        strobe = 1'b0;
        cycles(8);
        expect_reading(3, 2'b01);

        // one sample high, one low, one high: the second rise meets the gap
        pulse_strobe(1);
        @(posedge clk);
        #3.3;
        strobe = 1'b1;
        @(posedge clk);
        #3.3;
        strobe = 1'b0;
        cycles(8);
        expect_reading(4, 2'b01);

        // three samples high, one low, three high: two steps
        pulse_strobe(3);
        @(posedge clk);
        #3.3;
        strobe = 1'b1;
        repeat (3) @(posedge clk);
        #3.3;
        strobe = 1'b0;
        cycles(8);
        expect_reading(0, 2'b01);

        // a rise that reaches the first enter cycle is dropped
        select(2'b00);
        cycles(12);
        select(2'b10);
        cycles(3);
        strobe = 1'b1;
        wait_for(LEAD, -1, 1);
        if (!(model.strobe_seen[1] && !model.strobe_seen[2]))
            miss("the strobe rise missed the enter wait");
        cycles(6);
        strobe = 1'b0;
        cycles(8);
        expect_reading(0, 2'b10);
    endtask

    // reset at every step and state, between clock edges
    task automatic reach(input int bin, input logic [1:0] code);
        if (bin == 0) begin
            cycles(pick(1, 5));
        end else if (bin <= 2) begin
            select(code);
            wait_for(LEAD, -1, bin);
        end else if (bin <= 8) begin
            enter(code);
            advance_to(bin - 3);
        end else if (bin <= 20) begin
            enter(code);
            advance_to(((bin - 9) / 2 + 5) % 6);
            pulse_strobe(3);
            wait_for(BREAK, (bin - 9) / 2, (bin - 9) % 2 + 1);
        end else begin
            enter(code);
            advance_to(2);
            select(code == 2'b01 ? 2'b00 : 2'b01);
            wait_for(TRAIL, -1, bin - 20);
        end
    endtask

    task automatic reset_everywhere();
        logic [1:0] codes [3] = '{2'b01, 2'b10, 2'b11};
        realtime    holds [4] = '{0.4, 7.9, 26.3, 61.7};
        for (int bin = 0; bin < 24; bin++) begin
            logic [1:0] code = codes[bin % 3];
            start();
            if (bin == 23) begin
                select(code);
                assert_reset();
                cycles(2);
                rst_n = 1'b1;
                @(negedge clk);
            end else begin
                reach(bin, code);
            end
            if (reset_bin() != bin)
                miss($sformatf("reset aimed at %s found %s", bin_name(bin), bin_name(reset_bin())));

            // assert between the half-cycle point and the next rising edge
            #(0.3 + 0.4 * bin);
            assert_reset();
            #0.2;
            expect_idle("just after RST_N fell");
            wait_off_edge(holds[bin % 4]);
            rst_n = 1'b1;
            repeat (2) begin
                @(negedge clk);
                expect_idle("while the reset release is pending");
            end
            if (model.selected == 2'b00 && test != 2'b00) begin
                wait_for(READ, 0);
                cycles(1);
                expect_reading(0, test);
            end
        end
    endtask

    // fixed-seed random stimulus
    bit random_on;

    task automatic random_test();
        while (random_on) begin
            logic [1:0] code = pick(0, 3);
            repeat (pick(1, 8) == 1 ? pick(1, 3) : pick(10, 400)) @(posedge clk);
            wait_off_edge(0.001 * pick(200, 19800));
            if (pick(1, 4) == 1) begin
                int first = pick(0, 1);
                test[first] = code[first];
                wait_off_edge(0.001 * pick(100, 30000));
                test[1 - first] = code[1 - first];
            end else begin
                test = code;
            end
        end
    endtask

    task automatic random_strobe();
        while (random_on) begin
            strobe = !strobe;
            case (pick(1, 6))
                1:       wait_off_edge(0.001 * pick(300, 19700));
                2:       wait_off_edge(0.001 * pick(19700, 40300));
                default: wait_off_edge(PERIOD * pick(2, 12) + 0.001 * pick(0, 19999));
            endcase
        end
    endtask

    task automatic random_reset();
        while (random_on) begin
            repeat (pick(500, 6000)) @(posedge clk);
            wait_off_edge(0.001 * pick(200, 19800));
            if (!random_on) break;
            assert_reset();
            wait_off_edge(0.001 * pick(300, 60000));
            rst_n = 1'b1;
        end
    endtask

    task automatic random_run(input int count);
        random_on = 1'b1;
        fork
            random_test();
            random_strobe();
            random_reset();
            begin
                repeat (count) @(posedge clk);
                random_on = 1'b0;
            end
        join
        rst_n = 1'b1;
    endtask

    initial begin
        rst_n  = 1'b0;
        test   = 2'b00;
        strobe = 1'b0;
        cycles(3);
        rst_n = 1'b1;

        walk_every_step();
        change_mid_step();
        change_pairs();
        glitch_codes();
        short_strobes();
        reset_everywhere();
        start();
        random_run(RANDOM_CYCLES);
        cycles(4);

        check_coverage();
        if (compared < RANDOM_CYCLES)
            $fatal(1, "sequencer_tb: only %0d cycles compared", compared);
        $display("sequencer_tb: %0d mismatches, %0d protocol violations, %0d directed misses, %0d coverage holes in %0d comparisons",
                 mismatches, violations, misses, holes, compared);
        $display("failures = %0d", mismatches + violations + misses + holes);
        $finish;
    end

    initial begin
        #(PERIOD * (RANDOM_CYCLES + 100000));
        $fatal(1, "sequencer_tb: time-out");
    end

endmodule
