`timescale 1ns / 1ps

module rx_ctrl #(
    parameter int FAST_CYCLES = 2,
    parameter int WAKE_CYCLES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic up,
    input  logic dn,
    output logic pd,
    output logic fast,
    output logic preset,
    output logic data,
    output logic valid,
    output logic ready,
    output logic err
);

    // sleep clears the wake state at once, so a clock stopped before the next
    // rising edge cannot leave a finished count behind for the next release
    logic asleep;
    assign asleep = sleep | ~rst_n;

    logic [$clog2(FAST_CYCLES + 1) - 1:0] fast_count;
    logic [$clog2(WAKE_CYCLES + 1) - 1:0] wake_count;

    always_ff @(posedge clk or posedge asleep) begin
        if (asleep) begin
            fast_count <= '0;
            wake_count <= '0;
        end else begin
            if (fast_count != FAST_CYCLES) fast_count <= fast_count + 1'b1;
            if (wake_count != WAKE_CYCLES) wake_count <= wake_count + 1'b1;
        end
    end

    assign pd = asleep;
    assign fast = ~asleep & (fast_count != FAST_CYCLES);

    // receive side on the falling edge, 50 ns after up and dn can change
    always_ff @(negedge clk or posedge asleep) begin
        if (asleep) begin
            ready <= 1'b0;
            data  <= 1'b0;
            valid <= 1'b0;
            err   <= 1'b0;
        end else begin
            if (wake_count == WAKE_CYCLES) ready <= 1'b1;
            err <= ready & up & dn;

            // the line level is unknown after a wake, so valid waits for the
            // first lone decision and then stays up until the next sleep
            if (ready & (up ^ dn)) begin
                data  <= up;
                valid <= 1'b1;
            end
        end
    end

    assign preset = ~ready;

endmodule
