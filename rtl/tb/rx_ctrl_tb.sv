`timescale 1ns / 1ps

module rx_ctrl_tb;

    localparam int FAST_CYCLES = 2;
    localparam int WAKE_CYCLES = 2;
    localparam real HALF_NS = 50.0;
    localparam real SENSOR_NS = 75.0;
    localparam real CHECK_NS = 0.5;
    localparam real END_NS = 2_000_000.0;
    localparam int LFSR_BITS = 60;
    localparam int PRBS_BITS = 127;
    localparam int SHOWN_FAILURES = 20;

    // unequal pad thresholds in mV, every one above the quiet pads' 40 mV
    localparam real UP_MV_0 = 50.0;
    localparam real UP_MV_1 = 44.0;
    localparam real UP_MV_2 = 57.0;
    localparam real UP_MV_3 = 52.0;
    localparam real DN_MV_0 = 50.0;
    localparam real DN_MV_1 = 56.0;
    localparam real DN_MV_2 = 43.0;
    localparam real DN_MV_3 = 47.0;

    // step classes
    localparam int QUIET = 0;
    localparam int UP = 1;
    localparam int DOWN = 2;
    localparam int BOTH = 3;
    localparam int UNDER = 4;

    // pattern modes
    localparam int LFSR = 0;
    localparam int PRBS = 1;
    localparam int ALTERNATE = 2;
    localparam int MIXED = 3;
    localparam int SCRIPT = 4;

    logic clk = 1'b0;
    logic rst_n;
    logic sleep;
    logic up, dn;
    logic pd, fast, preset;
    logic data, valid, ready, err;
    real step_mv [4];

    rx_ctrl #(
        .FAST_CYCLES(FAST_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) dut (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .up(up), .dn(dn),
        .pd(pd), .fast(fast), .preset(preset),
        .data(data), .valid(valid), .ready(ready), .err(err)
    );

    rx_macro_model #(
        .UP_MV_0(UP_MV_0), .UP_MV_1(UP_MV_1), .UP_MV_2(UP_MV_2), .UP_MV_3(UP_MV_3),
        .DN_MV_0(DN_MV_0), .DN_MV_1(DN_MV_1), .DN_MV_2(DN_MV_2), .DN_MV_3(DN_MV_3)
    ) macro (
        .clk(clk), .pd(pd), .fast(fast), .preset(preset), .step_mv(step_mv), .up(up), .dn(dn)
    );

    // steps are chosen against the model's own thresholds
    // sense clock, parked low at a period's end or high when stop_high asks
    logic clock_on = 1'b0;
    logic stop_high = 1'b0;
    logic clock_parked;

    always begin
        clock_parked = 1'b1;
        wait (clock_on);
        clock_parked = 1'b0;
        clk = 1'b1;
        #(HALF_NS);
        if (!clock_on && stop_high) begin
            clock_parked = 1'b1;
            wait (clock_on);
            clock_parked = 1'b0;
        end
        clk = 1'b0;
        #(HALF_NS);
    end

    // patterns
    logic lfsr_bits [LFSR_BITS];
    string lfsr_file;
    integer lfsr_handle;

    initial begin
        if (!$value$plusargs("lfsr=%s", lfsr_file)) $fatal(1, "rx_ctrl_tb: no +lfsr=FILE given");
        lfsr_handle = $fopen(lfsr_file, "r");
        if (lfsr_handle == 0) $fatal(1, "rx_ctrl_tb: cannot read %s", lfsr_file);
        $fclose(lfsr_handle);
        $readmemb(lfsr_file, lfsr_bits);
        for (int k = 0; k < LFSR_BITS; k++)
            if (lfsr_bits[k] !== 1'b0 && lfsr_bits[k] !== 1'b1) $fatal(1, "rx_ctrl_tb: %s is short or garbled", lfsr_file);
    end

    // PRBS7, x^7 + x^6 + 1
    logic [6:0] prbs_state = 7'h7f;

    function automatic logic prbs_next();
        logic bit_out;
        bit_out = prbs_state[6] ^ prbs_state[5];
        prbs_state = {prbs_state[5:0], bit_out};
        return bit_out;
    endfunction

    integer seed = 20;

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) % 10001) / 10000.0;
    endfunction

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // sensor steps for the coming rising edge
    int mode = MIXED;
    int remaining = 0;
    int index = 0;
    string script = "";
    logic line_level = 1'b0;
    logic want_up = 1'b0;
    logic want_dn = 1'b0;
    logic pattern_bit = 1'b0;
    logic checked_bit = 1'b0;

    initial for (int pad = 0; pad < 4; pad++) step_mv[pad] = 0.0;

    task automatic apply_class(input int step_class, input bit full);
        int up_pad, down_pad;
        for (int pad = 0; pad < 4; pad++) step_mv[pad] = uniform(-40.0, 40.0);
        want_up = (step_class == UP || step_class == BOTH);
        want_dn = (step_class == DOWN || step_class == BOTH);
        case (step_class)
            UP, DOWN: begin
                if (full) begin
                    for (int pad = 0; pad < 4; pad++) step_mv[pad] = (step_class == UP) ? 100.0 : -100.0;
                end else begin
                    // a random pad set, each beyond its own threshold
                    up_pad = pick(4);
                    for (int pad = 0; pad < 4; pad++) begin
                        if (pad == up_pad || pick(2) == 1) begin
                            if (step_class == UP) step_mv[pad] = uniform(macro.up_mv[pad] + 0.5, 150.0);
                            else step_mv[pad] = -uniform(macro.dn_mv[pad] + 0.5, 150.0);
                        end
                    end
                end
            end
            BOTH: begin
                up_pad = pick(4);
                down_pad = (up_pad + 1 + pick(3)) % 4;
                step_mv[up_pad] = uniform(macro.up_mv[up_pad] + 0.5, 150.0);
                step_mv[down_pad] = -uniform(macro.dn_mv[down_pad] + 0.5, 150.0);
            end
            UNDER: begin
                // exactly at or just inside each threshold
                for (int pad = 0; pad < 4; pad++) begin
                    case (pick(4))
                        0: step_mv[pad] = macro.up_mv[pad];
                        1: step_mv[pad] = -macro.dn_mv[pad];
                        2: step_mv[pad] = macro.up_mv[pad] - 0.5;
                        default: step_mv[pad] = -macro.dn_mv[pad] + 0.5;
                    endcase
                end
            end
            default: ;
        endcase
    endtask

    task automatic edge_to(input logic level, input bit full);
        if (level !== line_level) apply_class(level ? UP : DOWN, full);
        else apply_class(QUIET, full);
        line_level = level;
    endtask

    task automatic next_step();
        int step_class;
        pattern_bit = 1'b0;
        if (remaining == 0) begin
            apply_class(QUIET, 1'b0);
        end else begin
            case (mode)
                LFSR: begin
                    edge_to(lfsr_bits[index], 1'b1);
                    pattern_bit = 1'b1;
                end
                PRBS: begin
                    edge_to(prbs_next(), 1'b0);
                    pattern_bit = 1'b1;
                end
                ALTERNATE: edge_to(~line_level, 1'b1);
                SCRIPT: begin
                    case (script[index])
                        "U": step_class = UP;
                        "D": step_class = DOWN;
                        "B": step_class = BOTH;
                        "N": step_class = UNDER;
                        default: step_class = QUIET;
                    endcase
                    apply_class(step_class, 1'b0);
                end
                default: apply_class(pick(5), 1'b0);
            endcase
            index++;
            remaining--;
        end
    endtask

    always @(posedge clk) #(SENSOR_NS) next_step();

    // reference controller, written from the cycle and wake-up timing and not from rx_ctrl.
    // rst_n is taken to act exactly as sleep does, because no other behaviour is defined for it.
    wire ref_asleep = (sleep !== 1'b0) || (rst_n !== 1'b1);
    int ref_rises = 0;
    logic ref_ready = 1'b0;
    logic ref_data = 1'b0;
    logic ref_valid = 1'b0;
    logic ref_err = 1'b0;
    logic ref_up = 1'b0;
    logic ref_dn = 1'b0;
    logic line_seen = 1'b0;
    wire ref_pd = ref_asleep;
    wire ref_fast = !ref_asleep && ref_rises < FAST_CYCLES;
    wire ref_preset = !ref_ready;

    always @(ref_asleep) begin
        if (ref_asleep) begin
            ref_rises = 0;
            ref_ready = 1'b0;
            ref_data = 1'b0;
            ref_valid = 1'b0;
            ref_err = 1'b0;
            ref_up = 1'b0;
            ref_dn = 1'b0;
        end
    end

    // decisions exist only with preset low, and are held to the falling edge
    always @(posedge clk) begin
        if (!ref_asleep) begin
            ref_rises++;
            ref_up = want_up && ref_ready;
            ref_dn = want_dn && ref_ready;
        end
        line_seen = line_level;
        checked_bit = pattern_bit;
    end

    always @(negedge clk) begin
        if (!ref_asleep) begin
            if (ref_ready) begin
                ref_err = ref_up && ref_dn;
                if (ref_up != ref_dn) begin
                    ref_data = ref_up;
                    ref_valid = 1'b1;
                end
            end
            if (ref_rises >= WAKE_CYCLES) ref_ready = 1'b1;
        end
    end

    // scoreboard
    int failures = 0;
    int cycles = 0;
    real fast_min_ns = 1.0e9;
    real fast_rose_ns = 0.0;
    logic fast_open = 1'b0;
    logic fast_before = 1'b0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES) $display("rx_ctrl_tb: %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check(input string name, input logic got, input logic want);
        if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
    endtask

    always @(clk or sleep or rst_n) begin
        #(CHECK_NS);
        check("data", data, ref_data);
        check("valid", valid, ref_valid);
        check("ready", ready, ref_ready);
        check("err", err, ref_err);
        check("pd", pd, ref_pd);
        check("fast", fast, ref_fast);
        check("preset", preset, ref_preset);
    end

    always @(posedge clk) cycles++;

    // every received pattern bit after the first decision
    always @(negedge clk) begin
        #(CHECK_NS);
        if (checked_bit && (valid !== 1'b1 || data !== line_seen))
            fail($sformatf("pattern bit %b received as data %b valid %b", line_seen, data, valid));
    end

    // fast must last 100 ns whatever the release phase, unless sleep cuts it
    always @(fast) begin
        if (fast === 1'b1 && fast_before === 1'b0) begin
            fast_rose_ns = $realtime;
            fast_open = 1'b1;
        end else if (fast === 1'b0 && fast_before === 1'b1 && fast_open) begin
            fast_open = 1'b0;
            if (sleep === 1'b0 && rst_n === 1'b1) begin
                if ($realtime - fast_rose_ns < fast_min_ns) fast_min_ns = $realtime - fast_rose_ns;
                if ($realtime - fast_rose_ns < 2.0 * HALF_NS)
                    fail($sformatf("fast lasted %0.1f ns", $realtime - fast_rose_ns));
            end
        end
        fast_before = fast;
    end

    // sequence helpers
    task automatic at_phase(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
    endtask

    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic start(input int new_mode, input int count);
        mode = new_mode;
        index = 0;
        remaining = count;
    endtask

    task automatic finish_pattern();
        wait (remaining == 0);
        run_cycles(2);
    endtask

    task automatic stop_clock(input bit high);
        stop_high = high;
        clock_on = 1'b0;
        wait (clock_parked);
    endtask

    task automatic restart_clock();
        stop_high = 1'b0;
        clock_on = 1'b1;
    endtask

    // traffic after a wake, led by 0 to 2 quiet cycles after ready, so the reset
    // value of data would show as a received bit if valid rose too soon
    int lead = 0;

    task automatic wake_traffic(input int new_mode);
        run_cycles(WAKE_CYCLES + lead);
        lead = (lead + 1) % 3;
        start(new_mode, 6);
        finish_pattern();
    endtask

    // sleep taken at one phase, released at another, with the clock running
    task automatic sleep_running(input real sleep_at_ns, input real asleep_ns);
        at_phase(sleep_at_ns);
        sleep = 1'b1;
        #(asleep_ns);
        sleep = 1'b0;
        wake_traffic(ALTERNATE);
    endtask

    // sleep taken before any rising edge sees it, clock stopped, restart after the release
    task automatic sleep_stopped(input real sleep_at_ns, input bit high, input real stopped_ns,
                                 input real restart_ns);
        at_phase(sleep_at_ns);
        sleep = 1'b1;
        stop_clock(high);
        #(stopped_ns);
        sleep = 1'b0;
        #(restart_ns);
        restart_clock();
        wake_traffic(ALTERNATE);
    endtask

    task automatic reset_pulse(input real reset_at_ns, input real reset_ns);
        at_phase(reset_at_ns);
        rst_n = 1'b0;
        #(reset_ns);
        rst_n = 1'b1;
        wake_traffic(MIXED);
    endtask

    initial begin : steps
        // power-up in reset and asleep
        rst_n = 1'b0;
        sleep = 1'b1;
        clock_on = 1'b1;
        run_cycles(3);
        #20 rst_n = 1'b1;
        run_cycles(2);

        // wake at the bench phase, then the link patterns
        #10 sleep = 1'b0;
        run_cycles(2);
        #60 start(LFSR, LFSR_BITS);
        finish_pattern();
        start(PRBS, PRBS_BITS);
        finish_pattern();

        // up and dn together, and steps that stay inside the thresholds
        script = "UBBQDBBNUNBDNQBUUDDB";
        start(SCRIPT, script.len());
        finish_pattern();
        start(MIXED, 400);
        finish_pattern();

        // sleep with the clock running, taken and released in either phase
        for (int take = 0; take < 5; take++) begin
            sleep_running(5.0 + 23.0 * take, 4.0);
            sleep_running(5.0 + 23.0 * take, 130.0 + 17.0 * take);
            sleep_running(5.0 + 23.0 * take, 420.0);
        end

        // releases at every phase of the clock
        sleep_running(10.0, 90.2);
        for (int phase = 1; phase < 100; phase++) sleep_running(10.0, 90.0 + phase);
        sleep_running(10.0, 189.8);

        // clock stopped low or high before any rising edge saw sleep, restarted at every phase
        for (int restart = 1; restart <= 100; restart += 3) begin
            sleep_stopped(10.0, 1'b0, 2000.0, restart);
            sleep_stopped(20.0, 1'b1, 1000.0, restart);
        end

        // clock stopped after the edges saw sleep, and restarted before the release
        at_phase(10.0);
        sleep = 1'b1;
        run_cycles(2);
        stop_clock(1'b0);
        #2000 restart_clock();
        at_phase(2.0);
        sleep = 1'b0;
        wake_traffic(ALTERNATE);

        // with the line high at sleep, the first decision after the wake is a fall
        start(ALTERNATE, line_level ? 4 : 5);
        finish_pattern();
        sleep_stopped(10.0, 1'b0, 3000.0, 98.0);

        // reset at any time, alone, during sleep and across the release of sleep
        for (int step = 0; step < 20; step++) reset_pulse(1.0 + 5.0 * step, 3.0 + 37.0 * step);
        at_phase(30.0);
        sleep = 1'b1;
        #120 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #97 sleep = 1'b0;
        wake_traffic(ALTERNATE);
        at_phase(30.0);
        sleep = 1'b1;
        #120 rst_n = 1'b0;
        #100 sleep = 1'b0;
        #97 rst_n = 1'b1;
        wake_traffic(MIXED);
        at_phase(70.0);
        rst_n = 1'b0;
        stop_clock(1'b0);
        #500 rst_n = 1'b1;
        #37 restart_clock();
        wake_traffic(ALTERNATE);
        start(MIXED, 100);
        finish_pattern();

        $display("failures = %0d", failures);
        $display("cycles = %0d", cycles);
        $display("fast_min_ns = %0.1f", fast_min_ns);
        $finish;
    end

    initial begin
        #(END_NS);
        $fatal(1, "rx_ctrl_tb: the sequence did not end by %0.0f ns", END_NS);
    end

endmodule
