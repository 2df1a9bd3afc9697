// Power-up, settling, blanking and wake decision for the cumulus-wake receiver.
`timescale 1ns / 1ps

module sequencer #(
    parameter int SETTLE_CYCLES = 15,
    parameter int BLANK_CYCLES = 8,
    parameter int CM_RESET_CYCLES = 6,
    parameter int WAKE_HITS = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic duty,
    input  logic det,
    output logic pd,
    output logic cmrst,
    output logic settle,
    output logic strobe_en,
    output logic wake
);

    typedef enum logic [1:0] {
        SLEEP,
        SETTLE,
        BLANK,
        ARMED
    } state_t;

    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + BLANK_CYCLES + 1);

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0] duty_sync;
    logic duty_last;
    logic det_sample;
    logic det_valid;
    logic [1:0] hits;
    logic pd_q, cmrst_q, settle_q, strobe_en_q, wake_q;

    // DUTY SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            duty_sync <= 2'b00;
            duty_last <= 1'b0;
        end else begin
            duty_sync <= {duty_sync[0], duty};
            duty_last <= duty_sync[1];
        end
    end

    wire duty_on = duty_sync[1];
    wire duty_rise = duty_sync[1] & ~duty_last;

    // DETECTION SAMPLE
    // The comparator resolves after the strobe's rising edge, so det is taken half a period later.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            det_sample <= 1'b0;
            det_valid <= 1'b0;
        end else begin
            det_sample <= det;
            det_valid <= (state == ARMED);
        end
    end

    // STATE AND COUNTS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SLEEP;
            count <= '0;
            hits <= '0;
            wake_q <= 1'b0;
        end else begin
            if (duty_rise) wake_q <= 1'b0;

            case (state)
                SLEEP: begin
                    count <= '0;
                    hits <= '0;
                    if (duty_on) state <= SETTLE;
                end

                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                        state <= BLANK;
                        count <= '0;
                    end
                end

                BLANK: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(BLANK_CYCLES - 1)) begin
                        state <= ARMED;
                        count <= '0;
                    end
                end

                ARMED: begin
                    if (det_valid) begin
                        if (!det_sample) hits <= '0;
                        else if (hits < 2'(WAKE_HITS)) hits <= hits + 1'b1;
                        if (det_sample && hits == 2'(WAKE_HITS - 1)) wake_q <= 1'b1;
                    end
                end

                default: state <= SLEEP;
            endcase

            if (!duty_on) state <= SLEEP;
        end
    end

    // OUTPUTS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_q <= 1'b1;
            cmrst_q <= 1'b1;
            settle_q <= 1'b1;
        end else begin
            pd_q <= !duty_on;
            cmrst_q <= !duty_on || state == SLEEP || (state == SETTLE && count < COUNT_BITS'(CM_RESET_CYCLES - 1));
            settle_q <= !duty_on || state == SLEEP || (state == SETTLE && count < COUNT_BITS'(SETTLE_CYCLES - 1));
        end
    end

    // Icarus and d_cosim give no reset edge to an rst_n that is low from time zero, so every
    // output also follows the level of rst_n, as the silicon's asynchronous clears do.
    assign pd = pd_q | ~rst_n;
    assign cmrst = cmrst_q | ~rst_n;
    assign settle = settle_q | ~rst_n;
    assign strobe_en = strobe_en_q & rst_n;
    assign wake = wake_q & rst_n;

    // The strobe is clk gated by strobe_en, so the enable moves only while clk is low.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) strobe_en_q <= 1'b0;
        else strobe_en_q <= duty_on && (state == BLANK || state == ARMED);
    end

endmodule
