// Self-checking testbench of the wake-up sequencer around the real-number model of the macro.

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int N_BIAS    = 4;
    localparam int N_LADDER  = 1;
    localparam int N_SETTLE  = 3;
    localparam int N_TIMEOUT = 32;

    localparam int PERIOD    = 1000;          // ns, 1 MHz
    localparam int SYNC      = 2;             // cycles through a two-flop synchroniser
    localparam int MAX_EDGES = 8192;
    localparam int WAKE_CYCLES = SYNC + N_BIAS + N_LADDER + N_SETTLE + SYNC + 1;

    localparam logic [7:0] POWER_DOWN_CODE = 8'b1000_0000;

    // output indices in outs
    localparam int I_BIAS   = 4;
    localparam int I_LADDER = 3;
    localparam int I_COMP   = 2;
    localparam int I_READY  = 1;
    localparam int I_FAULT  = 0;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       WAKE = 1'b0;
    wire  [7:0] CODE;
    logic       EN_BIAS, EN_LADDER, EN_COMP;
    logic       READY, FAULT;

    wire [4:0] outs = {EN_BIAS, EN_LADDER, EN_COMP, READY, FAULT};

    // The sequencer runs with its own defaults, and the first case checks that the counts
    // above match them.
    sequencer dut (
        .CLK(CLK), .RST_N(RST_N), .WAKE(WAKE), .CODE(CODE),
        .EN_BIAS(EN_BIAS), .EN_LADDER(EN_LADDER), .EN_COMP(EN_COMP),
        .READY(READY), .FAULT(FAULT)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // MACRO MODEL
    // Each case sets the macro's input, and two break its wiring in the bench, to give a bank
    // that cannot wake and one whose code is no thermometer code.
    typedef enum {
        BANK_NORMAL,   // VIN in the band of bank_level
        BANK_HOLD,     // VIN in the band of hold_level until hold_time after EN_COMP
        BANK_WALK,     // VIN climbs one level per bank_step from EN_COMP, up to bank_level
        BANK_DEAD,     // EN_COMP never reaches the macro, so it keeps the power-down pattern
        BANK_CHATTER,  // VIN crosses level 3 every cycle
        BANK_SWAPPED   // VREFH and VREFL swapped, so the taps fall with k
    } bank_mode_t;

    localparam real VREFL_BENCH = 0.12;
    localparam real VREFH_BENCH = 0.40;
    localparam real STEP_BENCH  = (VREFH_BENCH - VREFL_BENCH) / 7.0;

    bank_mode_t bank_mode   = BANK_NORMAL;
    int         bank_level  = 5;
    int         bank_step   = 1100;
    int         hold_level  = 3;
    int         hold_time   = 2500;
    time        comp_rise   = 0;

    real  vin = 0.30, vrefh = VREFH_BENCH, vrefl = VREFL_BENCH;
    real  vdd = 1.2, vss = 0.0, ibias = 0.625e-6;
    logic comp_to_macro;

    assign comp_to_macro = bank_mode == BANK_DEAD ? 1'b0 : EN_COMP;

    prazo macro (
        .VDD(vdd), .VSS(vss), .VIN(vin), .VREFH(vrefh), .VREFL(vrefl), .IBIAS(ibias),
        .EN_BIAS(EN_BIAS), .EN_LADDER(EN_LADDER),
        .EN_COMP0(comp_to_macro), .EN_COMP1(comp_to_macro), .EN_COMP2(comp_to_macro), .EN_COMP3(comp_to_macro),
        .EN_COMP4(comp_to_macro), .EN_COMP5(comp_to_macro), .EN_COMP6(comp_to_macro), .EN_COMP7(comp_to_macro),
        .OUT0(CODE[0]), .OUT1(CODE[1]), .OUT2(CODE[2]), .OUT3(CODE[3]),
        .OUT4(CODE[4]), .OUT5(CODE[5]), .OUT6(CODE[6]), .OUT7(CODE[7])
    );

    always @(posedge EN_COMP) comp_rise = $time;

    function automatic logic [7:0] thermometer(int level);
        int value;
        value = (1 << level) - 1;
        return value[7:0];
    endfunction

    // The middle of the band in which the code holds level ones.
    function automatic real band(int level);
        return VREFL_BENCH + (level - 0.5) * STEP_BENCH;
    endfunction

    function automatic real bank_input();
        time elapsed;
        real climb;
        elapsed = EN_COMP === 1'b1 ? $time - comp_rise : 0;
        case (bank_mode)
            BANK_HOLD:    return elapsed < hold_time ? band(hold_level) : band(bank_level);
            BANK_WALK: begin
                climb = band(0) + STEP_BENCH * elapsed / bank_step;
                return climb < band(bank_level) ? climb : band(bank_level);
            end
            BANK_CHATTER: return ((elapsed + PERIOD / 2) / PERIOD) % 2 ? band(4) : band(3);
            default:      return band(bank_level);
        endcase
    endfunction

    // VIN moves every 10 ns, off the clock grid.
    initial begin
        #5;
        forever begin
            vin = bank_input();
            vrefh = bank_mode == BANK_SWAPPED ? VREFL_BENCH : VREFH_BENCH;
            vrefl = bank_mode == BANK_SWAPPED ? VREFH_BENCH : VREFL_BENCH;
            #10;
        end
    end

    // BOOKKEEPING
    int         failures = 0;
    int         unknown_outputs = 0;
    logic [4:0] unknown_seen = '0;
    logic       reset_applied = 1'b0;

    string      case_name = "none";
    int         case_failures = 0;
    int         cases_run = 0;
    string      misses[$];

    int         edge_count = 0;
    logic [7:0] sampled[MAX_EDGES];
    logic [4:0] outs_before = '0;
    int         rise_edge[5];
    int         fall_edge[5];
    int         rise_total[5];

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s (t = %0t)", case_name, message, $time);
        end
    endtask

    task automatic start_case(input string name);
        case_name = name;
        case_failures = 0;
        cases_run++;
        for (int i = 0; i < 5; i++)
            rise_total[i] = 0;
    endtask

    task automatic end_case();
        if (case_failures == 0) begin
            $display("case %s: pass", case_name);
        end else begin
            $display("case %s: MISS (%0d failed checks)", case_name, case_failures);
            misses.push_back(case_name);
        end
    endtask

    function automatic bit is_thermometer(logic [7:0] code);
        for (int level = 0; level <= 8; level++)
            if (code === thermometer(level))
                return 1'b1;
        return 1'b0;
    endfunction

    // Reference for the edge on which READY must rise, from the code at each edge.
    function automatic int expected_ready_edge(int comp_edge);
        for (int t = comp_edge + N_SETTLE + SYNC + 1; t <= comp_edge + N_TIMEOUT; t++)
            if (sampled[t - SYNC - 1] === sampled[t - SYNC] && is_thermometer(sampled[t - SYNC]))
                return t;
        return -1;
    endfunction

    // EDGE MONITOR
    // Looks 1 ns after each rising edge, when the outputs have settled.
    always @(posedge CLK) begin
        edge_count++;
        #1;
        if (edge_count < MAX_EDGES)
            sampled[edge_count] = CODE;
        for (int i = 0; i < 5; i++) begin
            if (outs[i] === 1'b1 && outs_before[i] !== 1'b1) begin
                rise_edge[i] = edge_count;
                rise_total[i]++;
            end
            if (outs[i] === 1'b0 && outs_before[i] !== 1'b0)
                fall_edge[i] = edge_count;
        end
        outs_before = outs;

        if (!$isunknown(outs)) begin
            check(!EN_LADDER || EN_BIAS, "EN_LADDER high without EN_BIAS");
            check(!EN_COMP || EN_LADDER, "EN_COMP high without EN_LADDER");
            check(!READY || EN_COMP, "READY high without EN_COMP");
            check(!FAULT || EN_COMP, "FAULT high without EN_COMP");
            check(!(READY && FAULT), "READY and FAULT both high");
        end
    end

    // UNKNOWN MONITOR
    // Samples 1 ns after both clock edges, where every output has settled.
    always @(CLK) begin
        #1;
        if (reset_applied) begin
            for (int i = 0; i < 5; i++) begin
                if ($isunknown(outs[i]) && !unknown_seen[i]) begin
                    unknown_seen[i] = 1'b1;
                    unknown_outputs++;
                    $display("FAIL %s: output %0d unknown (t = %0t)", case_name, i, $time);
                end
            end
        end
    end

    // HELPERS
    task automatic wait_edges(input int count);
        repeat (count) @(posedge CLK);
        #2;
    endtask

    // Drives WAKE at a falling edge and returns the first rising edge that samples it.
    task automatic set_wake(input logic value, output int sample_edge);
        @(negedge CLK);
        WAKE = value;
        sample_edge = edge_count + 1;
    endtask

    task automatic go_idle();
        int unused;
        set_wake(1'b0, unused);
        wait_edges(SYNC + 4);
        check(outs === 5'b0, "outputs not all low when idle");
    endtask

    task automatic expect_power_down(input int low_edge);
        check(fall_edge[I_READY] <= low_edge + SYNC, "READY not low by the power-down edge");
        check(fall_edge[I_COMP] == low_edge + SYNC, "EN_COMP did not fall two edges after WAKE low");
        check(fall_edge[I_LADDER] == low_edge + SYNC + 1, "EN_LADDER did not fall one cycle after EN_COMP");
        check(fall_edge[I_BIAS] == low_edge + SYNC + 2, "EN_BIAS did not fall one cycle after EN_LADDER");
    endtask

    // Wakes the bank and checks the enable times; returns the edge on which EN_COMP rose.
    task automatic wake_up(output int comp_edge);
        int wake_edge;
        set_wake(1'b1, wake_edge);
        wait_edges(SYNC + N_BIAS + N_LADDER + 1);
        check(rise_edge[I_BIAS] == wake_edge + SYNC, "EN_BIAS not two edges after WAKE");
        check(rise_edge[I_LADDER] == rise_edge[I_BIAS] + N_BIAS, "EN_LADDER not N_BIAS after EN_BIAS");
        check(rise_edge[I_COMP] == rise_edge[I_LADDER] + N_LADDER, "EN_COMP not N_LADDER after EN_LADDER");
        comp_edge = rise_edge[I_COMP];
    endtask

    task automatic expect_ready(input int comp_edge);
        int expected;
        wait_edges(N_TIMEOUT);
        expected = expected_ready_edge(comp_edge);
        check(expected > 0, "reference finds no READY edge for this bank");
        check(rise_total[I_READY] == 1, "READY did not rise exactly once");
        check(rise_edge[I_READY] == expected, $sformatf("READY on edge %0d, expected %0d",
                                                       rise_edge[I_READY] - comp_edge, expected - comp_edge));
        check(READY === 1'b1, "READY not held");
        check(FAULT === 1'b0, "FAULT high on a live bank");
    endtask

    task automatic expect_fault(input int comp_edge);
        wait_edges(N_TIMEOUT + 4);
        check(rise_total[I_READY] == 0, "READY rose on a bank without a stable valid code");
        check(rise_total[I_FAULT] == 1, "FAULT did not rise exactly once");
        check(rise_edge[I_FAULT] == comp_edge + N_TIMEOUT, "FAULT not N_TIMEOUT edges after EN_COMP");
        wait_edges(10);
        check(FAULT === 1'b1, "FAULT not held while WAKE is high");
        check({EN_BIAS, EN_LADDER, EN_COMP} === 3'b111, "enables not held during FAULT");
    endtask

    // CASES
    int comp_edge, wake_edge, low_edge, high_edge, expected;

    initial begin
        for (int i = 0; i < 5; i++) begin
            rise_edge[i] = -1;
            fall_edge[i] = -1;
            rise_total[i] = 0;
        end

        // COUNTS
        start_case("counts");
        check(dut.N_BIAS == N_BIAS && dut.N_LADDER == N_LADDER && dut.N_SETTLE == N_SETTLE
              && dut.N_TIMEOUT == N_TIMEOUT, "bench counts differ from the sequencer's defaults");
        end_case();

        // RESET
        // The reset flops are asserted from an unknown RST_N at 1 ns, with WAKE high and a
        // valid code on the inputs, so that nothing but the reset holds the outputs low.
        start_case("reset");
        WAKE = 1'b1;
        force CODE = 8'b0001_1111;
        #1;
        RST_N = 1'b0;
        reset_applied = 1'b1;
        #1;
        check(outs === 5'b0, "outputs not low as reset is asserted");
        repeat (10) begin
            wait_edges(1);
            check(outs === 5'b0, "output not low during reset");
            @(negedge CLK);
            check(outs === 5'b0, "output not low during reset");
        end
        WAKE = 1'b0;
        release CODE;
        RST_N = 1'b1;
        repeat (20) begin
            wait_edges(1);
            check(outs === 5'b0, "output not low after reset release with WAKE low");
        end
        end_case();

        // NORMAL WAKE
        start_case("normal_wake");
        bank_mode = BANK_NORMAL;
        bank_level = 5;
        set_wake(1'b1, wake_edge);
        wait_edges(WAKE_CYCLES + 2);
        check(rise_edge[I_BIAS] == wake_edge + SYNC, "EN_BIAS not two edges after WAKE");
        check(rise_edge[I_LADDER] == rise_edge[I_BIAS] + N_BIAS, "EN_LADDER not N_BIAS after EN_BIAS");
        check(rise_edge[I_COMP] == rise_edge[I_LADDER] + N_LADDER, "EN_COMP not N_LADDER after EN_LADDER");
        check(rise_edge[I_READY] - wake_edge == WAKE_CYCLES,
              $sformatf("READY %0d edges after WAKE, expected %0d", rise_edge[I_READY] - wake_edge, WAKE_CYCLES));
        check(dut.code_sync === thermometer(5), "READY on a code other than the settled one");
        $display("normal_wake: wake_cycles = %0d", rise_edge[I_READY] - wake_edge);
        wait_edges(20);
        check(READY === 1'b1 && FAULT === 1'b0, "READY not held while awake");
        end_case();

        // POWER-DOWN ORDER
        start_case("power_down_order");
        set_wake(1'b0, low_edge);
        wait_edges(SYNC + 4);
        expect_power_down(low_edge);
        check(fall_edge[I_READY] == fall_edge[I_COMP], "READY and EN_COMP did not fall on the same edge");
        check(outs === 5'b0, "outputs not all low after power-down");
        end_case();

        // ALL-ZEROS AND ALL-ONES CODES
        start_case("code_all_zeros");
        bank_level = 0;
        wake_up(comp_edge);
        expect_ready(comp_edge);
        go_idle();
        end_case();

        start_case("code_all_ones");
        bank_level = 8;
        wake_up(comp_edge);
        expect_ready(comp_edge);
        go_idle();
        end_case();

        // INTERMEDIATE CODE HELD DURING SETTLING
        // 00000111 stays on two successive samples before N_SETTLE ends, and must not count.
        start_case("intermediate_code_held");
        bank_mode = BANK_HOLD;
        hold_level = 3;
        hold_time = 2500;
        bank_level = 5;
        wake_up(comp_edge);
        expect_ready(comp_edge);
        check(rise_edge[I_READY] == comp_edge + N_SETTLE + SYNC + 1, "READY not at the settle count");
        check(dut.code_sync === thermometer(5), "READY on the intermediate code");
        go_idle();
        end_case();

        // INTERMEDIATE CODE ON THE FIRST COUNTED SAMPLE
        // 00000111 is still on the first sample after N_SETTLE, so READY waits one more cycle.
        start_case("intermediate_code_late");
        hold_time = N_SETTLE * PERIOD + PERIOD / 2;
        wake_up(comp_edge);
        expect_ready(comp_edge);
        check(rise_edge[I_READY] == comp_edge + N_SETTLE + SYNC + 2, "READY not one cycle after the settle count");
        check(dut.code_sync === thermometer(5), "READY on the intermediate code");
        go_idle();
        end_case();

        // SLOW SETTLING
        // The bank walks one level each 1.1 us up to all ones, past N_SETTLE.
        start_case("slow_settling");
        bank_mode = BANK_WALK;
        bank_level = 8;
        bank_step = 1100;
        wake_up(comp_edge);
        expect_ready(comp_edge);
        check(dut.code_sync === 8'hff, "READY before the bank settled");
        bank_mode = BANK_NORMAL;
        go_idle();
        end_case();

        // DEAD BANK
        start_case("dead_bank");
        bank_mode = BANK_DEAD;
        wake_up(comp_edge);
        expect_fault(comp_edge);
        set_wake(1'b0, low_edge);
        wait_edges(SYNC + 4);
        check(fall_edge[I_FAULT] == low_edge + SYNC, "FAULT did not drop with EN_COMP");
        expect_power_down(low_edge);
        end_case();

        // CHANGING CODE
        start_case("changing_code");
        bank_mode = BANK_CHATTER;
        wake_up(comp_edge);
        expect_fault(comp_edge);
        go_idle();
        end_case();

        // STUCK INVALID CODE
        start_case("stuck_invalid_code");
        // With the references swapped, VIN in the band of level 5 sets comparators 3 to 7.
        bank_mode = BANK_SWAPPED;
        bank_level = 5;
        wake_up(comp_edge);
        expect_fault(comp_edge);
        go_idle();
        end_case();

        // WAKE BOUNCE WHILE THE LADDER IS ENABLED
        // One low cycle of WAKE powers the bank down in order, then a full wake-up follows.
        start_case("wake_bounce_ladder");
        bank_mode = BANK_NORMAL;
        bank_level = 5;
        // WAKE is low on one edge, timed to reach the state machine while only EN_BIAS and
        // EN_LADDER are high.
        set_wake(1'b1, wake_edge);
        wait_edges(N_BIAS + 1);
        set_wake(1'b0, low_edge);
        set_wake(1'b1, high_edge);
        wait_edges(SYNC + 3);
        check(rise_edge[I_LADDER] == low_edge + SYNC - 1, "the bounce did not reach the ladder step");
        check(fall_edge[I_LADDER] == low_edge + SYNC, "EN_LADDER did not fall first");
        check(fall_edge[I_BIAS] == low_edge + SYNC + 1, "EN_BIAS did not follow EN_LADDER");
        check(rise_total[I_BIAS] == 2, "EN_BIAS did not rise again");
        check(rise_edge[I_BIAS] > fall_edge[I_BIAS], "EN_BIAS did not stay low for a cycle");
        wait_edges(N_BIAS + N_LADDER + N_SETTLE + SYNC + 4);
        check(rise_total[I_COMP] == 1, "EN_COMP rose during the bounce");
        check(rise_edge[I_READY] == rise_edge[I_BIAS] + N_BIAS + N_LADDER + N_SETTLE + SYNC + 1,
              "READY not a full wake-up after the restart");
        go_idle();
        end_case();

        // WAKE BOUNCE WHILE SETTLING
        start_case("wake_bounce_settling");
        set_wake(1'b1, wake_edge);
        wait_edges(SYNC + N_BIAS + N_LADDER + 1);
        check(EN_COMP === 1'b1 && READY === 1'b0, "not in the settling step");
        set_wake(1'b0, low_edge);
        set_wake(1'b1, high_edge);
        wait_edges(SYNC + 4);
        expect_power_down(low_edge);
        check(rise_total[I_BIAS] == 2, "EN_BIAS did not rise again");
        wait_edges(WAKE_CYCLES + 2);
        check(rise_total[I_READY] == 1, "READY did not rise exactly once");
        check(rise_edge[I_READY] == rise_edge[I_BIAS] + N_BIAS + N_LADDER + N_SETTLE + SYNC + 1,
              "READY not a full wake-up after the restart");
        end_case();

        // WAKE RISES AGAIN WHILE POWERING DOWN
        start_case("wake_during_power_down");
        check(READY === 1'b1, "not awake at the start");
        set_wake(1'b0, low_edge);
        set_wake(1'b1, high_edge);
        wait_edges(SYNC + 4);
        expect_power_down(low_edge);
        check(rise_edge[I_BIAS] == fall_edge[I_BIAS] + 1, "wake-up did not restart after power-down");
        wait_edges(WAKE_CYCLES + 2);
        check(rise_edge[I_READY] == rise_edge[I_BIAS] + N_BIAS + N_LADDER + N_SETTLE + SYNC + 1,
              "READY not a full wake-up after the restart");
        go_idle();
        end_case();

        // RESET IN THE MIDDLE
        // Reset is asserted between clock edges while the bank settles, and released with
        // WAKE still high.
        start_case("reset_mid_sequence");
        set_wake(1'b1, wake_edge);
        wait_edges(SYNC + N_BIAS + N_LADDER + 2);
        check(EN_COMP === 1'b1, "not in the settling step");
        #300;
        RST_N = 1'b0;
        #1;
        check(outs === 5'b0, "outputs not low at once on reset");
        repeat (3) begin
            wait_edges(1);
            check(outs === 5'b0, "output not low during reset");
        end
        @(negedge CLK);
        RST_N = 1'b1;
        high_edge = edge_count + 1;
        wait_edges(SYNC + SYNC + N_BIAS + N_LADDER + N_SETTLE + SYNC + 4);
        check(rise_edge[I_BIAS] == high_edge + SYNC + SYNC, "EN_BIAS not four edges after release");
        check(rise_edge[I_READY] == rise_edge[I_BIAS] + N_BIAS + N_LADDER + N_SETTLE + SYNC + 1,
              "READY not a full wake-up after reset");
        go_idle();
        end_case();

        // SUMMARY
        $display("cases = %0d", cases_run);
        foreach (misses[i])
            $display("miss: %s", misses[i]);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures > 0 || unknown_outputs > 0)
            $fatal(1, "sequencer_tb: failed");
        $finish;
    end

    // WATCHDOG
    initial begin
        #(5 * 1000 * PERIOD);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "sequencer_tb: time-out in case %s", case_name);
    end

endmodule
