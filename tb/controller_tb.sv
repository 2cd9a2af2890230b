// Self-checking testbench of the controller around the real-number model of the macro.

`timescale 1ns / 1ps

module controller_tb;

    localparam int N_BIAS    = 4;
    localparam int N_LADDER  = 1;
    localparam int N_SETTLE  = 3;
    localparam int N_TIMEOUT = 32;
    localparam int N_SLICE   = 3;

    localparam int PERIOD     = 1000;         // ns, 1 MHz
    localparam int SYNC       = 2;            // cycles through a two-flop synchroniser
    localparam int EVENT_SYNC = 2;            // cycles the event synchroniser adds with the gate shut

    // Edges from the first edge that samples WAKE high to each output's rise, with a code
    // that is valid from the first counted sample. Every output leaves the controller one
    // register after the sequencer's.
    localparam int BIAS_EDGES  = SYNC + 1;
    localparam int COMP_EDGES  = BIAS_EDGES + N_BIAS + N_LADDER;
    localparam int READY_EDGES = COMP_EDGES + N_SETTLE + SYNC + 2;
    localparam int FAULT_EDGES = COMP_EDGES + N_TIMEOUT;

    localparam real VREFL_BENCH = 0.12;
    localparam real VREFH_BENCH = 0.40;
    localparam real STEP_BENCH  = (VREFH_BENCH - VREFL_BENCH) / 7.0;

    // Slew limit of TRACK mode with the worst trip sigma of the sign-off Monte Carlo (3.47 mV)
    localparam real SIGMA_TRIP = 3.47e-3;
    localparam real SLEW_LIMIT = (STEP_BENCH - 3.0 * 1.4142136 * SIGMA_TRIP) / (N_SLICE + 5);  // V per cycle

    localparam int MAX_TOKENS = 64;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       WAKE = 1'b0;
    logic       MODE = 1'b0;
    wire  [7:0] CODE, model_code;
    logic [7:0] forced_code = 8'h00;
    logic       forcing = 1'b0;
    logic       EN_BIAS, EN_LADDER, READY, FAULT, TRACKING, UP, DN;
    logic [7:0] EN_COMP;
    logic [3:0] LEVEL;

    wire [19:0] outs = {EN_BIAS, EN_LADDER, EN_COMP, READY, FAULT, TRACKING, UP, DN, LEVEL};

    // The controller runs with its own defaults, as the routed netlist does, and the reset case
    // checks that the bench's counts equal them.
    controller dut (
        .CLK(CLK), .RST_N(RST_N), .WAKE(WAKE), .MODE(MODE), .CODE(CODE),
        .EN_BIAS(EN_BIAS), .EN_LADDER(EN_LADDER), .EN_COMP(EN_COMP), .READY(READY), .FAULT(FAULT),
        .TRACKING(TRACKING), .UP(UP), .DN(DN), .LEVEL(LEVEL)
    );

    // CODE OVERRIDE
    // Drives codes that the model never gives, such as a bubble or the power-down pattern.
    assign CODE = forcing ? forced_code : model_code;

    always #(PERIOD / 2) CLK = ~CLK;

    // MACRO MODEL
    real  vin = 0.30, vrefh = VREFH_BENCH, vrefl = VREFL_BENCH;
    real  vdd = 1.2, vss = 0.0, ibias = 0.625e-6;
    logic swapped = 1'b0;

    prazo macro (
        .VDD(vdd), .VSS(vss), .VIN(vin), .VREFH(vrefh), .VREFL(vrefl), .IBIAS(ibias),
        .EN_BIAS(EN_BIAS), .EN_LADDER(EN_LADDER),
        .EN_COMP0(EN_COMP[0]), .EN_COMP1(EN_COMP[1]), .EN_COMP2(EN_COMP[2]), .EN_COMP3(EN_COMP[3]),
        .EN_COMP4(EN_COMP[4]), .EN_COMP5(EN_COMP[5]), .EN_COMP6(EN_COMP[6]), .EN_COMP7(EN_COMP[7]),
        .OUT0(model_code[0]), .OUT1(model_code[1]), .OUT2(model_code[2]), .OUT3(model_code[3]),
        .OUT4(model_code[4]), .OUT5(model_code[5]), .OUT6(model_code[6]), .OUT7(model_code[7])
    );

    // The middle of the band in which VIN lies above exactly n levels.
    function automatic real band(int n);
        return VREFL_BENCH + (n - 0.5) * STEP_BENCH;
    endfunction

    function automatic real level_voltage(int k);
        return VREFL_BENCH + k * STEP_BENCH;
    endfunction

    // VIN PROGRAM
    // VIN ramps from ramp_from at ramp_rate (V/ns) from ramp_start and holds at ramp_to, or
    // steps there when the rate is zero. It is updated every 10 ns, off the clock grid.
    real     ramp_from = 0.30, ramp_to = 0.30, ramp_rate = 0.0;
    realtime ramp_start = 0;

    function automatic real bench_input();
        real travelled;
        if (ramp_rate == 0.0)
            return ramp_to;
        travelled = ramp_rate * ($realtime - ramp_start);
        if (travelled >= (ramp_to > ramp_from ? ramp_to - ramp_from : ramp_from - ramp_to))
            return ramp_to;
        return ramp_to > ramp_from ? ramp_from + travelled : ramp_from - travelled;
    endfunction

    initial begin
        #5;
        forever begin
            vin = bench_input();
            vrefh = swapped ? VREFL_BENCH : VREFH_BENCH;
            vrefl = swapped ? VREFH_BENCH : VREFL_BENCH;
            #10;
        end
    end

    // BOOKKEEPING
    int    failures = 0;
    int    unknown_outputs = 0;
    int    full_token_errors = 0;
    logic [19:0] unknown_seen = '0;
    logic  reset_applied = 1'b0;

    string case_name = "none";
    int    case_failures = 0;
    int    cases_run = 0;
    string misses[$];

    int    edge_count = 0;
    int    ready_rise = -1, ready_fall = -1, comp_rise = -1, comp_fall = -1;
    int    bias_rise = -1, bias_fall = -1, ladder_rise = -1, ladder_fall = -1;
    int    fault_rise = -1, fault_fall = -1, tracking_rise = -1, tracking_fall = -1;
    int    ready_rises = 0, tracking_rises = 0;
    logic  ready_before = 1'b0, comp_before = 1'b0, bias_before = 1'b0, ladder_before = 1'b0;
    logic  fault_before = 1'b0, tracking_before = 1'b0;
    logic [3:0] level_before = '0;

    // Tokens as 16 * UP + LEVEL, with the time of each
    int      got_tokens[$];
    realtime got_times[$];
    int      expected_tokens[$];
    realtime expected_times[$];
    int      bench_band = 5;        // the band VIN is in or heading for
    logic    tokens_expected = 1'b0;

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
        ready_rises = 0;
        tracking_rises = 0;
    endtask

    task automatic end_case();
        read_gate_check();
        if (case_failures == 0) begin
            $display("case %s: pass", case_name);
        end else begin
            $display("case %s: MISS (%0d failed checks)", case_name, case_failures);
            misses.push_back(case_name);
        end
    endtask

    function automatic logic [7:0] window(int level);
        logic [7:0] slices;
        slices = '0;
        if (level >= 1)
            slices[level - 1] = 1'b1;
        if (level <= 7)
            slices[level] = 1'b1;
        return slices;
    endfunction

    function automatic string token_text(int token);
        return $sformatf("%s%0d", token >= 16 ? "UP" : "DN", token % 16);
    endfunction

    // EDGE MONITOR
    // Looks 1 ns after each rising edge, when the outputs have settled.
    always @(posedge CLK) begin
        edge_count++;
        #1;
        if (READY === 1'b1 && ready_before !== 1'b1) begin ready_rise = edge_count; ready_rises++; end
        if (READY === 1'b0 && ready_before === 1'b1) ready_fall = edge_count;
        if (EN_COMP !== 8'h00 && comp_before !== 1'b1) comp_rise = edge_count;
        if (EN_COMP === 8'h00 && comp_before === 1'b1) comp_fall = edge_count;
        if (EN_BIAS === 1'b1 && bias_before !== 1'b1) bias_rise = edge_count;
        if (EN_BIAS === 1'b0 && bias_before === 1'b1) bias_fall = edge_count;
        if (EN_LADDER === 1'b1 && ladder_before !== 1'b1) ladder_rise = edge_count;
        if (EN_LADDER === 1'b0 && ladder_before === 1'b1) ladder_fall = edge_count;
        if (FAULT === 1'b1 && fault_before !== 1'b1) fault_rise = edge_count;
        if (FAULT === 1'b0 && fault_before === 1'b1) fault_fall = edge_count;
        if (TRACKING === 1'b1 && tracking_before !== 1'b1) begin tracking_rise = edge_count; tracking_rises++; end
        if (TRACKING === 1'b0 && tracking_before === 1'b1) tracking_fall = edge_count;

        if (!$isunknown(outs)) begin
            check(!EN_LADDER || EN_BIAS, "EN_LADDER high without EN_BIAS");
            check(EN_COMP == 8'h00 || EN_LADDER, "a slice enabled without EN_LADDER");
            check(!READY || EN_COMP != 8'h00, "READY high with no slice enabled");
            check(!(READY && FAULT), "READY and FAULT both high");
            check(!(UP && DN), "UP and DN both high");
            if (READY) begin
                if (TRACKING)
                    check(EN_COMP == window(LEVEL),
                          $sformatf("TRACK window %b at L = %0d", EN_COMP, LEVEL));
                else
                    check(EN_COMP == 8'hff, $sformatf("FULL mode with slices %b", EN_COMP));
                if (ready_before === 1'b1) begin
                    if (UP)
                        check(LEVEL == level_before + 1, "UP without L one step higher");
                    else if (DN)
                        check(LEVEL == level_before - 1, "DN without L one step lower");
                    else
                        check(LEVEL == level_before, "L moved without a token");
                end
                check(LEVEL <= 8, "L above 8");
            end else begin
                check(!TRACKING && !UP && !DN && LEVEL == 0, "TRACKING, a token or LEVEL while READY is low");
                check(EN_COMP == 8'h00 || EN_COMP == 8'hff, $sformatf("slices %b while READY is low", EN_COMP));
            end
            if (UP || DN) begin
                if (got_tokens.size() < MAX_TOKENS) begin
                    got_tokens.push_back(16 * UP + LEVEL);
                    got_times.push_back($realtime);
                end else begin
                    check(1'b0, "more tokens than the bench can hold");
                end
            end
        end

        ready_before = READY;
        comp_before = EN_COMP !== 8'h00;
        bias_before = EN_BIAS;
        ladder_before = EN_LADDER;
        fault_before = FAULT;
        tracking_before = TRACKING;
        level_before = LEVEL;
    end

    // UNKNOWN MONITOR
    // Samples 1 ns after both clock edges, where every output has settled.
    always @(CLK) begin
        #1;
        if (reset_applied) begin
            for (int i = 0; i < 20; i++) begin
                if ($isunknown(outs[i]) && !unknown_seen[i]) begin
                    unknown_seen[i] = 1'b1;
                    unknown_outputs++;
                    $display("FAIL %s: output bit %0d unknown (t = %0t)", case_name, i, $time);
                end
            end
        end
    end

    // GATE MONITOR
    // Reads the gated clock and the RTL's gate check, so it runs on the RTL alone.
    int gated_edges = 0;
    int gate_violations_seen = 0;

`ifndef GATE_LEVEL
    always @(posedge dut.gated_clock)
        gated_edges++;
