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
    // The register takes its first code before the count starts and is then held
    // until the output has run one whole cycle, so a phase step never lands in the count.
    logic       loaded, settle, counting;
    logic [6:0] count;
    logic [1:0] released;
    logic       load;

    assign load = agree && (!loaded || released[1]);

    always_ff @(negedge CLK or negedge run)
        if (!run) begin
            loaded   <= 1'b0;
            settle   <= 1'b0;
            counting <= 1'b0;
            EN       <= 1'b0;
            released <= 2'b00;
        end else begin
            if (load) loaded <= 1'b1;
            settle   <= loaded;
            counting <= settle;
            if (count[6]) EN <= 1'b1;
            released <= {released[0], EN};
        end

    always_ff @(posedge CLK or negedge run)
        if (!run)                      count <= '0;
        else if (counting && !count[6]) count <= count + 7'd1;

    assign RDY = EN;

    // quadrant decoder
    logic [3:0] mag_cos, mag_sin;
    logic       sign_i, sign_q;
    logic [3:0] next_mi, next_mq;

    always_comb begin
        case (sample_new[2:0])
            3'd0: begin mag_cos = 4'd15; mag_sin = 4'd0;  end
            3'd1: begin mag_cos = 4'd15; mag_sin = 4'd3;  end
            3'd2: begin mag_cos = 4'd14; mag_sin = 4'd6;  end
            3'd3: begin mag_cos = 4'd12; mag_sin = 4'd8;  end
            3'd4: begin mag_cos = 4'd11; mag_sin = 4'd11; end
            3'd5: begin mag_cos = 4'd8;  mag_sin = 4'd12; end
            3'd6: begin mag_cos = 4'd6;  mag_sin = 4'd14; end
            default: begin mag_cos = 4'd3; mag_sin = 4'd15; end
        endcase

        sign_i  = sample_new[4] ^ sample_new[3];
        sign_q  = sample_new[4];
        next_mi = sample_new[3] ? mag_sin : mag_cos;
        next_mq = sample_new[3] ? mag_cos : mag_sin;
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
