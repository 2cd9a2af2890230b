// Long ECG-like record on the macro model under the controller, logging its level tokens.

`timescale 1ns / 1ps

module prazo_ecg_tb;

    localparam real LEAD   = 50e3;     // ns awake before the record starts
    localparam real STEP   = 10e3;     // ns between VIN updates, straight lines between samples
    localparam real PERIOD = 1e3;      // ns, the controller's 1 MHz clock

    real VIN, VDD = 1.2, VSS = 0.0, VREFH = 0.40, VREFL = 0.12, IBIAS = 0.625e-6;
    logic CLK = 1'b0, RST_N = 1'b0, WAKE = 1'b0, MODE = 1'b0;
    logic EN_BIAS, EN_LADDER, READY, FAULT, TRACKING, UP, DN;
    logic [7:0] EN_COMP;
    logic [3:0] LEVEL;
    wire  [7:0] out;

    prazo dut (
        .VDD(VDD), .VSS(VSS), .VIN(VIN), .VREFH(VREFH), .VREFL(VREFL), .IBIAS(IBIAS),
        .EN_BIAS(EN_BIAS), .EN_LADDER(EN_LADDER),
        .EN_COMP0(EN_COMP[0]), .EN_COMP1(EN_COMP[1]), .EN_COMP2(EN_COMP[2]), .EN_COMP3(EN_COMP[3]),
        .EN_COMP4(EN_COMP[4]), .EN_COMP5(EN_COMP[5]), .EN_COMP6(EN_COMP[6]), .EN_COMP7(EN_COMP[7]),
        .OUT0(out[0]), .OUT1(out[1]), .OUT2(out[2]), .OUT3(out[3]),
        .OUT4(out[4]), .OUT5(out[5]), .OUT6(out[6]), .OUT7(out[7])
    );

    controller control (
        .CLK(CLK), .RST_N(RST_N), .WAKE(WAKE), .MODE(MODE), .CODE(out),
        .EN_BIAS(EN_BIAS), .EN_LADDER(EN_LADDER), .EN_COMP(EN_COMP),
        .READY(READY), .FAULT(FAULT), .TRACKING(TRACKING), .UP(UP), .DN(DN), .LEVEL(LEVEL)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // RECORD
    real times [$];
    real values [$];

    task automatic read_record(input string path);
        int    handle, found;
        string line;
        real   at, value;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "prazo_ecg_tb: cannot open %s", path);
        while ($fgets(line, handle) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            found = $sscanf(line, "%g %g", at, value);
            if (found != 2)
                $fatal(1, "prazo_ecg_tb: %s: cannot read '%s'", path, line);
            if (times.size() > 0 && at <= times[times.size() - 1])
                $fatal(1, "prazo_ecg_tb: %s: time %g s does not rise", path, at);
            times.push_back(at);
            values.push_back(value);
        end
        $fclose(handle);
        if (times.size() < 2)
            $fatal(1, "prazo_ecg_tb: %s holds fewer than two samples", path);
    endtask

    // TRACK FROM READY ON
    logic track = 1'b0;

    always @(posedge READY)
        if (track)
            MODE = 1'b1;

    // TOKENS AND OUTPUT EDGES
    // Strobes are read on the falling clock edge, half a cycle after the flops that drive them.
    int         tokens_file = 0, events_file = 0, tokens = 0;
    logic       logging = 1'b0;
    logic [7:0] last;

    always @(negedge CLK)
        if (logging) begin
            if ((^{UP, DN}) === 1'bx || (UP && DN))
                $fatal(1, "prazo_ecg_tb: UP %b and DN %b at %t", UP, DN, $realtime);
            if (READY !== 1'b1 || FAULT !== 1'b0)
                $fatal(1, "prazo_ecg_tb: READY %b and FAULT %b during the record at %t", READY, FAULT, $realtime);
            if (UP || DN) begin
                $fwrite(tokens_file, "%.9f %s %0d\n", ($realtime - LEAD) * 1e-9, UP ? "up" : "dn", LEVEL);
                tokens++;
            end
        end

    always @(out)
        if (logging && events_file != 0) begin
            for (int k = 0; k < 8; k++)
                if (out[k] !== last[k]) begin
                    if ($isunknown(out[k]))
                        $fatal(1, "prazo_ecg_tb: OUT%0d unknown at %t", k, $realtime);
                    $fwrite(events_file, "%.9f %0d %s\n", ($realtime - LEAD) * 1e-9, k, out[k] ? "rise" : "fall");
                end
            last = out;
        end

    // AWAKE POWER
    // The model's supply and reference currents, integrated over the record. The ladder's
    // current leaves VREFH and returns into VREFL, so it is charged at VREFH less VREFL.
    real energy = 0.0, slice_time = 0.0, power_now = 0.0, since = 0.0;
    int  slices_now = 0;

    always @(dut.supply_current or dut.reference_current or dut.slices_on or logging) begin
        if (logging) begin
            energy += power_now * ($realtime - since) * 1e-9;
            slice_time += slices_now * ($realtime - since) * 1e-9;
        end
        since = $realtime;
        power_now = dut.supply_current * (VDD - VSS) + dut.reference_current * (VREFH - VREFL);
        slices_now = dut.slices_on;
    end

    initial begin
        string record_path, tokens_path, events_path, summary_path, mode;
        real   start, stop, at, duration, spacing;
        int    index, summary, band;

        if (!$value$plusargs("record=%s", record_path) || !$value$plusargs("tokens=%s", tokens_path)
                || !$value$plusargs("summary=%s", summary_path) || !$value$plusargs("mode=%s", mode))
            $fatal(1, "prazo_ecg_tb: give +record=FILE, +tokens=FILE, +summary=FILE and +mode=full or track");
        if (mode != "full" && mode != "track")
            $fatal(1, "prazo_ecg_tb: +mode=%s is neither full nor track", mode);
        track = mode == "track";
        void'($value$plusargs("ibias=%g", IBIAS));
        read_record(record_path);
        start = times[0];
        stop = times[times.size() - 1];
        // VIN wakes the macro in the middle of the band that holds the record's first value, so
        // that no slice powers up inside its own hysteresis, and joins the record at its start.
        spacing = (VREFH - VREFL) / 7.0;
        band = $floor((values[0] - VREFL) / spacing) + 1;
        band = band < 0 ? 0 : band > 8 ? 8 : band;
        VIN = VREFL + (band - 0.5) * spacing;

        tokens_file = $fopen(tokens_path, "w");
        if (tokens_file == 0)
            $fatal(1, "prazo_ecg_tb: cannot write %s", tokens_path);
        if ($value$plusargs("events=%s", events_path)) begin
            events_file = $fopen(events_path, "w");
            if (events_file == 0)
                $fatal(1, "prazo_ecg_tb: cannot write %s", events_path);
        end

        // WAKE-UP
        #(3 * PERIOD + 100);
        RST_N = 1'b1;
        #(2 * PERIOD);
        WAKE = 1'b1;
        #(LEAD - $realtime);
        if (READY !== 1'b1 || FAULT !== 1'b0)
            $fatal(1, "prazo_ecg_tb: READY is not high when the record starts");
        if (TRACKING !== track)
            $fatal(1, "prazo_ecg_tb: TRACKING is %b in %s mode when the record starts", TRACKING, mode);
        $fwrite(tokens_file, "%.9f start %0d\n", 0.0, LEVEL);
        last = out;
        logging = 1'b1;

        // RECORD
        index = 0;
        forever begin
            at = start + ($realtime - LEAD) * 1e-9;
            if (at > stop)
                break;
            while (times[index + 1] < at)
                index++;
            VIN = values[index] + (values[index + 1] - values[index]) * (at - times[index])
                  / (times[index + 1] - times[index]);
            #(STEP);
        end
        energy += power_now * ($realtime - since) * 1e-9;
        slice_time += slices_now * ($realtime - since) * 1e-9;
        logging = 1'b0;
        duration = ($realtime - LEAD) * 1e-9;
        $fclose(tokens_file);
        if (events_file != 0)
            $fclose(events_file);

        summary = $fopen(summary_path, "w");
        if (summary == 0)
            $fatal(1, "prazo_ecg_tb: cannot write %s", summary_path);
        $fwrite(summary, "mode = %s\n", mode);
        $fwrite(summary, "corner = %s\n", dut.corner);
        if (dut.seed != 0)
            $fwrite(summary, "die_seed = %0d\n", dut.seed);
        $fwrite(summary, "ibias_ua = %.4f\n", 1e6 * IBIAS);
        $fwrite(summary, "duration_s = %.6f\n", duration);
        $fwrite(summary, "tokens = %0d\n", tokens);
        $fwrite(summary, "awake_power_uw = %.4f\n", 1e6 * energy / duration);
        $fwrite(summary, "slices_on_mean = %.4f\n", slice_time / duration);
        $fclose(summary);
        $display("prazo_ecg_tb: %s mode, %0d samples from %g s to %g s, %0d tokens", mode, times.size(),
                 start, stop, tokens);
        $finish;
    end

endmodule
