`timescale 1ns / 1ps

module dp_ctrl_reset;

    localparam real PERIOD = 3.333;
    localparam real HALF = PERIOD / 2;
    localparam real QUARTER = PERIOD / 4;
    localparam int RUN_CYCLES = 120;

    logic CLK = 1'b0;
    logic PD;
    logic [4:0] PH;
    wire EN, RDY, SI, SQ;
    wire [3:0] MI, MQ;

    dp_ctrl dut (.CLK(CLK), .PD(PD), .PH(PH), .EN(EN), .RDY(RDY), .SI(SI), .MI(MI), .SQ(SQ), .MQ(MQ));

    bit running = 1'b0;
    int unknown = 0;
    int checked = 0;
    int reported = 0;

    always begin
        wait (running);
        #(HALF) CLK = 1'b1;
        #(HALF) CLK = 1'b0;
    end

    task automatic check(input string where);
        logic [11:0] outputs;
        outputs = {EN, RDY, SI, MI, SQ, MQ};
        checked++;
        for (int k = 0; k < 12; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknown++;
                if (reported < 10)
                    $display("unknown output bit %0d (%b) at %0.3f ns, %s", k, outputs, $realtime, where);
                reported++;
            end
    endtask

    // a quarter period after each edge
    task automatic check_cycles(input int cycles, input string where);
        repeat (cycles) begin
            @(posedge CLK);
            #(QUARTER) check(where);
            @(negedge CLK);
            #(QUARTER) check(where);
        end
    endtask

    initial begin
        bit stopped;

        // +stopped keeps CLK low through the first part of sleep, as the limiter parks it
        stopped = $test$plusargs("stopped");
        running = !stopped;

        // power-up: PD and PH unknown, then PD asserted
        #0.1 PD = 1'b1;
        if (stopped) begin
            #1 check("asleep, clock stopped");
            #10 check("asleep, clock stopped");
            #30 check("asleep, clock stopped");
            running = 1'b1;
        end
        check_cycles(4, "asleep, clock running");

        // released with a known code
        PH = 5'd19;
        @(posedge CLK);
        #(0.6 * PERIOD) PD = 1'b0;
        check_cycles(RUN_CYCLES, "released");
        if (EN !== 1'b1) begin
            $display("error: EN is not high %0d cycles after release", RUN_CYCLES);
            $fatal(1);
        end

        // asleep again
        @(posedge CLK);
        #(0.3 * PERIOD) PD = 1'b1;
        check_cycles(3, "asleep again");

        $display("checked_times = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
