`timescale 1ns / 1ps

// scalar ports, so that the co-simulation's bridges take them in this order
module dp_ctrl_events (
    input  logic CLK, PD, PH4, PH3, PH2, PH1, PH0,
    output logic EN, RDY, SI, MI3, MI2, MI1, MI0, SQ, MQ3, MQ2, MQ1, MQ0
);

    dp_ctrl logic_core (
        .CLK(CLK), .PD(PD), .PH({PH4, PH3, PH2, PH1, PH0}),
        .EN(EN), .RDY(RDY), .SI(SI), .MI({MI3, MI2, MI1, MI0}), .SQ(SQ), .MQ({MQ3, MQ2, MQ1, MQ0})
    );

endmodule
