// Self-checking testbench of the macro model's modes, settling and output edges.

`timescale 1ns / 1ps

module prazo_model_tb;

    localparam logic [7:0] POWER_DOWN = 8'b1000_0000;

    real  VIN = 0.30, VDD = 1.2, VSS = 0.0, VREFH = 0.40, VREFL = 0.12, IBIAS = 0.625e-6;
    logic EN_BIAS = 1'b0, EN_LADDER = 1'b0, EN_COMP = 1'b0;
    wire  [7:0] out;

    prazo dut (
        .VDD(VDD), .VSS(VSS), .VIN(VIN), .VREFH(VREFH), .VREFL(VREFL), .IBIAS(IBIAS),
        .EN_BIAS(EN_BIAS), .EN_LADDER(EN_LADDER), .EN_COMP(EN_COMP),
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
        EN_COMP = 1'b1;
        #2000;
    endtask

    task automatic power_down();
        EN_COMP = 1'b0;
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
        EN_COMP = 1'b1;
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
        EN_COMP = 1'bx;
        #10;
        check($isunknown(out), "outputs defined with EN_COMP unknown");
        EN_COMP = 1'b0;
        #10;
        check(out === POWER_DOWN, "outputs not in the power-down pattern with EN_COMP low");

        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "prazo_model_tb: failed");
        $finish;
    end

endmodule
