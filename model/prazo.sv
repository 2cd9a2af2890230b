// Real-number model of the Prazo macro, with its parameters from block runs at one corner.

`timescale 1ns / 1ps

module prazo #(
    parameter string PARAMS = "",   // parameter file; +prazo_params=FILE takes precedence
    parameter string SIGMA  = "",   // trip-point sigma file; +prazo_sigma=FILE takes precedence
    parameter int    SEED   = 0     // die, 0 for nominal; +prazo_seed=N takes precedence
) (
    input  real  VDD,
    input  real  VSS,
    input  real  VIN,
    input  real  VREFH,
    input  real  VREFL,
    input  real  IBIAS,             // current pulled out of the pin, A
    input  logic EN_BIAS,
    input  logic EN_LADDER,
    input  logic EN_COMP0,
    input  logic EN_COMP1,
    input  logic EN_COMP2,
    input  logic EN_COMP3,
    input  logic EN_COMP4,
    input  logic EN_COMP5,
    input  logic EN_COMP6,
    input  logic EN_COMP7,
    output logic OUT0,
    output logic OUT1,
    output logic OUT2,
    output logic OUT3,
    output logic OUT4,
    output logic OUT5,
    output logic OUT6,
    output logic OUT7
);

    localparam logic [7:0] POWER_DOWN = 8'b1000_0000;

    // VIN is read as linear between updates that lie at most this far apart; a longer hold
    // ends in a step, which is taken as a ramp over STEP_TIME.
    localparam real LINEAR_SPAN = 20e-6;
    localparam real STEP_TIME   = 1e-6;
    localparam real RATE_MIN    = 10.0;       // V/s, where the delay law stops growing
    localparam real RATE_MAX    = 1e6;        // V/s, where it stops shrinking
    localparam real RATE_REF    = 1e3;        // V/s, 1 mV/us, at which delays are given
    localparam real VDD_MIN     = 1.08;
    localparam real VDD_MAX     = 1.32;
    localparam real VDD_OFF     = 0.6;        // below this the macro is unpowered

    // PARAMETERS
    // The block runs give the supply current of the eight slices and of the eight output
    // stages together, and each live slice is charged one eighth of them.
    localparam int SLICE_PARAMS  = 6;   // per-slice names, eight lines each
    localparam int SCALAR_PARAMS = 8;   // corner, two settling times, five currents

    string corner = "";
    real   tap_error   [8];      // LSB
    real   side_up     [8];      // V above the tap
    real   side_down   [8];      // V below the tap
    real   delay_up    [8];      // s at RATE_REF
    real   delay_down  [8];
    real   settle_comp [8];      // s from EN_COMPk with the bias ready
    real   settle_bias, settle_ladder;
    real   current_reference;    // A, the I_B of the block runs
    real   current_ladder, current_bias, current_slices, current_outputs;

    function automatic void read_params();
        string path, line, name, number, extra;
        int    handle, index, count, found;
        real   value;
        string seen [$];

        path = PARAMS;
        void'($value$plusargs("prazo_params=%s", path));
        if (path == "")
            $fatal(1, "prazo: no parameter file; give +prazo_params=FILE or the PARAMS parameter");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "prazo: cannot open the parameter file %s", path);

        count = 0;
        while ($fgets(line, handle) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            name = "";
            extra = "";
            found = $sscanf(line, "%s", name);
            if (name == "tap_error" || name == "side_up" || name == "side_down"
                    || name == "delay_up" || name == "delay_down" || name == "settle_comp") begin
                found = $sscanf(line, "%s %s %g %s", name, number, value, extra);
                if (found != 3 || number.len() != 1 || number[0] < "0" || number[0] > "7")
                    $fatal(1, "prazo: %s: cannot read '%s'", path, line);
                index = number.atoi();
                if (name == "tap_error")
                    tap_error[index] = value;
                else if (name == "side_up")
                    side_up[index] = value;
                else if (name == "side_down")
                    side_down[index] = value;
                else if (name == "delay_up")
                    delay_up[index] = value;
                else if (name == "delay_down")
                    delay_down[index] = value;
                else
                    settle_comp[index] = value;
                name = $sformatf("%s %0d", name, index);
            end else if (name == "corner") begin
                found = $sscanf(line, "%s %s %s", name, corner, extra);
                if (found != 2)
                    $fatal(1, "prazo: %s: cannot read '%s'", path, line);
            end else if (name == "vdd" || name == "temp" || name == "vrefl" || name == "vrefh") begin
                // the block runs' conditions, kept for the reader
                continue;
            end else begin
                found = $sscanf(line, "%s %g %s", name, value, extra);
                if (found != 2)
                    $fatal(1, "prazo: %s: cannot read '%s'", path, line);
                if (name == "settle_bias")
                    settle_bias = value;
                else if (name == "settle_ladder")
                    settle_ladder = value;
                else if (name == "current_reference")
                    current_reference = value;
                else if (name == "current_ladder")
                    current_ladder = value;
                else if (name == "current_bias")
                    current_bias = value;
                else if (name == "current_slices")
                    current_slices = value;
                else if (name == "current_outputs")
                    current_outputs = value;
                else
                    $fatal(1, "prazo: %s: unknown parameter '%s'", path, name);
            end
            foreach (seen[i])
                if (seen[i] == name)
                    $fatal(1, "prazo: %s: '%s' is given twice", path, name);
            seen.push_back(name);
            count++;
        end
        $fclose(handle);
        if (count != SLICE_PARAMS * 8 + SCALAR_PARAMS)
            $fatal(1, "prazo: %s holds %0d of the %0d parameters", path, count, SLICE_PARAMS * 8 + SCALAR_PARAMS);
        for (int k = 0; k < 8; k++)
            if (side_up[k] <= 0.0 || side_down[k] <= 0.0 || delay_up[k] <= 0.0 || delay_down[k] <= 0.0
                    || settle_comp[k] <= 0.0)
                $fatal(1, "prazo: %s: comparator %0d has a side, delay or settling time that is not positive", path, k);
        $display("prazo: parameters of corner %s from %s", corner, path);
    endfunction

    // MISMATCH
    // With a seed, each trip point moves by a normal draw of its own sigma from the sigma file
    // ('make sigma'), so that a run sees one die. The sigmas are those of slow_cold, the one
    // Monte Carlo corner in CI, and hold with every parameter set. Seed 0 keeps the nominal trip
    // points exactly.
    //
    // The up and down points of one comparator share the pair's offset but not the loads'. Their
    // correlation over the Monte Carlo samples is the file's pooled figure (0.22 with the tail of
    // four units of I_B/2, -0.05 with three units of I_B). The down point takes that share of the
    // up point's draw and the rest from a draw of its own, which keeps each spread at its own
    // sigma.
    // Each draw hashes the seed and its index (SplitMix64), so a die depends neither on the
    // simulator nor on the order of the draws.
    localparam int    SIGMA_LINES = 2 * 8 + 3;   // sixteen sigmas, corner, samples, correlation
    localparam real   SIGMA_MAX   = 0.02;        // V; a larger sigma is taken as a wrong unit
    localparam real   TWO_PI      = 6.283185307179586;
    localparam logic [63:0] GOLDEN = 64'h9E3779B97F4A7C15;

    string sigma_corner = "", sigma_path = "";
    int    sigma_samples = 0;
    bit    sigma_read = 0;
    real   sigma_up [8], sigma_down [8];      // V
    real   sigma_correlation = 0.0;
    int    seed = 0;                          // the die drawn, 0 for nominal
    real   offset_up [8], offset_down [8];    // V, each trip point's move, up positive
    real   trip_up [8], trip_down [8];        // V above and below the tap at which the die trips

    function automatic void read_sigma(input string path);
        string line, name, number, extra, text;
        int    handle, index, count, found, whole;
        real   value;
        string seen [$];

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "prazo: cannot open the sigma file %s", path);
        count = 0;
        while ($fgets(line, handle) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            name = "";
            extra = "";
            found = $sscanf(line, "%s", name);
            if (name == "sigma_up" || name == "sigma_down") begin
                found = $sscanf(line, "%s %s %g %s", name, number, value, extra);
                if (found != 3 || number.len() != 1 || number[0] < "0" || number[0] > "7")
                    $fatal(1, "prazo: %s: cannot read '%s'", path, line);
                if (value <= 0.0 || value > SIGMA_MAX)
                    $fatal(1, "prazo: %s: %s %s is %g, not a sigma in V above 0 and at most %g", path, name,
                           number, value, SIGMA_MAX);
                index = number.atoi();
                if (name == "sigma_up")
                    sigma_up[index] = value;
                else
                    sigma_down[index] = value;
                name = $sformatf("%s %0d", name, index);
            end else if (name == "corner") begin
                found = $sscanf(line, "%s %s %s", name, sigma_corner, extra);
                if (found != 2)
                    $fatal(1, "prazo: %s: cannot read '%s'", path, line);
            end else if (name == "samples") begin
                found = $sscanf(line, "%s %s %s", name, text, extra);
                whole = found == 2 && text.len() > 0;
                for (int i = 0; i < text.len(); i++)
                    if (text[i] < "0" || text[i] > "9")
                        whole = 0;
                if (!whole || text.atoi() < 3)
                    $fatal(1, "prazo: %s: cannot read '%s'", path, line);
                sigma_samples = text.atoi();
            end else if (name == "correlation") begin
                found = $sscanf(line, "%s %g %s", name, value, extra);
                if (found != 2)
                    $fatal(1, "prazo: %s: cannot read '%s'", path, line);
                if (value <= -1.0 || value > 1.0)
                    $fatal(1, "prazo: %s: correlation %g lies outside -1 (excluded) to 1", path, value);
                sigma_correlation = value;
            end else begin
                $fatal(1, "prazo: %s: unknown line '%s'", path, line);
            end
            foreach (seen[i])
                if (seen[i] == name)
                    $fatal(1, "prazo: %s: '%s' is given twice", path, name);
            seen.push_back(name);
            count++;
        end
        $fclose(handle);
        if (count != SIGMA_LINES)
            $fatal(1, "prazo: %s holds %0d of the %0d sigma lines", path, count, SIGMA_LINES);
        sigma_read = 1;
        sigma_path = path;
    endfunction

    function automatic logic [63:0] scramble(input logic [63:0] z);
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // The index-th uniform of a die, in (0, 1), from the top 53 bits of its hash.
    function automatic real uniform(input int die, input int index);
        logic [63:0] z, step;
        logic [31:0] high;
        logic [20:0] low;
        real         high_value, low_value;
        step = index + 1;
        z = scramble(scramble({32'b0, die}) + step * GOLDEN);
        high = z[63:32];
        low = z[31:11];
        high_value = high;
        low_value = low;
        return (high_value * 2097152.0 + low_value + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal(input int die, input int index);
        return $sqrt(-2.0 * $ln(uniform(die, 2 * index))) * $cos(TWO_PI * uniform(die, 2 * index + 1));
    endfunction

    // Draws die 'die' (0: nominal). A testbench may call it again to look at another die; the
    // comparators use the new trip points from VIN's next move.
    function automatic void draw_die(input int die);
        real z1, z2;
        if (die < 0)
            $fatal(1, "prazo: seed %0d is negative", die);
        if (die != 0 && !sigma_read)
            $fatal(1, "prazo: seed %0d needs a sigma file; give +prazo_sigma=FILE or the SIGMA parameter", die);
        seed = die;
        for (int k = 0; k < 8; k++) begin
            if (die == 0) begin
                offset_up[k] = 0.0;
                offset_down[k] = 0.0;
                trip_up[k] = side_up[k];
                trip_down[k] = side_down[k];
            end else begin
                z1 = normal(die, 2 * k);
                z2 = normal(die, 2 * k + 1);
                offset_up[k] = sigma_up[k] * z1;
                offset_down[k] = sigma_down[k] * (sigma_correlation * z1
                                                  + $sqrt(1.0 - sigma_correlation * sigma_correlation) * z2);
                trip_up[k] = side_up[k] + offset_up[k];
                trip_down[k] = side_down[k] - offset_down[k];
                if (trip_up[k] + trip_down[k] <= 0.0)
                    $fatal(1, "prazo: seed %0d leaves comparator %0d no hysteresis", die, k);
            end
        end
    endfunction

    // The seed and the sigma file, each from its plusarg or else its parameter.
    function automatic void read_die();
        string path, text;
        int    die;
        bit    whole;
        path = SIGMA;
        void'($value$plusargs("prazo_sigma=%s", path));
        die = SEED;
        if ($value$plusargs("prazo_seed=%s", text)) begin
            whole = text.len() > 0 && text.len() <= 9;
            for (int i = 0; i < text.len(); i++)
                if (text[i] < "0" || text[i] > "9")
                    whole = 0;
            if (!whole)
                $fatal(1, "prazo: +prazo_seed=%s is not a seed of 0 to 999999999", text);
            die = text.atoi();
        end
        if (path != "")
            read_sigma(path);
        draw_die(die);
        if (die != 0)
            $display("prazo: die of seed %0d, trip-point sigmas of corner %s (%0d samples) from %s", die,
                     sigma_corner, sigma_samples, sigma_path);
    endfunction

    // SUPPLY, BIAS CURRENT AND REFERENCES
    // The parameters hold at the block runs' I_B; far from it the comparators are undefined.
    bit warned_vdd = 0, warned_bias = 0, warned_refs = 0, warned_order = 0;

    function automatic logic powered();
        return VDD - VSS >= VDD_OFF;
    endfunction

    function automatic logic bias_fed();
        return IBIAS >= 0.5 * current_reference && IBIAS <= 2.0 * current_reference;
    endfunction

    always @(VDD or VSS or IBIAS or VREFH or VREFL) begin
        if (powered() && !warned_vdd && (VDD - VSS < VDD_MIN - 1e-6 || VDD - VSS > VDD_MAX + 1e-6)) begin
            $warning("prazo: supply %g V lies outside %g V to %g V", VDD - VSS, VDD_MIN, VDD_MAX);
            warned_vdd = 1;
        end
        if (!bias_fed() && IBIAS != 0.0 && !warned_bias) begin
            $warning("prazo: IBIAS %g A lies outside half to twice the characterised %g A", IBIAS, current_reference);
            warned_bias = 1;
        end
        if (VREFH <= VREFL && !warned_refs) begin
            $warning("prazo: VREFH (%g V) is not above VREFL (%g V)", VREFH, VREFL);
            warned_refs = 1;
        end
    end

    // ENABLE SETTLING
    // Each enable's block is ready once the enable has been high for its settling time. A
    // wake count changes at each deadline, so that the readiness is looked at again then.
    wire [7:0] enable = {EN_COMP7, EN_COMP6, EN_COMP5, EN_COMP4, EN_COMP3, EN_COMP2, EN_COMP1, EN_COMP0};

    real  bias_since = -1.0, ladder_since = -1.0;
    real  comp_since [8];
    int   deadline = 0, wake = 0;
    logic bias_ready, ladder_ready;
    logic [7:0] comp_ready, live;

    // An enable already high at time zero gives no event, so it is looked at once here.
    initial begin
        for (int k = 0; k < 8; k++)
            comp_since[k] = -1.0;
        read_params();
        read_die();
        #0;
        if (EN_BIAS === 1'b1 && bias_since < 0.0)
            bias_since = $realtime;
        if (EN_LADDER === 1'b1 && ladder_since < 0.0)
            ladder_since = $realtime;
        deadline++;
        wake <= deadline;
        wake <= #(settle_bias * 1e9) deadline + 1;
        wake <= #(settle_ladder * 1e9) deadline + 2;
        deadline += 2;
    end

    always @(EN_BIAS) begin
        bias_since = EN_BIAS === 1'b1 ? $realtime : -1.0;
        deadline++;
        wake <= #(settle_bias * 1e9) deadline;
    end

    always @(EN_LADDER) begin
        ladder_since = EN_LADDER === 1'b1 ? $realtime : -1.0;
        deadline++;
        wake <= #(settle_ladder * 1e9) deadline;
    end

    // The enables are looked at here too, because this block may run before the two above.
    always @(EN_BIAS or EN_LADDER or wake or IBIAS) begin
        bias_ready   = EN_BIAS === 1'b1 && bias_since >= 0.0
                       && $realtime - bias_since >= settle_bias * 1e9 - 1e-3 && bias_fed();
        ladder_ready = EN_LADDER === 1'b1 && ladder_since >= 0.0
                       && $realtime - ladder_since >= settle_ladder * 1e9 - 1e-3;
    end

    // Slice k resolves settle_comp[k] after EN_COMPk finds the bias ready. Its timer starts
    // here and is read in the same pass, so the order of these blocks does not matter.
    always @(enable or bias_ready or wake) begin
        for (int k = 0; k < 8; k++) begin
            if (enable[k] === 1'b1 && bias_ready === 1'b1) begin
                if (comp_since[k] < 0.0) begin
                    comp_since[k] = $realtime;
                    deadline++;
                    wake <= #(settle_comp[k] * 1e9) deadline;
                end
            end else begin
                comp_since[k] = -1.0;
            end
            comp_ready[k] = enable[k] === 1'b1 && comp_since[k] >= 0.0
                            && $realtime - comp_since[k] >= settle_comp[k] * 1e9 - 1e-3;
        end
        live = comp_ready & {8{bias_ready === 1'b1}};
    end

    // The order is looked at 1 ps after a change, because enables that fall on one clock edge
    // (a reset, for example) arrive here one at a time.
    always @(enable or EN_BIAS) begin
        #0.001;
        if ((enable & ~{8{EN_BIAS === 1'b1}}) != 8'b0 && !warned_order) begin
            $warning("prazo: an EN_COMP input is high while EN_BIAS is not");
            warned_order = 1;
        end
    end

    // TAPS
    // tap k = VREFL + (k + e_k)(VREFH - VREFL)/7 while the ladder is on; with its switch open
    // no current flows and every tap rises to VREFH.
    real tap [8];

    always @(VREFH or VREFL or ladder_ready)
        for (int k = 0; k < 8; k++)
            tap[k] = ladder_ready === 1'b1 ? VREFL + (k + tap_error[k]) * (VREFH - VREFL) / 7.0 : VREFH;

    // COMPARATORS
    // state[k] is the latch's decision, taken when VIN passes tap k plus trip_up or less
    // trip_down, which are side_up and side_down moved by the die's offsets. Its output
    // follows after the delay law, d = delay (RATE_REF / rate)^(1/3), timed from the
    // interpolated crossing. Scheduled edges carry their slice's generation, and a change of
    // that slice's mode starts a new one, so that no stale edge lands after a power-down.
    logic [7:0] state;
    logic [7:0] code;
    int         generation [8];
    real        last_edge [8];
    real        vin_before = 0.0, vin_time = -1.0;
    logic [7:0] was_live = 8'b0;
    logic [39:0] request [8];       // {generation, value} of the next output edge

    initial
        for (int k = 0; k < 8; k++)
            generation[k] = 0;

    function automatic real delay_at(real nominal, real rate);
        real bounded;
        bounded = rate < RATE_MIN ? RATE_MIN : (rate > RATE_MAX ? RATE_MAX : rate);
        return nominal * $pow(RATE_REF / bounded, 1.0 / 3.0);
    endfunction

    task automatic decide(input int k, input logic value, input real threshold, input real nominal);
        real now, span, crossing, rate, fire;
        now = $realtime * 1e-9;
        span = now - vin_time;
        if (vin_time >= 0.0 && span > 0.0 && span <= LINEAR_SPAN && VIN != vin_before) begin
            rate = (VIN > vin_before ? VIN - vin_before : vin_before - VIN) / span;
            crossing = vin_time + (threshold - vin_before) / (VIN - vin_before) * span;
            if (crossing < vin_time)
                crossing = vin_time;
            if (crossing > now)
                crossing = now;
        end else begin
            rate = (VIN > threshold ? VIN - threshold : threshold - VIN) / STEP_TIME;
            crossing = now;
        end
        fire = crossing + delay_at(nominal, rate);
        if (fire < now)
            fire = now;
        if (fire < last_edge[k])
            fire = last_edge[k];
        last_edge[k] = fire;
        state[k] = value;
        request[k] <= #((fire - now) * 1e9) {generation[k][31:0], value, 7'b0};
    endtask

    // A slice enabled without a fed bias, or with an unknown enable, has an unknown output. A
    // slice that is off or still settling holds its power-down level.
    always @(VIN or tap[0] or tap[7] or live or enable or EN_BIAS or VDD or VSS or IBIAS) begin
        for (int k = 0; k < 8; k++) begin
            if (!powered() || $isunknown(enable[k])
                    || (enable[k] === 1'b1 && (!bias_fed() || EN_BIAS !== 1'b1))) begin
                generation[k]++;
                was_live[k] = 1'b0;
                code[k] = 1'bx;
            end else if (live[k] !== 1'b1) begin
                generation[k]++;
                was_live[k] = 1'b0;
                code[k] = POWER_DOWN[k];
            end else if (!was_live[k]) begin
                // A slice wakes with no history and resolves from the sign of VIN less its tap.
                generation[k]++;
                was_live[k] = 1'b1;
                state[k] = VIN > tap[k];
                last_edge[k] = $realtime * 1e-9;
                code[k] = state[k];
            end else if (state[k] !== 1'b1 && VIN > tap[k] + trip_up[k]) begin
                decide(k, 1'b1, tap[k] + trip_up[k], delay_up[k]);
            end else if (state[k] !== 1'b0 && VIN < tap[k] - trip_down[k]) begin
                decide(k, 1'b0, tap[k] - trip_down[k], delay_down[k]);
            end
        end
        if (vin_time < 0.0 || VIN != vin_before) begin
            vin_before = VIN;
            vin_time = $realtime * 1e-9;
        end
    end

    // SUPPLY CURRENTS
    // The block runs' currents in each mode, for the chip's power estimates. The bias current
    // includes I_B, which comes from VDD through the macro. A slice draws its share from its
    // enable on, once the bias is ready, and leakage alone while off, which is not modelled.
    real supply_current, reference_current;
    int  slices_on;

    always @(EN_BIAS or enable or bias_ready or ladder_ready) begin
        slices_on = 0;
        for (int k = 0; k < 8; k++)
            if (enable[k] === 1'b1 && bias_ready === 1'b1)
                slices_on++;
        supply_current = (EN_BIAS === 1'b1 ? current_bias : 0.0)
                         + slices_on * (current_slices + current_outputs) / 8.0;
        reference_current = ladder_ready === 1'b1 ? current_ladder : 0.0;
    end

    // OUTPUT EDGES
    for (genvar k = 0; k < 8; k++) begin : gen_edge
        always @(request[k])
            if (request[k][39:8] == generation[k][31:0] && was_live[k])
                code[k] = request[k][7];
    end

    assign {OUT7, OUT6, OUT5, OUT4, OUT3, OUT2, OUT1, OUT0} = code;

endmodule
