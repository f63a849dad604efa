// A two-phase Muller pipeline of the kr408 row's cells, for the routed block.
//
// ce2_1 is an inverting C-element (Y = !A when A = B, else held). Forward wires run straight from one
// stage to the next and each acknowledge wire carries one inverter, so stage i holds the Muller
// pipeline's state c(i) at alternating polarity: y0 = c(0), y1 = !c(1), y2 = c(2) and so on. That
// holds on the simulation view only, because on the extracted cells at tt_025C_1v80 stage0's rising
// output is cut off by its own acknowledge before the rail, stays between the rails with no keeper,
// and the pipeline sends tokens that it was never given. Every transition of req_in is a token; it
// leaves as a transition of req_out. The fifth stage is the clock-gated C-element, which passes a
// token only while CK is high. A data edge that reaches A or B too close to CK falling can leave Y
// between the rails, and the Liberty holds no constraint between the data pins and CK, so STA does
// not check it. The block has no reset. Its C-elements can power up between the rails, where the
// next stage draws static current, and stay there while their inputs differ. The testbench
// (block/tb_pipeline.v) forces the acknowledge nets in place of a reset network.
module kr408_block (
    input  wire req_in,
    output wire ack_out,
    output wire req_out,
    input  wire ack_in,
    input  wire CK
);

    wire y0, y1, y2, y3, y4;
    wire ack0, ack1, ack2, ack3, ack4;
    wire ck_buf, ck_n;

    // STAGES
    kr408__ce2_1   stage0 (.A(req_in), .B(ack0), .Y(y0));
    kr408__ce2_1   stage1 (.A(y0),     .B(ack1), .Y(y1));
    kr408__ce2_1   stage2 (.A(y1),     .B(ack2), .Y(y2));
    kr408__ce2_1   stage3 (.A(y2),     .B(ack3), .Y(y3));
    kr408__cgce2_1 stage4 (.A(y3),     .B(ack4), .CK(ck_buf), .CKN(ck_n), .Y(y4));

    // ACKNOWLEDGE PATH
    kr408__inv_1 ack_inv0 (.A(y1),     .Y(ack0));
    kr408__inv_1 ack_inv1 (.A(y2),     .Y(ack1));
    kr408__inv_1 ack_inv2 (.A(y3),     .Y(ack2));
    kr408__inv_1 ack_inv3 (.A(y4),     .Y(ack3));
    kr408__inv_1 ack_inv4 (.A(ack_in), .Y(ack4));

    // CLOCK PAIR
    kr408__buf_2 ck_drv  (.A(CK), .X(ck_buf));
    kr408__inv_1 ckn_inv (.A(CK), .Y(ck_n));

    // PORT DRIVERS
    kr408__inv_4 ack_drv (.A(y0), .Y(ack_out));
    kr408__buf_2 req_drv (.A(y4), .X(req_out));

endmodule
