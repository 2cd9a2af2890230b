// Long ECG-like record on the macro model, logging every output edge as a level-crossing event.

`timescale 1ns / 1ps

module prazo_ecg_tb;

    localparam real LEAD = 50e3;       // ns awake before the record starts
    localparam real STEP = 10e3;       // ns between VIN updates, straight lines between samples

    real VIN, VDD = 1.2, VSS = 0.0, VREFH = 0.40, VREFL = 0.12, IBIAS = 0.625e-6;
    logic EN_BIAS = 1'b1, EN_LADDER = 1'b1, EN_COMP = 1'b1;
    wire [7:0] out;

    prazo dut (
        .VDD(VDD), .VSS(VSS), .VIN(VIN), .VREFH(VREFH), .VREFL(VREFL), .IBIAS(IBIAS),
        .EN_BIAS(EN_BIAS), .EN_LADDER(EN_LADDER), .EN_COMP(EN_COMP),
        .OUT0(out[0]), .OUT1(out[1]), .OUT2(out[2]), .OUT3(out[3]),
        .OUT4(out[4]), .OUT5(out[5]), .OUT6(out[6]), .OUT7(out[7])
    );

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

    // EVENTS
    int         events = 0;
    logic       logging = 1'b0;
    logic [7:0] last;

    always @(out)
        if (logging) begin
            for (int k = 0; k < 8; k++)
                if (out[k] !== last[k]) begin
                    if ($isunknown(out[k]))
                        $fatal(1, "prazo_ecg_tb: OUT%0d unknown at %t", k, $realtime);
                    $fwrite(events, "%.9f %0d %s\n", ($realtime - LEAD) * 1e-9, k, out[k] ? "rise" : "fall");
                end
            last = out;
        end

    initial begin
        string record_path, events_path;
        real   start, stop, at;
        int    index;

        if (!$value$plusargs("record=%s", record_path) || !$value$plusargs("events=%s", events_path))
            $fatal(1, "prazo_ecg_tb: give +record=FILE and +events=FILE");
        read_record(record_path);
        start = times[0];
        stop = times[times.size() - 1];
        VIN = values[0];

        events = $fopen(events_path, "w");
        if (events == 0)
            $fatal(1, "prazo_ecg_tb: cannot write %s", events_path);
        #(LEAD);
        if ($isunknown(out) || out === 8'b1000_0000)
            $fatal(1, "prazo_ecg_tb: the macro is not awake when the record starts");
        last = out;
        logging = 1'b1;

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
        logging = 1'b0;
        $fclose(events);
        $display("prazo_ecg_tb: %0d samples from %g s to %g s", times.size(), start, stop);
        $finish;
    end

endmodule
