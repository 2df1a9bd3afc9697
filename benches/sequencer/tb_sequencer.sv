`timescale 1ns / 1ps

module tb_sequencer;

    localparam int CM_RESET_AT = 6;       // cycles after pd falls
    localparam int SETTLE_AT = 15;
    localparam int COUNTED_FROM = 23;
    localparam int HITS = 2;
    localparam int SHOWN = 10;            // mismatches written out in full

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic duty = 1'b0;
    logic det = 1'b0;
    logic pd, cmrst, settle, strobe_en, wake;

    sequencer dut (.*);

    // REFERENCE MODEL
    // A cycle-level description of the documented sequence, kept apart from the RTL's state machine.
    bit seen_first, seen;                 // duty through the two synchroniser flops
    bit model_pd, model_cmrst, model_settle, model_strobe_en, model_wake;
    int powered;                          // rising edges since pd fell
    bit sample, counts;                   // det taken on the falling edge, and whether it is counted
    int run;                              // consecutive counted detections

    function automatic void model_reset();
        seen_first = 1'b0;
        seen = 1'b0;
        model_pd = 1'b1;
        model_cmrst = 1'b1;
        model_settle = 1'b1;
        model_strobe_en = 1'b0;
        model_wake = 1'b0;
        powered = 0;
        sample = 1'b0;
        counts = 1'b0;
        run = 0;
    endfunction

    function automatic void model_rise(bit duty_now);
        if (counts) begin
            if (sample) begin
                run++;
                if (run >= HITS) model_wake = 1'b1;
            end else begin
                run = 0;
            end
        end

        if (!seen) begin
            model_pd = 1'b1;
        end else if (model_pd) begin
            model_pd = 1'b0;
            powered = 0;
            run = 0;
            model_wake = 1'b0;
        end else if (powered < 100000) begin
            powered++;
        end

        model_cmrst = model_pd || powered < CM_RESET_AT;
        model_settle = model_pd || powered < SETTLE_AT;
        seen = seen_first;
        seen_first = duty_now;
    endfunction

    // The strobe that rose on the last rising edge is counted only once blanking is over.
    function automatic void model_fall(bit det_now);
        sample = det_now;
        counts = !model_pd && powered >= COUNTED_FROM;
        model_strobe_en = seen && !model_pd && powered >= SETTLE_AT;
    endfunction

    // CHECKS
    int checks = 0;
    int failures = 0;
    int cycle_count = 0;
    string scenario = "start";

    function automatic void check_bit(string name, logic actual, bit expected, string where);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $fdisplay(32'h8000_0002, "mismatch at %.1f ns (%s, %s): %s is %b, model %b",
                          $realtime, scenario, where, name, actual, expected);
        end
    endfunction

    function automatic void compare(string where);
        check_bit("pd", pd, model_pd, where);
        check_bit("cmrst", cmrst, model_cmrst, where);
        check_bit("settle", settle, model_settle, where);
        check_bit("strobe_en", strobe_en, model_strobe_en, where);
        check_bit("wake", wake, model_wake, where);
    endfunction

    // Directed expectations that hold whatever the model says.
    function automatic void expect_that(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= SHOWN)
                $fdisplay(32'h8000_0002, "failed at %.1f ns (%s): %s", $realtime, scenario, what);
        end
    endfunction

    // STIMULUS
    bit duty_want = 1'b0;
    bit det_want = 1'b0;
    bit rst_want = 1'b1;
    bit duty_late = 1'b0;                 // drive duty in the low phase instead of the high phase
    bit det_late = 1'b0;
    bit duty_glitch = 1'b0;               // drop duty again in the low phase
    int unsigned random_state = 32'h1d5c_0a37;

    function automatic int unsigned random_next();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic int random_range(int low, int high);
        return low + int'(random_next() % (high - low + 1));
    endfunction

    function automatic bit random_chance(int percent);
        return random_range(0, 99) < percent;
    endfunction

    // Inputs move 6.5 ns after an edge and never near one, so the model can read them at the edge.
    task automatic drive(bit low_phase);
        bit reset_now = 1'b0;
        if (rst_want != rst_n) begin
            rst_n = rst_want;
            if (!rst_want) begin
                model_reset();
                reset_now = 1'b1;
            end
        end
        if (duty_late == low_phase) duty = duty_want;
        if (duty_glitch && low_phase) duty = 1'b0;
        if (det_late == low_phase) det = det_want;
        #1;
        if (reset_now) compare("reset asserted");
    endtask

    // One clock period, with rising edges at 13.5 ns + 20 ns * n as in the receiver benches.
    task automatic cycle();
        clk = 1'b1;
        if (rst_n) model_rise(duty);
        #1 compare("rising edge");
        #5.5 drive(1'b0);
        #2.5 clk = 1'b0;
        if (rst_n) model_fall(det);
        #1 compare("falling edge");
        #5.5 drive(1'b1);
        #2.5;
        cycle_count++;
    endtask

    task automatic cycles(int count);
        repeat (count) cycle();
    endtask

    task automatic reset_pulse(int length);
        rst_want = 1'b0;
        cycle();
        if (length > 1) cycles(length - 1);
        rst_want = 1'b1;
    endtask

    // Power down and let the sequencer reach sleep with its wake flag as it was.
    task automatic power_down();
        duty_want = 1'b0;
        det_want = 1'b0;
        cycles(4);
    endtask

    // Raise duty and return on the edge that releases pd, so powered counts the strobes.
    task automatic power_up();
        duty_want = 1'b1;
        for (int guard = 0; guard < 8 && model_pd; guard++) cycle();
        expect_that(!model_pd, "pd released within 8 cycles of duty");
    endtask

    // Run a powered window with det taken from a pattern indexed by the strobe's cycle.
    task automatic run_pattern(logic [63:0] pattern, int length);
        for (int step = 0; step < length; step++) begin
            det_want = pattern[(powered + 1) % 64];
            cycle();
        end
    endtask

    // EVENT TIMES
    realtime pd_fell, cmrst_fell, settle_fell, strobe_rose, wake_rose;
    always @(negedge pd) pd_fell = $realtime;
    always @(negedge cmrst) cmrst_fell = $realtime;
    always @(negedge settle) settle_fell = $realtime;
    always @(posedge strobe_en) strobe_rose = $realtime;
    always @(posedge wake) wake_rose = $realtime;

    // SCENARIOS
    task automatic nominal_power_up();
        scenario = "nominal power-up";
        #1 rst_n = 1'b0;
        model_reset();
        #1 compare("reset asserted");
        #6.5 rst_n = 1'b1;
        #5;

        // duty at 20 ns, tone present from power-up
        duty_want = 1'b1;
        det_want = 1'b1;
        cycles(31);
        expect_that(pd_fell == 73.5, "pd falls at 73.5 ns");
        expect_that(cmrst_fell == 73.5 + 6 * 20, "cmrst falls 6 cycles after pd");
        expect_that(settle_fell == 73.5 + 15 * 20, "settle falls 15 cycles after pd");
        expect_that(strobe_rose == 73.5 + 15.5 * 20, "strobe_en rises half a cycle after settle falls");
        expect_that(wake_rose == 73.5 + 25 * 20, "wake rises 25 cycles after pd");

        // wake holds through power-down and clears on the next power-up
        power_down();
        cycles(10);
        expect_that(wake === 1'b1 && pd === 1'b1, "wake held in sleep");
        det_want = 1'b0;
        power_up();
        expect_that(wake === 1'b0, "wake cleared on the edge that releases pd");
        cycles(40);
        expect_that(wake === 1'b0, "no wake without detections");
        power_down();
    endtask

    task automatic single_detections();
        scenario = "single detections";
        for (int strobe = COUNTED_FROM; strobe < COUNTED_FROM + 20; strobe++) begin
            power_up();
            run_pattern(64'b1 << strobe, 50);
            expect_that(wake === 1'b0, $sformatf("no wake from a single detection at strobe %0d", strobe));
            power_down();
        end

        scenario = "spaced detections";
        power_up();
        run_pattern(64'h5555_5555_5500_0000, 60);
        expect_that(wake === 1'b0, "no wake from detections on every other strobe");
        power_down();
        power_up();
        run_pattern(64'h4924_9249_2400_0000, 60);
        expect_that(wake === 1'b0, "no wake from detections on every third strobe");
        power_down();
    endtask

    task automatic detection_pairs();
        scenario = "detection pairs";
        for (int strobe = COUNTED_FROM; strobe < COUNTED_FROM + 20; strobe++) begin
            power_up();
            run_pattern(64'b11 << strobe, 50);
            expect_that(wake === 1'b1, $sformatf("wake from a pair at strobes %0d and %0d", strobe, strobe + 1));
            expect_that(wake_rose == pd_fell + (strobe + 2) * 20,
                        $sformatf("wake two cycles after the strobe %0d", strobe + 1));
            power_down();
        end
    endtask

    task automatic blanked_detections();
        scenario = "blanked detections";
        power_up();
        run_pattern(64'h007f_0000, 50);       // strobes 16 to 22
        expect_that(wake === 1'b0, "no wake from detections inside blanking");
        power_down();

        power_up();
        run_pattern(64'h00ff_0000, 50);       // strobes 16 to 23
        expect_that(wake === 1'b0, "only the last detection of a run into blanking counts");
        power_down();

        power_up();
        run_pattern(64'h01c0_0000, 50);       // strobes 22 to 24
        expect_that(wake === 1'b1, "a pair straddling the end of blanking wakes");
        expect_that(wake_rose == pd_fell + 25 * 20, "wake at cycle 25");
        power_down();
    endtask

    task automatic toggling_detections();
        scenario = "toggling det";
        power_up();
        for (int step = 0; step < 400; step++) begin
            det_want = powered[0];
            cycle();
        end
        expect_that(wake === 1'b0, "no wake from det toggling on every strobe");
        power_down();
    endtask

    task automatic duty_lengths();
        scenario = "duty pulse lengths";
        det_want = 1'b1;
        for (int length = 1; length <= 45; length++) begin
            duty_want = 1'b1;
            cycles(length);
            duty_want = 1'b0;
            cycles(length % 5 + 1);
        end
        power_down();

        // pulses that fall inside blanking, with detections just before the fall
        scenario = "duty falling in blanking";
        for (int length = SETTLE_AT; length <= COUNTED_FROM + 3; length++) begin
            power_up();
            run_pattern('1, length);
            power_down();
        end

        // pulses of half a cycle, one that misses the rising edge and one that spans it
        scenario = "short duty";
        duty_late = 1'b0;
        duty_glitch = 1'b1;
        duty_want = 1'b1;
        cycle();
        duty_glitch = 1'b0;
        duty_want = 1'b0;
        cycles(4);
        duty_late = 1'b1;
        duty_want = 1'b1;
        cycle();
        duty_late = 1'b0;
        duty_want = 1'b0;
        cycles(4);

        // a one-cycle gap in duty restarts the sequence
        scenario = "duty gap";
        power_up();
        run_pattern('1, 40);
        duty_want = 1'b0;
        cycle();
        duty_want = 1'b1;
        cycles(35);
        power_down();
    endtask

    task automatic reset_positions();
        scenario = "reset mid-sequence";
        for (int position = 0; position < 40; position += 3) begin
            det_want = 1'b1;
            duty_want = 1'b1;
            cycles(position);
            reset_pulse(1 + position % 3);
            cycles(30);
            power_down();
        end
    endtask

    task automatic random_traffic(int segments);
        int length;
        int mode;
        int chance;
        scenario = "random";
        for (int segment = 0; segment < segments; segment++) begin
            duty_want = 1'b1;
            length = random_chance(30) ? random_range(1, 25) : random_range(20, 90);
            mode = random_range(0, 4);
            chance = random_range(5, 60);
            for (int step = 0; step < length; step++) begin
                case (mode)
                    0: det_want = random_chance(chance);
                    1: det_want = 1'b1;
                    2: det_want = powered[0];
                    3: det_want = random_chance(3);
                    default: det_want = random_chance(90);
                endcase
                duty_late = random_chance(50);
                det_late = random_chance(30);
                if (random_chance(1)) reset_pulse(random_range(1, 3));
                else cycle();
            end
            duty_want = 1'b0;
            duty_late = random_chance(50);
            cycles(random_range(1, 12));
        end
        duty_late = 1'b0;
        det_late = 1'b0;
    endtask

    // RUN
    initial begin
        model_reset();
        nominal_power_up();
        single_detections();
        detection_pairs();
        blanked_detections();
        toggling_detections();
        duty_lengths();
        reset_positions();
        random_traffic(400);

        $fdisplay(32'h8000_0002, "%0d cycles simulated", cycle_count);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
