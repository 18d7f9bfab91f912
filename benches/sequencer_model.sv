// Cycle model of the test sequencer, outputs decoded from phase, step and code

`timescale 1ns / 1ps

package sequencer_phases;
    typedef enum int {NORMAL, LEAD, READ, BREAK, TRAIL} phase_t;
endpackage

module sequencer_model
    import sequencer_phases::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] test,
    input  logic       strobe,
    output logic       ladder_en,
    output logic       tap0,
    output logic       tap1,
    output logic       tap2,
    output logic       pin_off,
    output logic       fb_en,
    output logic       bus_out,
    output logic       bus_in,
    output logic       nonly,
    output logic       ponly
);

    // Visible to the testbench, which aims resets at every phase and step
    phase_t     phase;
    int         position;
    int         dwell;
    logic [1:0] selected;

    int         edges_since_release;
    logic [1:0] test_seen [0:2];
    logic       strobe_seen [0:2];
    logic [1:0] code;

    function automatic logic [9:0] decode();
        logic [2:0] taps;
        logic       tap_held;
        logic       in, out, feedback, cut, n_only, p_only;
        taps     = 3'b001 << (position / 2);
        tap_held = position % 2 == 1;
        n_only   = selected == 2'b01;
        p_only   = selected == 2'b10;
        {in, out, feedback} = 3'b000;
        case (phase)
            NORMAL: begin
                taps = 3'b000;
                n_only = 1'b0;
                p_only = 1'b0;
            end
            LEAD, TRAIL:
                taps = 3'b000;
            READ: begin
                feedback = 1'b1;
                in       = position % 2 == 0;
                out      = position % 2 == 1;
            end
            BREAK: begin
                // the gap keeps the tap when the new step reads the same tap
                feedback = 1'b1;
                if (!tap_held) taps = 3'b000;
            end
        endcase
        cut = phase != NORMAL;
        // ladder_en tap0 tap1 tap2 pin_off fb_en bus_out bus_in nonly ponly
        return {cut, taps[0], taps[1], taps[2], cut, feedback, out, in, n_only, p_only};
    endfunction

    task automatic clear();
        phase               = NORMAL;
        position            = 0;
        dwell               = 0;
        selected            = 2'b00;
        code                = 2'b00;
        edges_since_release = 0;
        for (int i = 0; i < 3; i++) begin
            test_seen[i]   = 2'b00;
            strobe_seen[i] = 1'b0;
        end
    endtask

    task automatic sequence_step(input logic request);
        case (phase)
            NORMAL:
                if (code != 2'b00) begin
                    phase    = LEAD;
                    dwell    = 1;
                    position = 0;
                    selected = code;
                end
            LEAD, BREAK:
                if (code != selected) begin
                    phase = TRAIL;
                    dwell = 1;
                end else if (dwell == 2) begin
                    phase = READ;
                end else begin
                    dwell++;
                end
            READ:
                if (code != selected) begin
                    phase = TRAIL;
                    dwell = 1;
                end else if (request) begin
                    phase    = BREAK;
                    dwell    = 1;
                    position = (position + 1) % 6;
                end
            TRAIL:
                if (dwell < 2) begin
                    dwell++;
                end else if (code == 2'b00) begin
                    phase    = NORMAL;
                    position = 0;
                    selected = 2'b00;
                end else begin
                    phase    = LEAD;
                    dwell    = 1;
                    position = 0;
                    selected = code;
                end
        endcase
    endtask

    task automatic tick();
        logic running;
        logic request;
        running = edges_since_release >= 2;
        request = strobe_seen[1] && !strobe_seen[2];

        // sequence, then the code filter, both on last cycle's samples
        if (running) begin
            sequence_step(request);
            if (test_seen[1] == test_seen[2]) code = test_seen[1];
        end else begin
            phase    = NORMAL;
            position = 0;
            dwell    = 0;
            selected = 2'b00;
            code     = 2'b00;
        end

        // synchroniser shift, also while the release is pending
        test_seen[2]   = test_seen[1];
        test_seen[1]   = test_seen[0];
        test_seen[0]   = test;
        strobe_seen[2] = strobe_seen[1];
        strobe_seen[1] = strobe_seen[0];
        strobe_seen[0] = strobe;
        if (edges_since_release < 2) edges_since_release++;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) clear();
        else        tick();
        {ladder_en, tap0, tap1, tap2, pin_off, fb_en, bus_out, bus_in, nonly, ponly}
            <= decode();
    end

endmodule
