// Reset test of the test sequencer, counting X and Z on its outputs

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam realtime PERIOD = 20.0;
    localparam int      CYCLES = 20000;
    localparam int      SHOWN  = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] test;
    logic       strobe;

    logic       ladder_en, tap0, tap1, tap2, pin_off, fb_en, bus_out, bus_in, nonly, ponly;
    wire  [9:0] observed = {ladder_en, tap0, tap1, tap2, pin_off, fb_en, bus_out, bus_in, nonly, ponly};

    int unknown_outputs, samples, resets;
    int seed = 2;

    test_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string when);
        samples++;
        for (int i = 0; i < 10; i++)
            if ($isunknown(observed[i])) begin
                unknown_outputs++;
                if (unknown_outputs <= SHOWN)
                    $display("unknown output at %.1f ns %s: %b", $realtime, when, observed);
            end
    endtask

    always @(negedge clk) check("in a cycle");

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // keep every input change and reset edge away from a clock edge
    task automatic wait_off_edge(input realtime span);
        longint place;
        #(span);
        place = longint'($realtime * 1000.0) % longint'(PERIOD * 500.0);
        if (place < 250 || place > longint'(PERIOD * 500.0) - 250) #0.5;
    endtask

    // TEST and STROBE are unknown from reset assertion until a cycle before release
    task automatic assert_reset(input int low_cycles);
        rst_n  = 1'b0;
        test   = 2'bxx;
        strobe = 1'bx;
        resets++;
        #0.1;
        check("at reset assertion");
        repeat (low_cycles) @(posedge clk);
        wait_off_edge(0.001 * pick(200, 19800));
        test   = pick(0, 3);
        strobe = pick(0, 1);
        @(posedge clk);
        wait_off_edge(0.001 * pick(200, 19800));
        rst_n = 1'b1;
    endtask

    initial begin
        int span;
        assert_reset(5);
        for (int cycle = 0; cycle < CYCLES; ) begin
            span = pick(1, 40);
            repeat (span) @(posedge clk);
            cycle += span;
            wait_off_edge(0.001 * pick(200, 19800));
            case (pick(1, 12))
                1:       assert_reset(pick(0, 3));
                2, 3, 4: test = pick(0, 3);
                default: strobe = !strobe;
            endcase
        end
        @(negedge clk);

        if (resets < 10 || samples < CYCLES)
            $fatal(1, "sequencer_reset_tb: only %0d resets and %0d samples", resets, samples);
        $display("sequencer_reset_tb: %0d samples of 10 outputs, %0d resets", samples, resets);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
