module dp_ctrl (
    input  logic       CLK,
    input  logic       PD,
    input  logic [4:0] PH,
    output logic       EN,
    output logic       RDY,
    output logic       SI,
    output logic [3:0] MI,
    output logic       SQ,
    output logic [3:0] MQ
);

    // reset synchroniser
    logic [1:0] sync;
    logic       run;

    always_ff @(posedge CLK or posedge PD)
        if (PD) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // phase samples, taken on falling edges
    logic [4:0] sample_new, sample_old;
    logic [1:0] filled;
    logic       agree;

    always_ff @(negedge CLK or negedge run)
        if (!run) begin
            sample_new <= '0;
            sample_old <= '0;
            filled     <= '0;
        end else begin
            sample_new <= PH;
            sample_old <= sample_new;
            if (filled != 2'd2) filled <= filled + 2'd1;
        end

    assign agree = (filled == 2'd2) && (sample_new == sample_old);

    // wake sequence
    // The register takes its first code before the count starts and a new one no earlier
    // than the third falling edge after RDY rises, so a phase step never lands in the count.
    logic       loaded, counting, ready, released, load, take;
    logic [1:0] settle;
    logic [6:0] count;

    // The load is registered, so the weights change one falling edge after the decision and take the older
    // sample, which is the code that agreed. One released edge at the decision is therefore two at the register.
    assign take = agree && (!loaded || released);

    always_ff @(negedge CLK or negedge run)
        if (!run) begin
            load     <= 1'b0;
            loaded   <= 1'b0;
            settle   <= 2'b00;
            ready    <= 1'b0;
            released <= 1'b0;
        end else begin
            load     <= take;
            if (take) loaded <= 1'b1;
            settle   <= {settle[0], loaded};
            ready    <= count[6];
            released <= ready;
        end

    // Counting is taken on the rising edge so that the count enable has a whole period. The second settle stage
    // keeps the first counted edge two and a half cycles after the first load.
    always_ff @(posedge CLK or negedge run)
        if (!run) begin
            counting <= 1'b0;
            count    <= '0;
        end else begin
            counting <= settle[1];
            if (counting && !count[6]) count <= count + 7'd1;
        end

    // EN leaves the count's rising-edge flop, so it has a whole period to reach the limiter, which holds it in a
    // latch that is open only while the output NAND's clock is low. The NAND therefore opens in the low phase after
    // the 71st rising edge, and the first released pulse is whole. RDY rises on that falling edge.
    assign EN  = count[6];
    assign RDY = ready;

    // quadrant decoder
    logic [3:0] mag_cos, mag_sin;
    logic       sign_i, sign_q;
    logic [3:0] next_mi, next_mq;

    always_comb begin
        case (sample_old[2:0])
            3'd0: begin mag_cos = 4'd15; mag_sin = 4'd0;  end
            3'd1: begin mag_cos = 4'd15; mag_sin = 4'd3;  end
            3'd2: begin mag_cos = 4'd14; mag_sin = 4'd6;  end
            3'd3: begin mag_cos = 4'd12; mag_sin = 4'd8;  end
            3'd4: begin mag_cos = 4'd11; mag_sin = 4'd11; end
            3'd5: begin mag_cos = 4'd8;  mag_sin = 4'd12; end
            3'd6: begin mag_cos = 4'd6;  mag_sin = 4'd14; end
            default: begin mag_cos = 4'd3; mag_sin = 4'd15; end
        endcase

        sign_i  = sample_old[4] ^ sample_old[3];
        sign_q  = sample_old[4];
        next_mi = sample_old[3] ? mag_sin : mag_cos;
        next_mq = sample_old[3] ? mag_cos : mag_sin;
    end

    // weight register
    // It resets to code 0 so the array drives the limiter before the first load.
    // MI is held inverted to keep every falling-edge flop a reset type with no clock inverter.
    logic [3:0] mi_inv;

    always_ff @(negedge CLK or negedge run)
        if (!run) begin
            SI     <= 1'b0;
            mi_inv <= 4'd0;
            SQ     <= 1'b0;
            MQ     <= 4'd0;
        end else if (load) begin
            SI     <= sign_i;
            mi_inv <= ~next_mi;
            SQ     <= sign_q;
            MQ     <= next_mq;
        end

    assign MI = ~mi_inv;

endmodule
