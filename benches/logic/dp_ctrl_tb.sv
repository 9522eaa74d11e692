`timescale 1ns / 1ps

module dp_ctrl_tb;

    import dp_ctrl_weights::*;

    localparam real PERIOD = 3.333;
    localparam real HALF = PERIOD / 2;
    localparam real QUARTER = PERIOD / 4;
    localparam real SKEW = 0.005;
    localparam real PD_CLEAR = 1.0;
    localparam int READY_LIMIT = 200;
    localparam int CYCLE_LIMIT = 50000;
    localparam int REPORT_LIMIT = 20;

    localparam int HOLD = 0;
    localparam int EN_PHASE = 1;
    localparam int RDY_EN = 2;
    localparam int PD_COUNT = 3;
    localparam int PD_RELEASED = 4;
    localparam int PD_GLITCH = 5;
    localparam int PH_EDGE = 6;
    localparam int PH_HOLD = 7;
    localparam int TABLE = 8;
    localparam int CASES = 9;

    string names [CASES] = '{"hold_count", "en_low_phase", "rdy_follows_en", "pd_in_count", "pd_released",
                             "pd_glitch", "ph_at_edge", "ph_through_hold", "decoder_table"};
    int mismatches [CASES];
    int checks [CASES];
    int active = HOLD;
    int reported = 0;

    logic CLK = 1'b0;
    logic PD = 1'b1;
    logic [4:0] PH = 5'd0;
    wire EN, RDY, SI, SQ;
    wire [3:0] MI, MQ;

    wire model_en, model_ready;
    int model_i, model_q;

    dp_ctrl dut (.CLK(CLK), .PD(PD), .PH(PH), .EN(EN), .RDY(RDY), .SI(SI), .MI(MI), .SQ(SQ), .MQ(MQ));
    dp_ctrl_model model (.CLK(CLK), .PD(PD), .PH(PH), .en(model_en), .ready(model_ready), .weight_i(model_i),
                         .weight_q(model_q));

    function automatic int dut_i();
        return signed_weight(SI, MI);
    endfunction

    function automatic int dut_q();
        return signed_weight(SQ, MQ);
    endfunction

    task automatic mismatch(input int which, input string what);
        mismatches[which]++;
        if (reported < REPORT_LIMIT)
            $display("mismatch %s at %0.3f ns: %s", names[which], $realtime, what);
        reported++;
    endtask

    // clock with a cycle limit
    int cycles = 0;

    always begin
        #(HALF) CLK = 1'b1;
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("error: no end after %0d cycles", CYCLE_LIMIT);
            $fatal(1);
        end
        #(HALF) CLK = 1'b0;
    end

    // edges since release, and EN's rise on both sides
    int rises_after_release = 0;
    int dut_rise = -1, model_rise = -1, ready_rise = -1;
    int en_rises = 0;
    realtime pd_rise_time = -1.0e9;

    always @(posedge PD) begin
        pd_rise_time = $realtime;
        rises_after_release = 0;
        en_rises = 0;
        dut_rise = -1;
        model_rise = -1;
        ready_rise = -1;
    end

    always @(posedge CLK)
        if (PD !== 1'b1)
            rises_after_release++;

    always @(posedge EN)
        if (PD === 1'b0) begin
            dut_rise = rises_after_release;
            en_rises++;
            if (en_rises > 1)
                mismatch(EN_PHASE, "EN rose twice in one wake-up");
        end

    always @(posedge RDY)
        if (PD === 1'b0)
            ready_rise = rises_after_release;

    always @(posedge model_en)
        model_rise = rises_after_release;

    // The limiter holds EN in a latch that is open while its clock is low (dp_lim), and that latch's output opens
    // the output NAND. This is the same latch in behaviour, on the logic's own clock.
    logic gate = 1'b0;

    always @(CLK or EN)
        if (CLK === 1'b0)
            gate = EN;

    // EN moves within a quarter period after a rising edge, or at once when PD rises, so it has the rest of the
    // period to reach the latch; the latched enable moves only in the low phase
    realtime last_rise = -1.0e9;

    always @(posedge CLK)
        last_rise = $realtime;

    always @(EN)
        if ($realtime > 0) begin
            checks[EN_PHASE]++;
            if ($realtime - last_rise > QUARTER && PD !== 1'b1 && $realtime - pd_rise_time > PD_CLEAR)
                mismatch(EN_PHASE, $sformatf("EN went to %b %0.3f ns after a rising edge", EN,
                                             $realtime - last_rise));
        end

    always @(gate)
        if ($realtime > 0) begin
            checks[EN_PHASE]++;
            if (CLK !== 1'b0)
                mismatch(EN_PHASE, $sformatf("the latched enable went to %b while CLK was %b", gate, CLK));
        end

    // comparison a quarter period after every edge
    bit comparing = 1'b0;
    bit exact = 1'b1;
    int allowed = 0;
    logic [4:0] allowed_codes [3];

    bit watching = 1'b0;
    int changes = 0;
    int last_i, last_q;

    always @(CLK) begin
        #(QUARTER);
        if (comparing) begin
            checks[active]++;
            if (EN !== model_en)
                mismatch(active, $sformatf("EN %b, reference %b", EN, model_en));
            if (exact && (dut_i() != model_i || dut_q() != model_q))
                mismatch(active, $sformatf("weights %0d %0d, reference %0d %0d", dut_i(), dut_q(), model_i, model_q));
            if (allowed > 0) begin
                bit found;
                found = 1'b0;
                for (int k = 0; k < allowed; k++)
                    if (dut_i() == weight_i(allowed_codes[k]) && dut_q() == weight_q(allowed_codes[k]))
                        found = 1'b1;
                if (!found)
                    mismatch(active, $sformatf("weights %0d %0d belong to none of the codes %0d, %0d, %0d",
                                               dut_i(), dut_q(), allowed_codes[0], allowed_codes[1], allowed_codes[2]));
            end
            checks[RDY_EN]++;
            if (RDY !== model_ready)
                mismatch(RDY_EN, $sformatf("RDY %b, reference %b", RDY, model_ready));
        end
        if (watching) begin
            if (dut_i() != last_i || dut_q() != last_q)
                changes++;
            last_i = dut_i();
            last_q = dut_q();
        end
    end

    // stimulus steps, each placed away from the edges unless a case says otherwise
    // PD must rise at least 0.4 ns before a comparison, because the netlist clears EN two flop delays later.

    task automatic after_rise(input real fraction);
        @(posedge CLK);
        #(fraction * PERIOD);
    endtask

    task automatic set_code(input logic [4:0] code);
        after_rise(0.25);
        PH = code;
    endtask

    task automatic sleep(input int held, input real fraction);
        after_rise(fraction);
        PD = 1'b1;
        repeat (held) @(posedge CLK);
    endtask

    task automatic wake(input real fraction);
        after_rise(fraction);
        PD = 1'b0;
    endtask

    task automatic glitch(input real width, input real fraction);
        after_rise(fraction);
        PD = 1'b1;
        #(width);
        PD = 1'b0;
    endtask

    // a whole wake-up, with EN and RDY on the reference's rising edge
    task automatic wait_ready(input int which);
        int waited = 0;
        while (!(EN === 1'b1 && model_en === 1'b1 && RDY === 1'b1 && model_ready === 1'b1)
               && waited < READY_LIMIT) begin
            @(posedge CLK);
            waited++;
        end
        checks[which]++;
        if (waited >= READY_LIMIT)
            mismatch(which, $sformatf("no wake-up within %0d cycles (EN %b, RDY %b, reference %b %b)", READY_LIMIT,
                                      EN, RDY, model_en, model_ready));
        else if (dut_rise != model_rise || ready_rise != model_rise)
            mismatch(which, $sformatf("EN rose %0d and RDY %0d rising edges after release, reference %0d",
                                      dut_rise, ready_rise, model_rise));
    endtask

    // cases

    task automatic hold_count();
        real fractions [4] = '{0.1, 0.4, 0.6, 0.9};
        active = HOLD;
        PH = 5'd5;
        foreach (fractions[k]) begin
            sleep(4, 0.3);
            wake(fractions[k]);
            wait_ready(HOLD);
            $display("hold_count: release %0.1f period after a rising edge, EN after %0d rising edges, reference %0d",
                     fractions[k], dut_rise, model_rise);
            repeat (4) @(posedge CLK);
        end
    endtask

    task automatic pd_in_count();
        int depths [8] = '{1, 2, 4, 6, 20, 40, 68, 69};
        active = PD_COUNT;
        PH = 5'd21;
        foreach (depths[k]) begin
            sleep(3, 0.3);
            wake(0.6);
            repeat (depths[k]) @(posedge CLK);
            sleep(3, k % 2 ? 0.3 : 0.6);
            wake(0.2);
            wait_ready(PD_COUNT);
            repeat (3) @(posedge CLK);
        end
    endtask

    task automatic pd_released();
        int held [3] = '{1, 4, 20};
        active = PD_RELEASED;
        PH = 5'd11;
        foreach (held[k]) begin
            sleep(3, 0.3);
            wake(0.6);
            wait_ready(PD_RELEASED);
            repeat (held[k]) @(posedge CLK);
            sleep(4, k % 2 ? 0.1 : 0.9);
            wake(0.4);
            wait_ready(PD_RELEASED);
            repeat (3) @(posedge CLK);
        end
    endtask

    task automatic pd_glitch();
        real widths [3] = '{0.3, 1.0, 2.9};
        real fractions [4] = '{0.1, 0.35, 0.6, 0.85};
        active = PD_GLITCH;
        PH = 5'd27;
        foreach (widths[w])
            foreach (fractions[f]) begin
                sleep(3, 0.3);
                wake(0.6);
                repeat (30) @(posedge CLK);
                glitch(widths[w], fractions[f]);
                wait_ready(PD_GLITCH);
                repeat (5) @(posedge CLK);
                glitch(widths[w], fractions[f]);
                wait_ready(PD_GLITCH);
                repeat (3) @(posedge CLK);
            end
    endtask

    // R11: early bits move SKEW before the sampling edge and the rest SKEW after it, so that edge samples a
    // code made of both; with skew 0 every bit moves in the edge's own time step
    task automatic change_at_edge(input logic [4:0] from, input logic [4:0] to, input logic [4:0] early,
                                  input bit same_step);
        set_code(from);
        repeat (5) @(posedge CLK);
        allowed_codes = '{from, to, to};
        allowed = 2;
        exact = !same_step;
        @(posedge CLK);
        if (same_step) begin
            @(negedge CLK);
            PH = (to & early) | (from & ~early);
            #0 PH = to;
        end else begin
            #(HALF - SKEW);
            PH = (to & early) | (from & ~early);
            #(2 * SKEW);
            PH = to;
        end
        repeat (5) @(posedge CLK);
        #(QUARTER);
        checks[PH_EDGE]++;
        if (dut_i() != weight_i(to) || dut_q() != weight_q(to))
            mismatch(PH_EDGE, $sformatf("code %0d not loaded after %0d -> %0d", to, from, to));
        exact = 1'b1;
        allowed = 0;
    endtask

    task automatic ph_at_edge();
        logic [4:0] from [8] = '{15, 16, 31, 0, 7, 8, 23, 24};
        logic [4:0] to [8] = '{16, 15, 0, 31, 8, 7, 24, 23};
        active = PH_EDGE;

        // before the count: the first samples straddle a change
        for (int early = 0; early < 32; early += 5) begin
            PH = 5'd15;
            sleep(3, 0.3);
            wake(0.6);
            allowed_codes = '{5'd0, 5'd15, 5'd16};
            allowed = 3;
            repeat (2) @(posedge CLK);
            #(HALF - SKEW);
            PH = (5'd16 & early[4:0]) | (5'd15 & ~early[4:0]);
            #(2 * SKEW);
            PH = 5'd16;
            wait_ready(PH_EDGE);
            allowed = 0;
            repeat (3) @(posedge CLK);
        end

        // released
        foreach (from[p]) begin
            for (int early = 0; early < 32; early++)
                change_at_edge(from[p], to[p], early[4:0], 1'b0);
            change_at_edge(from[p], to[p], 5'b11111, 1'b1);
            change_at_edge(from[p], to[p], 5'b10101, 1'b1);
            change_at_edge(from[p], to[p], 5'b01010, 1'b1);
        end
    endtask

    // C2: PH moves through the whole hold; the weights take one code before the count and keep it until two
    // cycles after EN rises
    bit toggling = 1'b0;

    task automatic toggle(input int period);
        logic [4:0] codes [8] = '{0, 16, 8, 24, 5, 21, 13, 29};
        int step = 0;
        int k = 1;
        while (toggling) begin
            after_rise(0.25);
            if (step % period == 0) begin
                PH = codes[k % 8];
                k++;
            end
            step++;
        end
    endtask

    task automatic hold_window(input int period, input int delay);
        sleep(3, 0.3);
        PH = 5'd3;
        toggling = 1'b1;
        fork
            begin
                repeat (delay) @(posedge CLK);
                toggle(period);
            end
            begin
                wake(0.6);
                changes = 0;
                last_i = dut_i();
                last_q = dut_q();
                watching = 1'b1;
                wait_ready(PH_HOLD);
                repeat (2) @(negedge CLK);
                #(QUARTER);
                #0 watching = 1'b0;
                checks[PH_HOLD]++;
                if (changes > 1)
                    mismatch(PH_HOLD, $sformatf("weights changed %0d times between release and two cycles after EN",
                                                changes));
                repeat (12) @(posedge CLK);
                toggling = 1'b0;
            end
        join
        repeat (5) @(posedge CLK);
    endtask

    task automatic ph_through_hold();
        active = PH_HOLD;
        hold_window(2, 0);
        hold_window(3, 0);
        hold_window(5, 0);
        hold_window(3, 1);
        hold_window(1, 8);
    endtask

    task automatic decoder_table();
        active = TABLE;
        sleep(3, 0.3);
        wake(0.6);
        wait_ready(TABLE);
        repeat (3) @(posedge CLK);
        for (int pass = 0; pass < 2; pass++)
            for (int k = 0; k < 32; k++) begin
                logic [4:0] code;
                code = pass == 0 ? k[4:0] : 5'((k * 13 + 7) % 32);
                set_code(code);
                repeat (4) @(posedge CLK);
                #(QUARTER);
                checks[TABLE]++;
                if (dut_i() != weight_i(code) || dut_q() != weight_q(code))
                    mismatch(TABLE, $sformatf("code %0d gives weights %0d %0d, expected %0d %0d",
                                              code, dut_i(), dut_q(), weight_i(code), weight_q(code)));
            end
    endtask

    initial begin
        int failures;

        failures = 0;
        repeat (3) @(posedge CLK);
        comparing = 1'b1;

        hold_count();
        pd_in_count();
        pd_released();
        pd_glitch();
        ph_at_edge();
        ph_through_hold();
        decoder_table();

        comparing = 1'b0;
        for (int k = 0; k < CASES; k++) begin
            $display("case %s: %0d mismatches in %0d checks", names[k], mismatches[k], checks[k]);
            failures += mismatches[k];
        end
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