`endif

    // Adds gate check hits since the last call to the failed checks.
    task automatic read_gate_check();
`ifndef GATE_LEVEL
        if (dut.gate_violations != gate_violations_seen) begin
            check(1'b0, $sformatf("%0d gate check hits", dut.gate_violations - gate_violations_seen));
            failures += dut.gate_violations - gate_violations_seen - 1;
            case_failures += dut.gate_violations - gate_violations_seen - 1;
            gate_violations_seen = dut.gate_violations;
        end
`endif
    endtask

    // Counts the edges of the next cycles on which the gate stays shut.
    task automatic count_shut(input int cycles, output int shut);
        int first_edge, first_gated;
        @(negedge CLK);
        first_edge = edge_count;
        first_gated = gated_edges;
        repeat (cycles) @(negedge CLK);
        shut = (edge_count - first_edge) - (gated_edges - first_gated);
    endtask

    // TOKEN CHECK
    // Errors are the tokens outside the longest common subsequence of the expected and the
    // received streams, so a missing, an extra and an out-of-order token each count.
    int lcs_table[MAX_TOKENS + 1][MAX_TOKENS + 1];

    function automatic int token_errors();
        int rows, columns;
        rows = expected_tokens.size();
        columns = got_tokens.size();
        for (int i = 0; i <= rows; i++)
            for (int j = 0; j <= columns; j++)
                if (i == 0 || j == 0)
                    lcs_table[i][j] = 0;
                else if (expected_tokens[i - 1] == got_tokens[j - 1])
                    lcs_table[i][j] = lcs_table[i - 1][j - 1] + 1;
                else
                    lcs_table[i][j] = lcs_table[i - 1][j] > lcs_table[i][j - 1] ? lcs_table[i - 1][j]
                                                                                : lcs_table[i][j - 1];
        return rows + columns - 2 * lcs_table[rows][columns];
    endfunction

    function automatic string stream_text(input logic received);
        string text;
        int    count;
        text = "";
        count = received ? got_tokens.size() : expected_tokens.size();
        for (int i = 0; i < count; i++)
            text = {text, " ", token_text(received ? got_tokens[i] : expected_tokens[i])};
        if (count == 0)
            text = " none";
        return text;
    endfunction

    // Compares and clears both streams. FULL-mode streams count apart from every other check.
    task automatic check_tokens(input logic full);
        int errors;
        errors = token_errors();
        if (errors != 0) begin
            $display("FAIL %s: %0d token errors, expected%s, received%s (t = %0t)", case_name, errors,
                     stream_text(1'b0), stream_text(1'b1), $time);
            if (full) begin
                full_token_errors += errors;
            end else begin
                failures += errors;
                case_failures += errors;
            end
        end
        clear_tokens();
    endtask

    task automatic clear_tokens();
        expected_tokens.delete();
        expected_times.delete();
        got_tokens.delete();
        got_times.delete();
    endtask

    // HELPERS
    task automatic wait_edges(input int count);
        repeat (count) @(posedge CLK);
        #2;
    endtask

    // Drives an input at a falling edge and returns the first rising edge that samples it.
    task automatic set_wake(input logic value, output int sample_edge);
        @(negedge CLK);
        WAKE = value;
        sample_edge = edge_count + 1;
    endtask

    task automatic set_mode(input logic value, output int sample_edge);
        @(negedge CLK);
        MODE = value;
        sample_edge = edge_count + 1;
    endtask

    // The tokens that VIN owes on its way from bench_band to n, each with the time at which
    // VIN passes its level.
    task automatic expect_walk(input int n, input real rate);
        real start;
        start = vin;
        while (bench_band != n) begin
            if (tokens_expected) begin
                if (n > bench_band) begin
                    expected_tokens.push_back(16 + bench_band + 1);
                    expected_times.push_back(rate == 0.0 ? $realtime
                                             : $realtime + (level_voltage(bench_band) - start) / rate);
                end else begin
                    expected_tokens.push_back(bench_band - 1);
                    expected_times.push_back(rate == 0.0 ? $realtime
                                             : $realtime + (start - level_voltage(bench_band - 1)) / rate);
                end
            end
            bench_band += n > bench_band ? 1 : -1;
        end
    endtask

    // VIN steps to the middle of band n at the next falling edge, plus 5 ns.
    task automatic step_to(input int n);
        @(negedge CLK);
        #5;
        expect_walk(n, 0.0);
        ramp_rate = 0.0;
        ramp_to = band(n);
    endtask

    // VIN ramps to the middle of band n at rate V/us, from the next falling edge plus 5 ns.
    task automatic ramp_to_band(input int n, input real volts_per_us);
        @(negedge CLK);
        #5;
        ramp_from = vin;
        ramp_start = $realtime;
        ramp_to = band(n);
        ramp_rate = volts_per_us * 1e-3;
        expect_walk(n, ramp_rate);
    endtask

    task automatic hold_band(input int n);
        ramp_rate = 0.0;
        ramp_to = band(n);
        ramp_from = band(n);
        bench_band = n;
    endtask

    // Waits for the walk to end and checks L, the window and the tokens.
    task automatic settle_and_check(input int cycles, input logic full);
        wait_edges(cycles);
        check(READY === 1'b1, "READY low");
        check(LEVEL === 4'(bench_band), $sformatf("L = %0d, VIN in band %0d", LEVEL, bench_band));
        check_tokens(full);
    endtask

    // Wakes the macro with VIN in band n and checks the outputs' edges.
    task automatic wake_up(input int n);
        int wake_edge;
        hold_band(n);
        tokens_expected = 1'b0;
        clear_tokens();
        set_wake(1'b1, wake_edge);
        wait_edges(READY_EDGES + 1);
        check(bias_rise == wake_edge + BIAS_EDGES, "EN_BIAS not one register after the sequencer's");
        check(ladder_rise == bias_rise + N_BIAS, "EN_LADDER not N_BIAS after EN_BIAS");
        check(comp_rise == ladder_rise + N_LADDER, "EN_COMP not N_LADDER after EN_LADDER");
        check(READY === 1'b1 && ready_rise == wake_edge + READY_EDGES,
              $sformatf("READY %0d edges after WAKE, expected %0d", ready_rise - wake_edge, READY_EDGES));
        check(LEVEL === 4'(n), $sformatf("L = %0d on waking in band %0d", LEVEL, n));
        check(got_tokens.size() == 0, "tokens on waking");
        tokens_expected = 1'b1;
        clear_tokens();
    endtask

    // Drops WAKE and checks the power-down order and that no token came. READY or FAULT
    // falls with the slices' enables.
    task automatic power_down();
        int low_edge;
        logic awake;
        awake = READY;
        tokens_expected = 1'b0;
        set_wake(1'b0, low_edge);
        wait_edges(SYNC + 5);
        check(comp_fall == low_edge + SYNC + 1, "the slices not disabled one register after the sequencer");
        if (awake)
            check(ready_fall == comp_fall, "READY did not fall with the slices' enables");
        else
            check(fault_fall == comp_fall, "FAULT did not fall with the slices' enables");
        check(ladder_fall == comp_fall + 1, "EN_LADDER did not fall one cycle after the slices");
        check(bias_fall == ladder_fall + 1, "EN_BIAS did not fall one cycle after EN_LADDER");
        check(outs === 20'b0, "outputs not all low after power-down");
        check(got_tokens.size() == 0, "tokens while powering down");
        clear_tokens();
    endtask

    function automatic int walk_cycles(int levels);
        return levels * (N_SLICE + 1) + 8;
    endfunction

    // The gate shuts within a few cycles of the last move, and MODE then waits for the event.
    task automatic enter_track();
        int mode_edge;
        wait_edges(EVENT_SYNC + 2);
        set_mode(1'b1, mode_edge);
        wait_edges(EVENT_SYNC + SYNC + 2);
        check(TRACKING === 1'b1 && tracking_rise == mode_edge + EVENT_SYNC + SYNC,
              $sformatf("TRACK entered %0d edges after MODE with the gate shut, expected %0d", tracking_rise - mode_edge, EVENT_SYNC + SYNC));
        check(EN_COMP === window(bench_band), "TRACK window not around L");
    endtask

    // SHORTEST EXCURSION
    // VIN steps from the middle of band 3 to the middle of band 4 and back after a hold, at
    // four phases of the clock. A short excursion gives no token at all, because the gate
    // opens only on the synchronised event and the code is sampled after it. Every hold must
    // leave L at 3 with either no token or UP 4 then DN 3. The figure is the shortest hold
    // from which on every hold and phase gives both tokens.
    localparam int HOLD_STEP_NS = 250;
    localparam int HOLD_STEPS   = 32;

    task automatic excursion_sweep(output int shortest_ns);
        int  hold_ns;
        logic unbroken;
        shortest_ns = -1;
        unbroken = 1'b1;
        tokens_expected = 1'b0;
        for (int step = HOLD_STEPS; step >= 1; step--) begin
            hold_ns = step * HOLD_STEP_NS;
            for (int phase = 0; phase < 4; phase++) begin
                clear_tokens();
                @(negedge CLK);
                #(phase * 250 + 5);
                ramp_rate = 0.0;
                ramp_to = band(4);
                #(hold_ns);
                ramp_to = band(3);
                wait_edges(N_SLICE + 12);
                check(LEVEL === 4'd3, $sformatf("L = %0d after a hold of %0d ns", LEVEL, hold_ns));
                if (got_tokens.size() == 2 && got_tokens[0] == 16 + 4 && got_tokens[1] == 3) begin
                    continue;
                end
                check(got_tokens.size() == 0, $sformatf("tokens%s after a hold of %0d ns at phase %0d",
                                                        stream_text(1'b1), hold_ns, phase));
                unbroken = 1'b0;
            end
            if (unbroken)
                shortest_ns = hold_ns;
        end
        check(shortest_ns == HOLD_STEPS * HOLD_STEP_NS || shortest_ns > 0, "no hold gave both tokens");
        check(shortest_ns > 0, $sformatf("a hold of %0d ns lost a token", HOLD_STEPS * HOLD_STEP_NS));
        clear_tokens();
        hold_band(3);
    endtask

    // TESTS
    int wake_edge, low_edge, high_edge, mode_edge;
    int shut, ups;
    logic [7:0] invalid_codes[3] = '{8'b0010_0111, 8'b1000_0000, 8'b0000_0101};
    realtime full_latency[9];
    realtime latency;
    int shortest_full_ns = -1, shortest_track_ns = -1;

    initial begin
        // RESET
        // Reset is held from time zero with WAKE high, MODE toggling and VIN moving, and
        // released with WAKE low.
        start_case("reset");
`ifndef GATE_LEVEL
        check(dut.N_BIAS == N_BIAS && dut.N_LADDER == N_LADDER && dut.N_SETTLE == N_SETTLE
              && dut.N_TIMEOUT == N_TIMEOUT && dut.N_SLICE == N_SLICE,
              "bench counts differ from the controller's defaults");
`endif
        hold_band(5);
        WAKE = 1'b1;
        #1;
        RST_N = 1'b0;
        reset_applied = 1'b1;
        #1;
        check(outs === 20'b0, "outputs not low as reset is asserted");
        for (int i = 0; i < 10; i++) begin
            @(negedge CLK);
            MODE = ~MODE;
            ramp_to = band(i % 9);
            check(outs === 20'b0, "output not low during reset");
            wait_edges(1);
            check(outs === 20'b0, "output not low during reset");
        end
        @(negedge CLK);
        WAKE = 1'b0;
        MODE = 1'b0;
        hold_band(5);
        RST_N = 1'b1;
        repeat (20) begin
            wait_edges(1);
            check(outs === 20'b0, "output not low after reset release with WAKE low");
        end
        end_case();

        // FULL MODE
        start_case("full_wake");
        wake_up(5);
        check(EN_COMP === 8'hff && TRACKING === 1'b0, "not in FULL mode after waking");
        wait_edges(10);
        check(got_tokens.size() == 0 && LEVEL === 4'd5, "L moved with VIN static");
        end_case();

        start_case("full_steps");
        step_to(6);
        settle_and_check(8, 1'b1);
        step_to(5);
        settle_and_check(8, 1'b1);
        step_to(4);
        settle_and_check(8, 1'b1);
        end_case();

        // Jumps of several levels, out to either end of the range
        start_case("full_jumps");
        step_to(8);
        settle_and_check(12, 1'b1);
        check(LEVEL === 4'd8, "L not 8 above the highest level");
        step_to(0);
        settle_and_check(16, 1'b1);
        check(LEVEL === 4'd0, "L not 0 below the lowest level");
        step_to(3);
        settle_and_check(12, 1'b1);
        end_case();

        // The latency of each level in FULL mode is the reference for TRACK below.
        start_case("full_ramp");
        step_to(0);
        settle_and_check(10, 1'b1);
        ramp_to_band(8, SLEW_LIMIT * 1000.0 / PERIOD);
        wait_edges(int'(STEP_BENCH * 9 / SLEW_LIMIT) + 10);
        foreach (got_tokens[i])
            if (got_tokens[i] >= 16 && got_tokens[i] - 16 <= 8 && i < expected_times.size())
                full_latency[got_tokens[i] - 16] = got_times[i] - expected_times[i];
        settle_and_check(2, 1'b1);
        end_case();

        // TRACK MODE
        // Entry needs a settled L and the same valid code on two samples.
        start_case("track_entry");
        step_to(3);
        settle_and_check(10, 1'b1);
        enter_track();
        wait_edges(10);
        check(got_tokens.size() == 0 && LEVEL === 4'd3, "L moved on entering TRACK");
        end_case();

        start_case("track_steps");
        step_to(4);
        settle_and_check(10, 1'b0);
        step_to(3);
        settle_and_check(10, 1'b0);
        step_to(2);
        settle_and_check(10, 1'b0);
        // A reversal before the joining slice's mask runs out
        step_to(3);
        wait_edges(4);
        step_to(2);
        settle_and_check(10, 1'b0);
        end_case();

        // 0.25 V to 0.42 V in one step, then down to the bottom and back
        start_case("track_jumps");
        step_to(3);
        settle_and_check(10, 1'b0);
        step_to(8);
        settle_and_check(walk_cycles(5), 1'b0);
        check(EN_COMP === 8'h80, "slice 7 not alone at L = 8");
        step_to(0);
        settle_and_check(walk_cycles(8), 1'b0);
        check(EN_COMP === 8'h01, "slice 0 not alone at L = 0");
        step_to(5);
        settle_and_check(walk_cycles(5), 1'b0);
        check(TRACKING === 1'b1, "TRACK left during the jumps");
        end_case();

        // Below the slew limit every token is as early as in FULL mode.
        start_case("track_ramp_limit");
        step_to(0);
        settle_and_check(walk_cycles(8), 1'b0);
        ramp_to_band(8, SLEW_LIMIT * 1000.0 / PERIOD);
        wait_edges(int'(STEP_BENCH * 9 / SLEW_LIMIT) + 10);
        foreach (got_tokens[i]) begin
            if (got_tokens[i] >= 16 && i < expected_times.size()) begin
                latency = got_times[i] - expected_times[i];
                check(latency <= full_latency[got_tokens[i] - 16] + PERIOD,
                      $sformatf("token %s %0.0f ns late against FULL mode", token_text(got_tokens[i]),
                                latency - full_latency[got_tokens[i] - 16]));
            end
        end
        settle_and_check(2, 1'b0);
        end_case();

        // Five times the slew limit: the tokens are late but complete and in order.
        start_case("track_ramp_fast");
        ramp_to_band(0, 5.0 * SLEW_LIMIT * 1000.0 / PERIOD);
        settle_and_check(walk_cycles(8) + 12, 1'b0);
        ramp_to_band(8, 5.0 * SLEW_LIMIT * 1000.0 / PERIOD);
        settle_and_check(walk_cycles(8) + 12, 1'b0);
        end_case();

        // MODE CHANGES
        // TRACK to FULL with VIN moving two levels on the same edge: the tokens come once the
        // mask runs out.
        start_case("track_to_full");
        step_to(4);
        settle_and_check(walk_cycles(4), 1'b0);
        step_to(6);
        MODE = 1'b0;
        mode_edge = edge_count + 1;
        wait_edges(EVENT_SYNC + SYNC + 1);
        check(TRACKING === 1'b0 && tracking_fall == mode_edge + EVENT_SYNC + SYNC && EN_COMP === 8'hff,
              "every slice not on after leaving TRACK");
        wait_edges(N_SETTLE + SYNC - 1);
        check(got_tokens.size() == 0, "a token while every slice is masked");
        settle_and_check(10, 1'b0);
        end_case();

        // A jump in FULL mode with TRACK requested on the next cycle. TRACK waits until
        // L has walked to the code.
        start_case("full_to_track_mid_walk");
        step_to(2);
        settle_and_check(10, 1'b0);
        step_to(7);
        set_mode(1'b1, mode_edge);
        while (TRACKING !== 1'b1 && edge_count < mode_edge + 40)
            wait_edges(1);
        check(TRACKING === 1'b1 && LEVEL === 4'd7 && got_tokens.size() == 5,
              $sformatf("TRACK entered at L = %0d after %0d tokens", LEVEL, got_tokens.size()));
        settle_and_check(6, 1'b0);
        end_case();

        // TRACK, FULL and TRACK again inside the mask. L must hold and TRACK come back.
        start_case("track_bounce_in_mask");
        step_to(3);
        settle_and_check(walk_cycles(5), 1'b0);
        set_mode(1'b0, mode_edge);
        wait_edges(1);
        set_mode(1'b1, mode_edge);
        wait_edges(SYNC + N_SETTLE + SYNC + 6);
        check(TRACKING === 1'b1 && EN_COMP === window(3), "TRACK not back at L = 3");
        check(tracking_rise >= tracking_fall + N_SETTLE + SYNC + 1, "TRACK entered again inside the mask");
        settle_and_check(2, 1'b0);
        end_case();

        // MODE toggling every cycle while VIN jumps up and down
        start_case("mode_toggle");
        fork
            begin
                repeat (80) begin
                    @(negedge CLK);
                    MODE = ~MODE;
                end
                MODE = 1'b1;
            end
            begin
                wait_edges(5);
                step_to(6);
                wait_edges(30);
                step_to(2);
            end
        join
        settle_and_check(30, 1'b0);
        check(TRACKING === 1'b1 && EN_COMP === window(2), "TRACK not settled after the toggling");
        end_case();

        // WAKE DROPPED IN TRACK
        // At L = 7, where OUT7 rises to its power-down high, and at L = 3, where OUT2 falls.
        start_case("wake_drop_track_top");
        step_to(7);
        settle_and_check(walk_cycles(4), 1'b0);
        check(TRACKING === 1'b1, "not in TRACK");
        power_down();
        wait_edges(5);
        wake_up(7);
        check(EN_COMP === 8'hff && FAULT === 1'b0, "the wake-up after TRACK did not power every slice");
        wait_edges(SYNC + 2);
        check(TRACKING === 1'b1 && EN_COMP === window(7), "TRACK not taken up again with MODE high");
        end_case();

        start_case("wake_drop_track_middle");
        step_to(3);
        settle_and_check(walk_cycles(4), 1'b0);
        power_down();
        // VIN moves while powered down, and L is loaded with no token.
        hold_band(5);
        wake_up(5);
        check(EN_COMP === 8'hff && FAULT === 1'b0, "the wake-up after TRACK did not power every slice");
        wait_edges(SYNC + 2);
        check(TRACKING === 1'b1 && EN_COMP === window(5), "TRACK not taken up again with MODE high");
        end_case();

        // One low cycle of WAKE in TRACK
        start_case("wake_bounce_track");
        set_wake(1'b0, low_edge);
        tokens_expected = 1'b0;
        set_wake(1'b1, high_edge);
        wait_edges(SYNC + 3);
        check(READY === 1'b0 && TRACKING === 1'b0, "READY or TRACKING held through the bounce");
        wait_edges(READY_EDGES + 4);
        check(READY === 1'b1 && FAULT === 1'b0 && LEVEL === 4'd5, "no wake-up after the bounce");
        check(ready_rises == 1, "READY did not rise exactly once");
        check(got_tokens.size() == 0, "tokens across the bounce");
        tokens_expected = 1'b1;
        clear_tokens();
        wait_edges(SYNC + 2);
        check(TRACKING === 1'b1, "TRACK not taken up again");
        power_down();
        end_case();

        // SWAPPED REFERENCES
        // The taps fall with k, the code is never valid, and TRACK is never entered.
        start_case("swapped_references");
        swapped = 1'b1;
        hold_band(5);
        set_wake(1'b1, wake_edge);
        wait_edges(FAULT_EDGES + 6);
        check(FAULT === 1'b1 && fault_rise == wake_edge + FAULT_EDGES,
              $sformatf("FAULT %0d edges after WAKE, expected %0d", fault_rise - wake_edge, FAULT_EDGES));
        check(ready_rises == 0 && tracking_rises == 0, "READY or TRACKING rose");
        check(EN_COMP === 8'hff, "not every slice on after the time-out");
        check(got_tokens.size() == 0, "tokens with swapped references");
        power_down();
        swapped = 1'b0;
        end_case();

        // RESET IN TRACK
        // Reset is asserted between clock edges and released with WAKE still high.
        start_case("reset_in_track");
        wake_up(4);
        wait_edges(SYNC + 2);
        check(TRACKING === 1'b1, "not in TRACK");
        #300;
        RST_N = 1'b0;
        #1;
        check(outs === 20'b0, "outputs not low at once on reset");
        wait_edges(3);
        check(outs === 20'b0, "output not low during reset");
        @(negedge CLK);
        RST_N = 1'b1;
        high_edge = edge_count + 1;
        tokens_expected = 1'b0;
        wait_edges(SYNC + READY_EDGES + 2);
        check(bias_rise == high_edge + SYNC + BIAS_EDGES, "EN_BIAS not a full wake-up after reset");
        check(READY === 1'b1 && LEVEL === 4'd4 && got_tokens.size() == 0, "no wake-up at L = 4 after reset");
        wait_edges(SYNC + 2);
        check(TRACKING === 1'b1, "TRACK not taken up after reset");
        power_down();
        end_case();

        // GATE SHUT WHILE ASLEEP
        // MODE is held high through sleep, and changes of it while asleep open no gate. The
        // request takes effect after READY.
        start_case("mode_high_asleep");
        check(MODE === 1'b1 && READY === 1'b0, "not asleep with MODE high");
        wait_edges(2);
        count_shut(50, shut);
        $display("asleep_shut = %0d of 50", shut);
`ifndef GATE_LEVEL
        check(shut == 50, $sformatf("gate open on %0d edges while asleep with MODE high", 50 - shut));
`endif
        set_mode(1'b0, mode_edge);
        wait_edges(3);
        set_mode(1'b1, mode_edge);
        count_shut(20, shut);
`ifndef GATE_LEVEL
        check(shut == 20, "MODE changes while asleep opened the gate");
`endif
        wake_up(5);
        wait_edges(SYNC + 2);
        check(TRACKING === 1'b1 && EN_COMP === window(5), "TRACK not taken up after READY");
        end_case();

        // IDLE GATE
        // A long stretch with VIN static in each mode, once the last move is done.
        start_case("idle_gate");
        wait_edges(10);
        count_shut(200, shut);
        $display("idle_track_shut = %0d of 200", shut);
`ifndef GATE_LEVEL
        check(shut >= 198, $sformatf("gate open on %0d of 200 idle edges in TRACK", 200 - shut));
`endif
        set_mode(1'b0, mode_edge);
        settle_and_check(walk_cycles(1), 1'b0);
        count_shut(200, shut);
        $display("idle_full_shut = %0d of 200", shut);
`ifndef GATE_LEVEL
        check(shut >= 198, $sformatf("gate open on %0d of 200 idle edges in FULL", 200 - shut));
`endif
        check(got_tokens.size() == 0 && LEVEL === 4'd5, "L moved while idle");
        end_case();

        // CROSSING AS THE GATE SHUTS
        // VIN crosses back 0 to 7 cycles after a token, so one crossing meets the edge on which
        // the gate shuts, in each mode.
        for (int full = 1; full >= 0; full--) begin
            start_case(full ? "crossing_at_shut_full" : "crossing_at_shut_track");
            if (!full)
                enter_track();
            for (int delay = 0; delay < 8; delay++) begin
                step_to(6);
                wait_edges(1);
                while (!UP && edge_count < 20000)
                    wait_edges(1);
                wait_edges(delay);
                step_to(5);
                settle_and_check(walk_cycles(2), full[0]);
            end
            end_case();
        end

        // WAKE BOUNCE IN A MASK
        // WAKE drops for one cycle while a joining slice is masked, and again while every slice
        // is masked after leaving TRACK. Each gives a full wake-up with no token.
        start_case("wake_bounce_in_mask");
        check(TRACKING === 1'b1, "not in TRACK");
        step_to(6);
        wait_edges(1);
        while (!UP && edge_count < 20000)
            wait_edges(1);
        check_tokens(1'b0);
        tokens_expected = 1'b0;
        set_wake(1'b0, low_edge);
        set_wake(1'b1, high_edge);
        wait_edges(READY_EDGES + SYNC + 6);
        check(READY === 1'b1 && LEVEL === 4'd6 && got_tokens.size() == 0, "no wake-up at L = 6 after the bounce");
        wait_edges(SYNC + 2);
        check(TRACKING === 1'b1 && EN_COMP === window(6), "TRACK not taken up after the bounce");
        clear_tokens();
        tokens_expected = 1'b1;
        set_mode(1'b0, mode_edge);
        wait_edges(EVENT_SYNC + SYNC + 1);
        check(TRACKING === 1'b0, "TRACK not left");
        tokens_expected = 1'b0;
        set_wake(1'b0, low_edge);
        set_wake(1'b1, high_edge);
        wait_edges(READY_EDGES + SYNC + 6);
        check(READY === 1'b1 && LEVEL === 4'd6 && got_tokens.size() == 0, "no wake-up at L = 6 after the second bounce");
        clear_tokens();
        power_down();
        end_case();

        // DEAD BANK
        // Every slice holds the power-down pattern, so no code is valid. FAULT must reach its
        // pin, and the gate then shuts.
        start_case("dead_bank");
        forced_code = 8'h80;
        forcing = 1'b1;
        set_wake(1'b1, wake_edge);
        wait_edges(FAULT_EDGES + 6);
        check(FAULT === 1'b1 && fault_rise == wake_edge + FAULT_EDGES,
              $sformatf("FAULT %0d edges after WAKE, expected %0d", fault_rise - wake_edge, FAULT_EDGES));
        check(ready_rises == 0 && tracking_rises == 0, "READY or TRACKING rose");
        count_shut(20, shut);
`ifndef GATE_LEVEL
        check(shut == 20, $sformatf("gate open on %0d edges with FAULT held", 20 - shut));
`endif
        check(FAULT === 1'b1 && got_tokens.size() == 0, "FAULT not held, or tokens");
        power_down();
        forcing = 1'b0;
        end_case();

        // VIN BELOW LEVEL 0 AT WAKE-UP
        start_case("wake_below_level_0");
        MODE = 1'b1;
        wake_up(0);
        check(EN_COMP === 8'hff && LEVEL === 4'd0, "READY without every slice on at L = 0");
        wait_edges(SYNC + 4);
        check(TRACKING === 1'b1 && EN_COMP === 8'h01, "TRACK not taken up at L = 0");
        power_down();
        end_case();

        // INVALID CODES
        // Forced into the controller in FULL mode at L = 3, where L must hold and give no token,
        // then a window in TRACK mode that reads slice L high and slice L - 1 low.
        start_case("invalid_codes");
        MODE = 1'b0;
        wake_up(3);
        foreach (invalid_codes[i]) begin
            @(negedge CLK);
            forced_code = invalid_codes[i];
            forcing = 1'b1;
            wait_edges(20);
            check(READY === 1'b1 && LEVEL === 4'd3 && got_tokens.size() == 0,
                  $sformatf("L = %0d and %0d tokens on the invalid code %b", LEVEL, got_tokens.size(), invalid_codes[i]));
            @(negedge CLK);
            forcing = 1'b0;
            wait_edges(10);
            check_tokens(1'b0);
        end

        // A valid code that changes on every cycle, and one that alternates with a bubble
        for (int alternate = 0; alternate < 2; alternate++) begin
            fork
                begin : toggling
                    forcing = 1'b1;
                    repeat (20) begin
                        @(negedge CLK);
                        forced_code = 8'b0000_0111;
                        @(negedge CLK);
                        forced_code = alternate ? 8'b0001_0111 : 8'b0000_1111;
                    end
                    @(negedge CLK);
                    forcing = 1'b0;
                end
            join
            wait_edges(10);
            ups = 0;
            foreach (got_tokens[i])
                ups += got_tokens[i] >= 16;
            if (alternate)
                check(got_tokens.size() == 0, $sformatf("%0d tokens on a code alternating with a bubble", got_tokens.size()));
            else
                check(2 * ups == got_tokens.size(), $sformatf("%0d UP in %0d tokens on a code alternating between L = 3 and 4",
                                                              ups, got_tokens.size()));
            check(LEVEL === 4'd3, "L not back at 3");
            $display("alternating code %0d: %0d tokens", alternate, got_tokens.size());
            clear_tokens();
        end

        set_mode(1'b1, mode_edge);
        wait_edges(EVENT_SYNC + SYNC + 4);
        check(TRACKING === 1'b1 && EN_COMP === window(3), "TRACK not entered at L = 3");
        @(negedge CLK);
        forced_code = 8'b0000_1011;
        forcing = 1'b1;
        wait_edges(20);
        check(LEVEL === 4'd3 && got_tokens.size() == 0, "L moved on a window that reads slice L high and L - 1 low");
        @(negedge CLK);
        forcing = 1'b0;
        wait_edges(10);
        check_tokens(1'b0);
        power_down();
        end_case();

        // SHORTEST EXCURSION IN EACH MODE
        start_case("shortest_excursion_full");
        set_mode(1'b0, mode_edge);
        wake_up(3);
        check(TRACKING === 1'b0 && EN_COMP === 8'hff, "not in FULL mode");
        excursion_sweep(shortest_full_ns);
        power_down();
        end_case();

        start_case("shortest_excursion_track");
        wake_up(3);
        enter_track();
        excursion_sweep(shortest_track_ns);
        power_down();
        end_case();

        // SUMMARY
        $display("cases = %0d", cases_run);
        foreach (misses[i])
            $display("miss: %s", misses[i]);
`ifdef GATE_LEVEL
        $display("gate counts and the RTL's gate check: not read at gate level");
`else
        $display("gate_check_hits = %0d", dut.gate_violations);
`endif
        // -1 where no hold gave both tokens at every phase
        $display("shortest_excursion_full_ns = %0d", shortest_full_ns);
        $display("shortest_excursion_track_ns = %0d", shortest_track_ns);
        $display("controller_failures = %0d", failures);
        $display("controller_unknown_outputs = %0d", unknown_outputs);
        $display("full_token_errors = %0d", full_token_errors);
        if (failures > 0 || unknown_outputs > 0 || full_token_errors > 0)
            $fatal(1, "controller_tb: failed");
        $finish;
    end

    // WATCHDOG
    // A run that hangs prints no summary, so logic.tcl gives no figure for it.
    initial begin
        #(12 * 1000 * PERIOD);
        $fatal(1, "controller_tb: time-out in case %s", case_name);
    end

endmodule
