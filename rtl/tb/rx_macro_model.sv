`timescale 1ns / 1ps

module rx_macro_model #(
    parameter real UP_MV_0 = 50.0,
    parameter real UP_MV_1 = 50.0,
    parameter real UP_MV_2 = 50.0,
    parameter real UP_MV_3 = 50.0,
    parameter real DN_MV_0 = 50.0,
    parameter real DN_MV_1 = 50.0,
    parameter real DN_MV_2 = 50.0,
    parameter real DN_MV_3 = 50.0,
    parameter real DELAY_NS = 6.5
) (
    input  logic clk,
    input  logic pd,
    input  logic fast,
    input  logic preset,
    input  real  step_mv [4],
    output logic up,
    output logic dn
);

    real up_mv [4];
    real dn_mv [4];
    initial begin
        up_mv[0] = UP_MV_0;
        up_mv[1] = UP_MV_1;
        up_mv[2] = UP_MV_2;
        up_mv[3] = UP_MV_3;
        dn_mv[0] = DN_MV_0;
        dn_mv[1] = DN_MV_1;
        dn_mv[2] = DN_MV_2;
        dn_mv[3] = DN_MV_3;
    end

    logic up_decision = 1'b0;
    logic dn_decision = 1'b0;
    logic resolved = 1'b0;
    event evaluated;

    // evaluation at the rising edge
    always @(posedge clk) begin
        resolved = 1'b0;
        if (pd === 1'b1 || preset === 1'b1) begin
            up_decision = 1'b0;
            dn_decision = 1'b0;
        end else if (pd === 1'b0 && preset === 1'b0 && fast === 1'b0) begin
            up_decision = 1'b0;
            dn_decision = 1'b0;
            for (int pad = 0; pad < 4; pad++) begin
                if (step_mv[pad] > up_mv[pad]) up_decision = 1'b1;
                if (step_mv[pad] < -dn_mv[pad]) dn_decision = 1'b1;
            end
        end else begin
            // taps still charging or controls unknown, so the decision is too
            up_decision = 1'bx;
            dn_decision = 1'bx;
        end
        -> evaluated;
    end

    // the tree output settles DELAY_NS after the edge and holds to the next one
    always @(evaluated) resolved <= #(DELAY_NS) 1'b1;

    // power-down clamps
    always @(pd) begin
        if (pd === 1'b1) begin
            up_decision = 1'b0;
            dn_decision = 1'b0;
        end
    end

    always_comb begin
        if (pd === 1'b1) begin
            up = 1'b0;
            dn = 1'b0;
        end else if (pd === 1'b0) begin
            up = resolved & up_decision;
            dn = resolved & dn_decision;
        end else begin
            up = 1'bx;
            dn = 1'bx;
        end
    end

endmodule
