// Test sequencer of the Amarail op-amp. The production tester selects the
// pairs with TEST (00 normal, 01 N only, 10 P only, 11 both) and steps the
// ladder taps with STROBE, and each tap is read twice on the test bus, first
// the amplifier's input and then its output. Every switch breaks before it
// makes: PIN_OFF leads the taps by two cycles, taps and bus gates are low for
// two cycles between steps, and on exit the taps fall two cycles before PIN_OFF.

`timescale 1ns / 1ps

module test_sequencer (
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

    typedef enum logic [2:0] {
        IDLE,
        ENTER,
        ACTIVE,
        GAP,
        EXIT
    } state_t;

    // reset release
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire run = reset_sync[1];

    // input synchronisers
    logic [1:0] test_meta, test_sync, test_last;
    logic [2:0] strobe_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            test_meta   <= 2'b00;
            test_sync   <= 2'b00;
            test_last   <= 2'b00;
            strobe_sync <= 3'b000;
        end else begin
            test_meta   <= test;
            test_sync   <= test_meta;
            test_last   <= test_sync;
            strobe_sync <= {strobe_sync[1:0], strobe};
        end
    wire strobe_rise = strobe_sync[1] & ~strobe_sync[2];

    // A code acts once two successive samples agree, so a change from 01 to
    // 10 that passes 11 or 00 for one sample is never taken.
    logic [1:0] code;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                   code <= 2'b00;
        else if (!run)                code <= 2'b00;
        else if (test_sync == test_last) code <= test_sync;

    // step sequence
    state_t     state;
    logic [1:0] running;
    logic [2:0] step;
    logic       waited;

    wire [2:0] next_step = (step == 3'd5) ? 3'd0 : step + 3'd1;
    wire [1:0] tap       = step[2:1];
    wire       read_out  = step[0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= IDLE;
            running <= 2'b00;
            step    <= 3'd0;
            waited  <= 1'b0;
            {ladder_en, tap0, tap1, tap2, pin_off, fb_en, bus_out, bus_in, nonly, ponly} <= '0;
        end else if (!run) begin
            state   <= IDLE;
            running <= 2'b00;
            step    <= 3'd0;
            waited  <= 1'b0;
            {ladder_en, tap0, tap1, tap2, pin_off, fb_en, bus_out, bus_in, nonly, ponly} <= '0;
        end else begin
            case (state)
                IDLE:
                    if (code != 2'b00) begin
                        state     <= ENTER;
                        running   <= code;
                        step      <= 3'd0;
                        waited    <= 1'b0;
                        ladder_en <= 1'b1;
                        pin_off   <= 1'b1;
                        nonly     <= (code == 2'b01);
                        ponly     <= (code == 2'b10);
                    end

                ENTER, GAP:
                    if (code != running) begin
                        state          <= EXIT;
                        waited         <= 1'b0;
                        {tap0, tap1, tap2, fb_en, bus_out, bus_in} <= '0;
                    end else if (waited) begin
                        state   <= ACTIVE;
                        tap0    <= (tap == 2'd0);
                        tap1    <= (tap == 2'd1);
                        tap2    <= (tap == 2'd2);
                        fb_en   <= 1'b1;
                        bus_in  <= !read_out;
                        bus_out <= read_out;
                    end else begin
                        waited <= 1'b1;
                    end

                ACTIVE:
                    if (code != running) begin
                        state  <= EXIT;
                        waited <= 1'b0;
                        {tap0, tap1, tap2, fb_en, bus_out, bus_in} <= '0;
                    end else if (strobe_rise) begin
                        state   <= GAP;
                        waited  <= 1'b0;
                        step    <= next_step;
                        bus_in  <= 1'b0;
                        bus_out <= 1'b0;
                        // the tap lines break only where the tap changes
                        if (next_step[2:1] != tap) {tap0, tap1, tap2} <= '0;
                    end

                EXIT:
                    if (!waited) begin
                        waited <= 1'b1;
                    end else if (code == 2'b00) begin
                        state   <= IDLE;
                        running <= 2'b00;
                        step    <= 3'd0;
                        {ladder_en, pin_off, nonly, ponly} <= '0;
                    end else begin
                        // another test code: the pins stay cut off
                        state   <= ENTER;
                        running <= code;
                        step    <= 3'd0;
                        waited  <= 1'b0;
                        nonly   <= (code == 2'b01);
                        ponly   <= (code == 2'b10);
                    end

                default: state <= IDLE;
            endcase
        end

endmodule
