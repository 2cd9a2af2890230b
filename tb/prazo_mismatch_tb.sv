// Self-checking testbench of the macro model's mismatch mode, over many dice in one run.

`timescale 1ns / 1ps

module prazo_mismatch_tb;

    // Each statistic is held to its two-sided 99.9% range for the number of dice (z = 3.29).
    // The seeds are fixed, so the verdict is the same in every run. The cross-comparator
    // correlations are 112 tests, and each is held at z = 4 instead, so that together they
    // would pass an ideal generator with about 99% probability.
    localparam real Z      = 3.29;
    localparam real Z_PAIR = 4.0;
    localparam real MARGIN = 0.2e-3;    // V either side of a trip point in the step test

    real  VIN = 0.08, VDD = 1.2, VSS = 0.0, VREFH = 0.40, VREFL = 0.12, IBIAS = 0.625e-6;
    logic EN_BIAS = 1'b0, EN_LADDER = 1'b0;
    logic [7:0] EN_COMP = 8'b0;
    wire  [7:0] out;

    prazo dut (
        .VDD(VDD), .VSS(VSS), .VIN(VIN), .VREFH(VREFH), .VREFL(VREFL), .IBIAS(IBIAS),
        .EN_BIAS(EN_BIAS), .EN_LADDER(EN_LADDER),
        .EN_COMP0(EN_COMP[0]), .EN_COMP1(EN_COMP[1]), .EN_COMP2(EN_COMP[2]), .EN_COMP3(EN_COMP[3]),
        .EN_COMP4(EN_COMP[4]), .EN_COMP5(EN_COMP[5]), .EN_COMP6(EN_COMP[6]), .EN_COMP7(EN_COMP[7]),
        .OUT0(out[0]), .OUT1(out[1]), .OUT2(out[2]), .OUT3(out[3]),
        .OUT4(out[4]), .OUT5(out[5]), .OUT6(out[6]), .OUT7(out[7])
    );

    int    failures = 0;
    string case_name = "none";

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", case_name, message);
        end
    endtask

    // EXPECTED SIGMAS
    // Read apart from the model, so that a model that reads or applies its file wrongly is
    // judged against the file itself.
    real expect_up [8], expect_down [8], expect_correlation;

    task automatic read_expected(input string path);
        int    handle, found, index, count;
        string line, name;
        real   value;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "prazo_mismatch_tb: cannot open %s", path);
        count = 0;
        while ($fgets(line, handle) != 0) begin
            found = $sscanf(line, "%s", name);
            if (name == "sigma_up" || name == "sigma_down") begin
                if ($sscanf(line, "%s %d %g", name, index, value) != 3 || index < 0 || index > 7)
                    $fatal(1, "prazo_mismatch_tb: %s: cannot read '%s'", path, line);
                if (name == "sigma_up")
                    expect_up[index] = value;
                else
                    expect_down[index] = value;
                count++;
            end else if (name == "correlation") begin
                if ($sscanf(line, "%s %g", name, expect_correlation) != 2)
                    $fatal(1, "prazo_mismatch_tb: %s: cannot read '%s'", path, line);
                count++;
            end
        end
        $fclose(handle);
        if (count != 17)
            $fatal(1, "prazo_mismatch_tb: %s holds %0d of 17 sigma and correlation lines", path, count);
    endtask

    // DICE
    // Trip point i is up k for i = 2k and down k for i = 2k + 1, each as its move upwards.
    function automatic real offset(int i);
        return i % 2 == 0 ? dut.trip_up[i / 2] - dut.side_up[i / 2] : dut.side_down[i / 2] - dut.trip_down[i / 2];
    endfunction

    function automatic real expected(int i);
        return i % 2 == 0 ? expect_up[i / 2] : expect_down[i / 2];
    endfunction

    function automatic string point(int i);
        string side;
        side = "down";
        if (i % 2 == 0)
            side = "up";
        return $sformatf("%s%0d", side, i / 2);
    endfunction

    // Dice are kept in numbered slots, because Icarus takes no unpacked arrays as arguments.
    localparam int NOMINAL = 0, AT_START = 1, FIRST = 2, OTHER = 3, AGAIN = 4, PREVIOUS = 5, CURRENT = 6;
    real kept [7][16];

    task automatic keep(input int slot);
        for (int i = 0; i < 16; i++)
            kept[slot][i] = offset(i);
    endtask

    task automatic draw(input int seed, input int slot);
        dut.draw_die(seed);
        keep(slot);
    endtask

    function automatic int same_points(int a, int b);
        int count = 0;
        for (int i = 0; i < 16; i++)
            if (kept[a][i] == kept[b][i])
                count++;
        return count;
    endfunction

    // CHI-SQUARE BOUNDS
    // Wilson and Hilferty's cube-root normal approximation of the chi-square quantile for nu
    // degrees of freedom at the normal deviate z, which is within 0.01% at nu = 999.
    function automatic real chi_square(real nu, real z);
        real a;
        a = 1.0 - 2.0 / (9.0 * nu) + z * $sqrt(2.0 / (9.0 * nu));
        return nu * a * a * a;
    endfunction

    function automatic real fisher(real r);
        return 0.5 * $ln((1.0 + r) / (1.0 - r));
    endfunction

    // STEP TEST
    // VIN steps to MARGIN short of each trip point and then MARGIN past it, with the slice
    // live and its own output watched.
    task automatic hold(input real value);
        VIN = value;
        #30000;
    endtask

    task automatic step_test(input string label);
        real tap, up, down;
        int  apart = 0;
        case_name = {"steps_", label};
        for (int k = 0; k < 8; k++) begin
            tap = dut.tap[k];
            up = tap + dut.trip_up[k];
            down = tap - dut.trip_down[k];
            if (dut.offset_up[k] > 2.0 * MARGIN || dut.offset_up[k] < -2.0 * MARGIN)
                apart++;
            if (dut.offset_down[k] > 2.0 * MARGIN || dut.offset_down[k] < -2.0 * MARGIN)
                apart++;
            hold(tap - 0.03);
            check(out[k] === 1'b0, $sformatf("OUT%0d not low 30 mV below its tap", k));
            hold(up - MARGIN);
            check(out[k] === 1'b0, $sformatf("OUT%0d rose below its up trip point %.4f V", k, up));
            hold(up + MARGIN);
            check(out[k] === 1'b1, $sformatf("OUT%0d did not rise above its up trip point %.4f V", k, up));
            hold(down + MARGIN);
            check(out[k] === 1'b1, $sformatf("OUT%0d fell above its down trip point %.4f V", k, down));
            hold(down - MARGIN);
            check(out[k] === 1'b0, $sformatf("OUT%0d did not fall below its down trip point %.4f V", k, down));
        end
        $display("prazo_mismatch_tb: steps of %s, %0d of 16 points more than %.1f mV from nominal", label, apart,
                 2e3 * MARGIN);
    endtask

    // STATISTICS
    real sum [16], squares [16], products [16][16];

    initial begin
        string expect_path, seed_text;
        int    dice, given;
        real   mean, sigma, ratio, low, high, r, nu, bound;
        int    rejected_double, rejected_swap;

        dice = 1000;
        void'($value$plusargs("dice=%d", dice));
        if (dice < 200)
            $fatal(1, "prazo_mismatch_tb: +dice=%0d, fewer than 200", dice);
        if (!$value$plusargs("expect=%s", expect_path) && !$value$plusargs("prazo_sigma=%s", expect_path))
            $fatal(1, "prazo_mismatch_tb: give +prazo_sigma=FILE, and +expect=FILE to judge against another");
        read_expected(expect_path);
        given = 0;
        if ($value$plusargs("prazo_seed=%s", seed_text))
            given = seed_text.atoi();

        // WAKE-UP
        #10;
        EN_BIAS = 1'b1;
        #5000;
        EN_LADDER = 1'b1;
        #1000;
        EN_COMP = 8'hff;
        #5000;

        // DIE AT TIME ZERO
        keep(AT_START);
        for (int i = 0; i < 16; i++)
            kept[NOMINAL][i] = 0.0;
        if (given == 0) begin
            case_name = "nominal";
            check(dut.seed == 0, $sformatf("the model drew die %0d with no seed", dut.seed));
            for (int k = 0; k < 8; k++) begin
                check(dut.trip_up[k] == dut.side_up[k] && dut.trip_down[k] == dut.side_down[k],
                      $sformatf("comparator %0d's trip points are not exactly side_up and side_down", k));
                check(dut.offset_up[k] == 0.0 && dut.offset_down[k] == 0.0,
                      $sformatf("comparator %0d has an offset with no seed", k));
            end
            step_test("nominal");
            dut.draw_die(1);
            step_test("seed 1");
        end else begin
            case_name = "seed_plusarg";
            check(dut.seed == given, $sformatf("the model drew die %0d, not +prazo_seed=%0d", dut.seed, given));
            check(same_points(AT_START, NOMINAL) == 0, "a trip point of the seeded die sits at its nominal place");
            step_test($sformatf("seed %0d", given));
        end

        // SAME SEED, SAME DIE
        case_name = "repeat";
        draw(7, FIRST);
        draw(8, OTHER);
        draw(7, AGAIN);
        check(same_points(FIRST, AGAIN) == 16, "seed 7 gave another die the second time");
        check(same_points(FIRST, OTHER) == 0, "seeds 7 and 8 share a trip point");

        // DICE 1 TO N
        for (int i = 0; i < 16; i++) begin
            sum[i] = 0.0;
            squares[i] = 0.0;
            for (int j = 0; j < 16; j++)
                products[i][j] = 0.0;
        end
        case_name = "distinct";
        for (int seed = 1; seed <= dice; seed++) begin
            draw(seed, CURRENT);
            if (seed > 1)
                check(same_points(CURRENT, PREVIOUS) == 0, $sformatf("seeds %0d and %0d share a trip point", seed - 1, seed));
            for (int i = 0; i < 16; i++) begin
                sum[i] += kept[CURRENT][i];
                squares[i] += kept[CURRENT][i] * kept[CURRENT][i];
                for (int j = 0; j < 16; j++)
                    products[i][j] += kept[CURRENT][i] * kept[CURRENT][j];
                kept[PREVIOUS][i] = kept[CURRENT][i];
            end
        end

        // SPREAD AND MEAN OF EACH TRIP POINT
        // (N - 1) s^2 / sigma^2 follows chi-square with N - 1 degrees of freedom, and the mean
        // is normal with sigma / sqrt(N).
        nu = dice - 1;
        low = $sqrt(chi_square(nu, -Z) / nu);
        high = $sqrt(chi_square(nu, Z) / nu);
        bound = Z / $sqrt(dice);
        $display("prazo_mismatch_tb: %0d dice, s / sigma within %.4f to %.4f, |mean| / sigma at most %.4f", dice, low,
                 high, bound);
        case_name = "spread";
        rejected_double = 0;
        rejected_swap = 0;
        for (int i = 0; i < 16; i++) begin
            mean = sum[i] / dice;
            sigma = $sqrt((squares[i] - dice * mean * mean) / (dice - 1));
            ratio = sigma / expected(i);
            $display("prazo_mismatch_tb: %-6s sigma %.3f mV, dice %.3f mV, s / sigma %.4f, mean / sigma %+.4f",
                     point(i), 1e3 * expected(i), 1e3 * sigma, ratio, mean / expected(i));
            check(ratio >= low && ratio <= high,
                  $sformatf("%s spreads %.3f mV over the dice against its sigma %.3f mV", point(i), 1e3 * sigma,
                            1e3 * expected(i)));
            check(mean / expected(i) <= bound && mean / expected(i) >= -bound,
                  $sformatf("%s has a mean offset of %.3f mV", point(i), 1e3 * mean));
            if (ratio / 2.0 < low || ratio / 2.0 > high)
                rejected_double++;
            if (sigma / expected(i ^ 1) < low || sigma / expected(i ^ 1) > high)
                rejected_swap++;
        end
        $display("prazo_mismatch_tb: judged against twice their sigmas these dice fail on %0d of 16 points, %s %0d",
                 rejected_double, "against the other side's sigmas on", rejected_swap);

        // CORRELATIONS
        // The Fisher z of a sample correlation is normal with 1 / sqrt(N - 3) about that of
        // the true one.
        case_name = "correlation";
        for (int i = 0; i < 16; i++)
            for (int j = i + 1; j < 16; j++) begin
                r = (products[i][j] - sum[i] * sum[j] / dice)
                    / $sqrt((squares[i] - sum[i] * sum[i] / dice) * (squares[j] - sum[j] * sum[j] / dice));
                if (i / 2 == j / 2) begin
                    $display("prazo_mismatch_tb: comparator %0d, up and down correlate %.3f against %.3f", i / 2, r,
                             expect_correlation);
                    check(fisher(r) - fisher(expect_correlation) <= Z / $sqrt(dice - 3.0)
                          && fisher(r) - fisher(expect_correlation) >= -Z / $sqrt(dice - 3.0),
                          $sformatf("comparator %0d's up and down points correlate %.3f, not %.3f", i / 2, r,
                                    expect_correlation));
                end else begin
                    check(fisher(r) <= Z_PAIR / $sqrt(dice - 3.0) && fisher(r) >= -Z_PAIR / $sqrt(dice - 3.0),
                          $sformatf("%s and %s of two comparators correlate %.3f", point(i), point(j), r));
                end
            end

        // A DIE AFTER OTHERS
        // The die of the plusarg is drawn again after all the others and must be the same.
        case_name = "order";
        if (given != 0) begin
            draw(given, AGAIN);
            check(same_points(AT_START, AGAIN) == 16, "the seed's die differs when drawn after others");
        end
        dut.draw_die(0);
        for (int k = 0; k < 8; k++)
            check(dut.trip_up[k] == dut.side_up[k] && dut.trip_down[k] == dut.side_down[k],
                  $sformatf("comparator %0d not back at nominal with seed 0", k));

        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "prazo_mismatch_tb: failed");
        $finish;
    end

endmodule
