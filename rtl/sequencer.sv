// Wake-up sequencer that powers the Prazo macro up in order and flags a valid, settled code.

`timescale 1ns / 1ps

module sequencer #(
    parameter int N_BIAS    = 4,   // cycles from EN_BIAS to EN_LADDER
    parameter int N_LADDER  = 1,   // cycles from EN_LADDER to EN_COMP
    parameter int N_SETTLE  = 3,   // cycles after EN_COMP before a code sample counts
    parameter int N_TIMEOUT = 32   // cycles after EN_COMP before FAULT
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       WAKE,
    input  logic [7:0] CODE,
    output logic       EN_BIAS,
    output logic       EN_LADDER,
    output logic       EN_COMP,
    output logic       READY,
    output logic       FAULT
);

    // A code sample taken at edge k reaches the state machine at edge k + 2, so the check
    // waits two cycles beyond N_SETTLE. No sample taken before N_SETTLE can then raise READY.
    localparam int SYNC_DELAY = 2;
    localparam int FIRST_CHECK = N_SETTLE + SYNC_DELAY + 1;
    localparam int COUNT_MAX = (N_TIMEOUT > N_BIAS) ? ((N_TIMEOUT > N_LADDER) ? N_TIMEOUT : N_LADDER)
                                                    : ((N_BIAS > N_LADDER) ? N_BIAS : N_LADDER);
    localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    localparam logic [7:0] POWER_DOWN_CODE = 8'b1000_0000;

    // PARAMETER CHECKS
    if (N_BIAS < 1 || N_LADDER < 1 || N_SETTLE < 0) begin : gen_count_check
        $error("sequencer: N_BIAS and N_LADDER must be at least 1, N_SETTLE at least 0");
    end
    if (N_TIMEOUT < FIRST_CHECK) begin : gen_timeout_check
        $error("sequencer: N_TIMEOUT must be at least N_SETTLE + 3, or READY can never rise");
    end

    typedef enum logic [2:0] {
        OFF,
        BIAS,        // EN_BIAS
        LADDER,      // EN_BIAS, EN_LADDER
        ACTIVE,      // all enables, settling and code check
        AWAKE,       // all enables, READY
        FAILED,      // all enables, FAULT
        DROP_LADDER, // EN_BIAS, EN_LADDER
        DROP_BIAS    // EN_BIAS
    } state_t;

    state_t                 state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;

    logic       reset_meta, reset_sync;
    logic       wake_meta, wake_sync;
    logic [7:0] code_meta, code_sync, code_last;

    logic code_valid, code_stable;

    // RESET SYNCHRONISER
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // INPUT SYNCHRONISERS
    // The code flops reset to the power-down pattern, which is never a valid code.
    always_ff @(posedge CLK or negedge reset_sync) begin
        if (!reset_sync) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
            code_meta <= POWER_DOWN_CODE;
            code_sync <= POWER_DOWN_CODE;
            code_last <= POWER_DOWN_CODE;
        end else begin
            wake_meta <= WAKE;
            wake_sync <= wake_meta;
            code_meta <= CODE;
            code_sync <= code_meta;
            code_last <= code_sync;
        end
    end

    // CODE CHECK
    // Valid means the ones are contiguous from bit 0, so no bit is set above a clear one.
    assign code_valid  = (code_sync[7:1] & ~code_sync[6:0]) == 7'b0;
    assign code_stable = code_sync == code_last;

    // NEXT STATE
    always_comb begin
        state_next = state;
        count_next = count + 1'b1;

        case (state)
            OFF: begin
                count_next = '0;
                if (wake_sync)
                    state_next = BIAS;
            end

            BIAS: begin
                if (!wake_sync) begin
                    state_next = OFF;
                end else if (count == COUNT_WIDTH'(N_BIAS - 1)) begin
                    state_next = LADDER;
                    count_next = '0;
                end
            end

            LADDER: begin
                if (!wake_sync) begin
                    state_next = DROP_BIAS;
                end else if (count == COUNT_WIDTH'(N_LADDER - 1)) begin
                    state_next = ACTIVE;
                    count_next = '0;
                end
            end

            // count holds the cycles since EN_COMP rose, less one
            ACTIVE: begin
                if (!wake_sync)
                    state_next = DROP_LADDER;
                else if (count >= COUNT_WIDTH'(FIRST_CHECK - 1) && code_valid && code_stable)
                    state_next = AWAKE;
                else if (count == COUNT_WIDTH'(N_TIMEOUT - 1))
                    state_next = FAILED;
            end

            // READY and FAULT hold until WAKE drops, whatever the code does.
            AWAKE, FAILED: begin
                count_next = count;
                if (!wake_sync)
                    state_next = DROP_LADDER;
            end

            // A power-down always runs to OFF, and a WAKE seen there starts a full wake-up.
            DROP_LADDER: state_next = DROP_BIAS;
            DROP_BIAS:   state_next = OFF;

            default: state_next = OFF;
        endcase
    end

    // STATE AND OUTPUT REGISTERS
    // The outputs are decoded from the next state into flops, so the enables never glitch.
    always_ff @(posedge CLK or negedge reset_sync) begin
        if (!reset_sync) begin
            state     <= OFF;
            count     <= '0;
            EN_BIAS   <= 1'b0;
            EN_LADDER <= 1'b0;
            EN_COMP   <= 1'b0;
            READY     <= 1'b0;
            FAULT     <= 1'b0;
        end else begin
            state     <= state_next;
            count     <= count_next;
            EN_BIAS   <= state_next != OFF;
            EN_LADDER <= state_next == LADDER || state_next == ACTIVE || state_next == AWAKE
                         || state_next == FAILED || state_next == DROP_LADDER;
            EN_COMP   <= state_next == ACTIVE || state_next == AWAKE || state_next == FAILED;
            READY     <= state_next == AWAKE;
            FAULT     <= state_next == FAILED;
        end
    end

endmodule
