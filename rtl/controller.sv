// Controller of the Prazo macro: wake-up sequencer, level tracker and token output.

`timescale 1ns / 1ps

module controller #(
    parameter int N_BIAS    = 4,   // cycles from EN_BIAS to EN_LADDER
    parameter int N_LADDER  = 1,   // cycles from EN_LADDER to EN_COMP
    parameter int N_SETTLE  = 3,   // cycles after EN_COMP before a code sample counts
    parameter int N_TIMEOUT = 32,  // cycles after EN_COMP before FAULT
    parameter int N_SLICE   = 3    // cycles from a joining slice's enable until its bit counts
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       WAKE,
    input  logic       MODE,       // 1 = TRACK requested, 0 = FULL
    input  logic [7:0] CODE,       // OUT7 to OUT0 of the macro
    output logic       EN_BIAS,
    output logic       EN_LADDER,
    output logic [7:0] EN_COMP,    // bit k to EN_COMPk
    output logic       READY,
    output logic       FAULT,
    output logic       TRACKING,   // TRACK in effect
    output logic       UP,
    output logic       DN,
    output logic [3:0] LEVEL
);

    // Every output leaves through one register after the sequencer's, because the slice
    // enables are decoded from the sequencer's EN_COMP. The sequencer then sees each code one
    // cycle later against the enables, so it waits one cycle more to keep N_SETTLE's meaning
    // at the macro.
    localparam int SEQUENCER_SETTLE = N_SETTLE + 1;

    logic reset_meta, reset_sync;
    logic bias_request, ladder_request, comp_request, awake, failed;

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

    // WAKE-UP SEQUENCE
    sequencer #(
        .N_BIAS(N_BIAS), .N_LADDER(N_LADDER), .N_SETTLE(SEQUENCER_SETTLE), .N_TIMEOUT(N_TIMEOUT)
    ) wake_sequencer (
        .CLK(CLK), .RST_N(RST_N), .WAKE(WAKE), .CODE(CODE),
        .EN_BIAS(bias_request), .EN_LADDER(ladder_request), .EN_COMP(comp_request),
        .READY(awake), .FAULT(failed)
    );

    // LEVEL, SLICE ENABLES AND TOKENS
    tracker #(
        .N_SETTLE(N_SETTLE), .N_SLICE(N_SLICE)
    ) level_tracker (
        .CLK(CLK), .RESET_N(reset_sync), .REQUEST(comp_request), .AWAKE(awake), .MODE(MODE),
        .CODE(CODE), .EN_COMP(EN_COMP), .TRACKING(TRACKING), .UP(UP), .DN(DN), .LEVEL(LEVEL)
    );

    // OUTPUT REGISTERS
    always_ff @(posedge CLK or negedge reset_sync) begin
        if (!reset_sync) begin
            EN_BIAS   <= 1'b0;
            EN_LADDER <= 1'b0;
            READY     <= 1'b0;
            FAULT     <= 1'b0;
        end else begin
            EN_BIAS   <= bias_request;
            EN_LADDER <= ladder_request;
            READY     <= awake;
            FAULT     <= failed;
        end
    end

endmodule
