`timescale 1ns / 1ps

module reset_test;

    localparam int SHOWN = 10;            // unknown samples written out in full
    localparam int AFTER_RELEASE = 20;    // cycles sampled with duty low

    // A power-on reset holds rst_n low from power-up, so rst_n starts at 0 with no edge.
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic duty = 1'b0;
    logic det = 1'b0;
    logic pd, cmrst, settle, strobe_en, wake;

    sequencer dut (.*);

    // SAMPLING
    int samples = 0;
    int unknown = 0;
    string phase = "power-on reset";

    task automatic sample(string where);
        logic [4:0] outputs;
        logic value;
        string names[5] = '{"pd", "cmrst", "settle", "strobe_en", "wake"};
        outputs = {pd, cmrst, settle, strobe_en, wake};
        samples++;
        // Icarus 13 returns a wrong $isunknown for a bit select with a variable index, so each bit is
        // copied out and compared with 0 and 1.
        for (int index = 0; index < 5; index++) begin
            value = outputs[4 - index];
            if (value !== 1'b0 && value !== 1'b1) begin
                unknown++;
                if (unknown <= SHOWN)
                    $fdisplay(32'h8000_0002, "unknown at %.1f ns (%s, %s): %s is %b",
                              $realtime, phase, where, names[index], value);
            end
        end
    endtask

    // CLOCK AND STIMULUS
    int unsigned random_state = 32'h5eed_2b61;

    function automatic int unsigned random_next();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // Inputs move 3 ns after a falling edge, away from both clock edges.
    bit rst_next = 1'b0;
    bit duty_next = 1'b0;
    bit det_next = 1'b0;

    // Falling edges at 3.5 ns + 20 ns * n and rising edges 10 ns later, as in the receiver benches.
    task automatic cycle(bit sampled);
        bit reset_moved;
        #3.5 clk = 1'b0;
        #1 if (sampled) sample("falling edge");
        #2;
        reset_moved = rst_n !== rst_next;
        rst_n = rst_next;
        duty = duty_next;
        det = det_next;
        #1 if (reset_moved) sample(rst_n ? "reset released" : "reset asserted");
        #6 clk = 1'b1;
        #1 if (sampled) sample("rising edge");
        #5.5;
    endtask

    task automatic release_and_idle();
        rst_next = 1'b1;
        duty_next = 1'b0;
        det_next = 1'b0;
        repeat (AFTER_RELEASE) cycle(1'b1);
    endtask

    task automatic activity(int length);
        duty_next = 1'b1;
        repeat (length) begin
            det_next = random_next() % 4 != 0;
            cycle(1'b0);
        end
    endtask

    task automatic reset_pulse(int length);
        rst_next = 1'b0;
        duty_next = 1'b0;
        det_next = 1'b0;
        repeat (length) cycle(1'b1);
    endtask

    // RUN
    initial #1 sample("before the first clock edge");

    initial begin
        repeat (4) cycle(1'b1);
        release_and_idle();

        for (int pulse = 0; pulse < 6; pulse++) begin
            phase = $sformatf("reset pulse %0d", pulse + 1);
            activity(5 + 7 * pulse + random_next() % 5);
            reset_pulse(1 + pulse % 3);
            release_and_idle();
        end

        $fdisplay(32'h8000_0002, "%0d samples of 5 outputs", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
