`timescale 1ns / 1ps

package dp_ctrl_weights;

    localparam real PI = 3.14159265358979;

    // signed weights, so a zero magnitude carries no sign
    function automatic int weight_i(input logic [4:0] code);
        return int'(15.0 * $cos(code * 11.25 * PI / 180.0));
    endfunction

    function automatic int weight_q(input logic [4:0] code);
        return int'(15.0 * $sin(code * 11.25 * PI / 180.0));
    endfunction

    // Icarus 13 keeps the first result of $isunknown in an automatic function, so x is found by reduction
    function automatic int signed_weight(input logic sign, input logic [3:0] magnitude);
        if ((^{sign, magnitude}) === 1'bx)
            return 99;
        return sign ? -int'(magnitude) : int'(magnitude);
    endfunction

endpackage

// The wake-up sequence in clock edges, counted as rising edges after PD falls, as in the design. The synchroniser
// lets go at the second rise, PH is sampled on the falls after the second and third, a load is decided on the fall
// after the fourth, and the weights take the older sample on the fall after the fifth. The count takes rises 8 to
// 71, EN rises at the 71st and RDY on the fall after it. Once RDY is high a decision waits for one fall with RDY
// high, so a new code reaches the weights no earlier than the third fall after RDY rises.
module dp_ctrl_model (
    input  logic       CLK,
    input  logic       PD,
    input  logic [4:0] PH,
    output logic       en,
    output logic       ready,
    output int         weight_i,
    output int         weight_q
);

    import dp_ctrl_weights::*;

    localparam int SYNC_RISES = 2;
    localparam int HOLD_RISES = 64;
    localparam int SETTLE_FALLS = 3;
    localparam int RELEASED_FALLS = 1;

    int rises, samples, settled, counted, released;
    logic loaded, pending;
    logic [4:0] newest, previous;

    task automatic sleep();
        rises = 0;
        samples = 0;
        settled = 0;
        counted = 0;
        released = 0;
        loaded = 1'b0;
        pending = 1'b0;
        en = 1'b0;
        ready = 1'b0;
        weight_i = dp_ctrl_weights::weight_i(5'd0);
        weight_q = dp_ctrl_weights::weight_q(5'd0);
    endtask

    always @(posedge PD)
        sleep();

    always @(posedge CLK)
        if (PD)
            sleep();
        else begin
            if (rises >= SYNC_RISES && settled >= SETTLE_FALLS && counted < HOLD_RISES) begin
                counted++;
                // after the bench's own edge counters have read this edge
                if (counted == HOLD_RISES)
                    en <= 1'b1;
            end
            if (rises < SYNC_RISES)
                rises++;
        end

    // every decision below reads the state from before this edge
    always @(negedge CLK) begin
        logic load;

        if (PD)
            sleep();
        else if (rises >= SYNC_RISES) begin
            load = samples >= 2 && newest == previous && (!loaded || released >= RELEASED_FALLS);

            if (ready && released < RELEASED_FALLS)
                released++;
            if (en)
                ready = 1'b1;
            if (loaded && settled < SETTLE_FALLS)
                settled++;

            if (pending) begin
                weight_i = dp_ctrl_weights::weight_i(previous);
                weight_q = dp_ctrl_weights::weight_q(previous);
            end
            pending = load;
            if (load)
                loaded = 1'b1;

            previous = newest;
            newest = PH;
            if (samples < 2)
                samples++;
        end
    end

endmodule
