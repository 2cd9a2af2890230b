// Self-checking testbench of the macro model's modes, settling and output edges.

`timescale 1ns / 1ps

module prazo_model_tb;

    localparam logic [7:0] POWER_DOWN = 8'b1000_0000;

    real  VIN = 0.30, VDD = 1.2, VSS = 0.0, VREFH = 0.40, VREFL = 0.12, IBIAS = 0.625e-6;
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
            $display("FAIL %s: %s (t = %0t, out = %b)", case_name, message, $time, out);
        end
    endtask

    function automatic logic [7:0] thermometer(int level);
        int value;
        value = (1 << level) - 1;
        return value[7:0];
    endfunction

    // The middle of the band in which the code holds level ones.
    function automatic real band(int level);
        return 0.12 + (level - 0.5) * 0.04;
    endfunction

    // WAKE-UP IN ORDER
    task automatic wake_up();
        EN_BIAS = 1'b1;
        #4000;
        EN_LADDER = 1'b1;
        #1000;
        EN_COMP = 8'hff;
        #2000;
    endtask

    task automatic power_down();
        EN_COMP = 8'h00;
        #1000;
        EN_LADDER = 1'b0;
        #1000;
        EN_BIAS = 1'b0;
        #1000;
    endtask

    // Each output's last edge, and ramps of VIN at rate mV/us in 10 ns updates.
    real        edge_at [8];
    logic [7:0] out_before;

    always @(out) begin
        for (int k = 0; k < 8; k++)
            if (out[k] !== out_before[k])
                edge_at[k] = $realtime;
        out_before = out;
    end

    task automatic ramp(input real from, input real to, input real rate);
        real step;
        step = (to > from ? 1.0 : -1.0) * rate * 1e-5;   // V per 10 ns
        VIN = from;
        while ((to - VIN) * step > 0.0) begin
            #10;
            VIN = (to - VIN) * step > step * step ? VIN + step : to;
        end
    endtask

    real rise_at, ramp_start;

    // Supply current with n slices on, the bias and the ladder on.
    task automatic check_current(input int slices);
        real wanted;
        wanted = dut.current_bias + slices * (dut.current_slices + dut.current_outputs) / 8.0;
        check(dut.supply_current > wanted * (1.0 - 1e-9) && dut.supply_current < wanted * (1.0 + 1e-9),
              $sformatf("supply current %g A with %0d slices on, not %g A", dut.supply_current, slices, wanted));
        check(dut.reference_current == dut.current_ladder, "ladder current missing");
    endtask

    initial begin
        #10;

        // POWER-DOWN PATTERN
        case_name = "power_down";
        check(out === POWER_DOWN, "outputs not in the power-down pattern with every enable low");
        EN_BIAS = 1'b1;
        EN_LADDER = 1'b1;
        #5000;
        check(out === POWER_DOWN, "outputs left the power-down pattern before EN_COMP");

        // CODE AFTER WAKE-UP
        case_name = "wake_code";
        EN_COMP = 8'hff;
        #100;
        check(out === POWER_DOWN, "outputs left the power-down pattern before settle_comp");
        #2000;
        check(out === thermometer(5), "code after wake-up is not the thermometer code of VIN");
        power_down();
        check(out === POWER_DOWN, "outputs not in the power-down pattern after power-down");

        // EVERY LEVEL
        case_name = "levels";
        wake_up();
        for (int level = 0; level <= 8; level++) begin
            VIN = band(level);
            #5000;
            check(out === thermometer(level), $sformatf("code not thermometer(%0d) in its band", level));
        end

        // HYSTERESIS HOLDS
        // 5 mV above level 3 is inside its band, coming from below and from above.
        case_name = "hysteresis";
        VIN = band(3);
        #5000;
        VIN = 0.24 + 0.005;
        #5000;
        check(out === thermometer(3), "comparator 3 rose inside its hysteresis band");
        VIN = band(5);
        #5000;
        VIN = 0.24 - 0.005;
        #5000;
        check(out === thermometer(4), "comparator 3 fell inside its hysteresis band");

        // DELAY FOLLOWS THE RAMP
        // At 1 mV/us OUT3 rises one delay after VIN passes tap 3 plus its side; at 0.1 mV/us
        // the delay is longer by 10^(1/3).
        case_name = "delay";
        VIN = band(3);
        #5000;
        ramp_start = $realtime;
        ramp(band(3), band(5), 1.0);
        rise_at = edge_at[3];
        begin
            real trip, delay_fast, delay_slow;
            trip = 0.24 + dut.tap_error[3] * 0.04 + dut.side_up[3];
            delay_fast = rise_at - (ramp_start + (trip - band(3)) / 1e-6);
            check(delay_fast > 0.9 * dut.delay_up[3] * 1e9 && delay_fast < 1.1 * dut.delay_up[3] * 1e9,
                  $sformatf("delay %.1f ns at 1 mV/us, model %.1f ns", delay_fast, dut.delay_up[3] * 1e9));
            VIN = band(3);
            #5000;
            ramp_start = $realtime;
            ramp(band(3), band(5), 0.1);
            delay_slow = edge_at[3] - (ramp_start + (trip - band(3)) / 1e-7);
            check(delay_slow / delay_fast > 2.0 && delay_slow / delay_fast < 2.3,
                  $sformatf("delay ratio %.2f from 1 to 0.1 mV/us, not 2.15", delay_slow / delay_fast));
        end

        // ENABLES OUT OF ORDER
        // EN_BIAS low under a high EN_COMP gives unknown outputs at once.
        case_name = "bias_dropped";
        VIN = band(5);
        #5000;
        EN_BIAS = 1'b0;
        #1;
        check($isunknown(out), "outputs defined with EN_COMP high and EN_BIAS low");
        EN_BIAS = 1'b1;
        #100;
        check(out === POWER_DOWN, "outputs not in the power-down pattern while the bias settles");
        #5000;
        check(out === thermometer(5), "code not back after the bias settled");

        // LADDER OFF
        // With the ladder's switch open every tap sits at VREFH, so VIN below it gives zeros.
        case_name = "ladder_off";
        EN_LADDER = 1'b0;
        #5000;
        check(out === 8'b0, "code not all zeros with the ladder off");
        EN_LADDER = 1'b1;
        #5000;
        check(out === thermometer(5), "code not back after the ladder settled");

        // BIAS CURRENT AND SUPPLY
        case_name = "no_bias_current";
        IBIAS = 0.0;
        #10;
        check($isunknown(out), "outputs defined with no bias current");
        IBIAS = 0.625e-6;
        #5000;
        check(out === thermometer(5), "code not back with the bias current");

        case_name = "unpowered";
        VDD = 0.0;
        #10;
        check($isunknown(out), "outputs defined with no supply");
        VDD = 1.2;
        #5000;
        check(out === thermometer(5), "code not back with the supply");

        case_name = "enable_unknown";
        EN_COMP[4] = 1'bx;
        #10;
        check($isunknown(out[4]), "OUT4 defined with EN_COMP4 unknown");
        check((^{out[7:5], out[3:0]}) !== 1'bx, "an output other than OUT4 unknown with EN_COMP4 unknown");
        EN_COMP = 8'h00;
        #10;
        check(out === POWER_DOWN, "outputs not in the power-down pattern with EN_COMP low");

        // ONE SLICE ALONE
        // Only slice 3 is on, with VIN in band 5, so OUT3 alone leaves its power-down level,
        // settle_comp[3] after its enable.
        case_name = "slice_alone";
        VIN = band(5);
        #5000;
        EN_COMP = 8'b0000_1000;
        #(dut.settle_comp[3] * 1e9 - 20);
        check(out === POWER_DOWN, "OUT3 left its power-down level before settle_comp[3]");
        #40;
        check(out === (POWER_DOWN | 8'b0000_1000), "OUT3 not high after settle_comp[3], or another output moved");
        VIN = band(3);
        #5000;
        check(out === POWER_DOWN, "OUT3 did not fall with VIN below level 3");
        check_current(1);

        // WINDOW OF TWO SLICES
        // Slices 2 and 3 bracket VIN in band 3. OUT2 is high, OUT3 low, and the six slices that
        // are off hold their power-down levels whatever VIN does.
        case_name = "window";
        EN_COMP = 8'b0000_1100;
        #2000;
        check(out === (POWER_DOWN | 8'b0000_0100), "window of slices 2 and 3 not at level 3");
        check_current(2);
        VIN = 0.24 + 0.005;
        #5000;
        check(out === (POWER_DOWN | 8'b0000_0100), "slice 3 rose inside its hysteresis band");
        VIN = band(4);
        #5000;
        check(out === (POWER_DOWN | 8'b0000_1100), "slice 3 did not rise in band 4");
        VIN = band(0);
        #5000;
        check(out === POWER_DOWN, "slices 2 and 3 not low in band 0");
        VIN = band(8);
        #5000;
        check(out === (POWER_DOWN | 8'b0000_1100), "slices 2 and 3 not high in band 8, or an off slice moved");

        // JOINING AND LEAVING
        // The window moves up from {2, 3} to {3, 4} with VIN in band 5: slice 4 joins already
        // past its level and resolves high with no history, and slice 2 drops to its
        // power-down low at once.
        case_name = "join_leave";
        VIN = band(4);
        #5000;
        EN_COMP = 8'b0001_1000;
        VIN = band(5);
        #1;
        check(out === (POWER_DOWN | 8'b0000_1000), "slice 2 did not leave at once, or slice 4 resolved early");
        #(dut.settle_comp[4] * 1e9 + 20);
        check(out === (POWER_DOWN | 8'b0001_1000), "slice 4 did not resolve high after settle_comp[4]");

        // Slice 7 joins below its level and slice 0 leaves above it, each to its own level.
        EN_COMP = 8'b1001_1000;
        #(dut.settle_comp[7] * 1e9 + 20);
        check(out === 8'b0001_1000, "slice 7 did not resolve low below its level");
        EN_COMP = 8'b0001_1001;
        #(dut.settle_comp[0] * 1e9 + 20);
        check(out === 8'b1001_1001, "slice 7 not back at its power-down high, or slice 0 not high");
        EN_COMP = 8'b0001_1000;
        #1;
        check(out === 8'b1001_1000, "OUT0 not at its power-down low once slice 0 left above its level");

        // Each slice has its own timer: slice 5 joins 100 ns after slice 6.
        case_name = "own_timers";
        VIN = band(8);
        #5000;
        EN_COMP = 8'b0100_0000;
        #100;
        EN_COMP = 8'b0110_0000;
        #(dut.settle_comp[6] * 1e9 - 80);
        check(out === (POWER_DOWN | 8'b0100_0000), "slice 6 not resolved, or slice 5 resolved on slice 6's timer");
        #100;
        check(out === (POWER_DOWN | 8'b0110_0000), "slice 5 not resolved after its own settle_comp[5]");
        check_current(2);

        // EVERY SLICE, AS IN FULL MODE
        case_name = "currents";
        EN_COMP = 8'hff;
        #2000;
        check_current(8);
        EN_COMP = 8'h00;
        #10;
        check_current(0);
        EN_LADDER = 1'b0;
        EN_BIAS = 1'b0;
        #10;
        check(dut.supply_current == 0.0 && dut.reference_current == 0.0, "current drawn with every enable low");

        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "prazo_model_tb: failed");
        $finish;
    end

endmodule
