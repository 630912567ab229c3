`timescale 1ns / 1ps

module host_input #(
    parameter int SCHEDULE = 0,
    parameter bit ASSERTED = 1'b1
) (
    output logic level
);

    initial begin
        case (SCHEDULE)
            // asserted at power-up, released before or after the first clock edges, or held
            0: begin level = ASSERTED; #30 level = ~ASSERTED; end
            1: begin level = ASSERTED; #230 level = ~ASSERTED; end
            2: level = ASSERTED;

            // asserted later, before or after the first clock edges
            3: begin level = ~ASSERTED; #20 level = ASSERTED; #110 level = ~ASSERTED; end
            4: begin level = ~ASSERTED; #160 level = ASSERTED; #170 level = ~ASSERTED; end

            // undriven at power-up
            5: begin level = 1'bx; #10 level = ASSERTED; #220 level = ~ASSERTED; end

            // never asserted
            6: level = ~ASSERTED;
            default: begin level = 1'bx; #5 level = ~ASSERTED; end
        endcase
    end

endmodule

module host_clock #(
    parameter int MODE = 0
) (
    output logic clk
);

    initial begin
        case (MODE)
            0, 2: clk = 1'b0;
            1, 3: clk = 1'b1;
            default: begin clk = 1'b0; #400 clk = 1'b1; end
        endcase

        // 2 and 3 never run, 4 starts after every release
        if (MODE != 2 && MODE != 3) forever #50 clk = ~clk;
    end

endmodule

module rx_ctrl_reset_tb;

    localparam int SCHEDULES = 8;
    localparam int CLOCKS = 5;
    localparam real CASE_NS = 1000.0;
    localparam int SHOWN = 20;

    int reset_unknowns = 0;
    int cases = 0;
    int done = 0;

    function automatic int asserted_at(input int schedule);
        case (schedule)
            0, 1, 2: return 0;
            3: return 20;
            4: return 160;
            5: return 10;
            default: return -1;
        endcase
    endfunction

    function automatic string output_name(input int bit_index);
        case (bit_index)
            6: return "pd";
            5: return "fast";
            4: return "preset";
            3: return "data";
            2: return "valid";
            1: return "ready";
            default: return "err";
        endcase
    endfunction

    for (genvar index = 0; index < SCHEDULES * SCHEDULES * CLOCKS; index++) begin : run
        localparam int RESET_SCHEDULE = index % SCHEDULES;
        localparam int SLEEP_SCHEDULE = (index / SCHEDULES) % SCHEDULES;
        localparam int CLOCK_MODE = index / (SCHEDULES * SCHEDULES);

        // a host that asserts neither input gives no reset to judge
        if (RESET_SCHEDULE < 6 || SLEEP_SCHEDULE < 6) begin : judged
            logic clk, rst_n, sleep;
            logic pd, fast, preset, data, valid, ready, err;
            logic [6:0] unknown = '0;

            host_clock #(.MODE(CLOCK_MODE)) clock (.clk(clk));
            host_input #(.SCHEDULE(RESET_SCHEDULE), .ASSERTED(1'b0)) reset (.level(rst_n));
            host_input #(.SCHEDULE(SLEEP_SCHEDULE), .ASSERTED(1'b1)) host_sleep (.level(sleep));

            rx_ctrl dut (
                .clk(clk), .rst_n(rst_n), .sleep(sleep), .up(1'b0), .dn(1'b0),
                .pd(pd), .fast(fast), .preset(preset),
                .data(data), .valid(valid), .ready(ready), .err(err)
            );

            wire [6:0] outputs = {pd, fast, preset, data, valid, ready, err};

            initial begin
                int first;
                first = asserted_at(RESET_SCHEDULE);
                if (first < 0 || (asserted_at(SLEEP_SCHEDULE) >= 0 && asserted_at(SLEEP_SCHEDULE) < first))
                    first = asserted_at(SLEEP_SCHEDULE);
                cases++;

                // sample between events, which all fall on whole nanoseconds
                #(first + 0.5);
                while ($realtime < CASE_NS) begin
                    for (int bit_index = 0; bit_index < 7; bit_index++) begin
                        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
                            unknown[bit_index] = 1'b1;
                            reset_unknowns++;
                            if (reset_unknowns <= SHOWN)
                                $display("rx_ctrl_reset_tb: rst_n schedule %0d, sleep schedule %0d, clock %0d: %s is %b at %0.1f ns",
                                         RESET_SCHEDULE, SLEEP_SCHEDULE, CLOCK_MODE, output_name(bit_index),
                                         outputs[bit_index], $realtime);
                        end
                    end
                    #1;
                end
                done++;
            end
        end
    end

    initial begin
        #(CASE_NS + 10.0);
        if (done != cases || cases == 0) $fatal(1, "rx_ctrl_reset_tb: %0d of %0d cases ended", done, cases);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
