// Single-vector wrapper that runs the controller inside ngspice's d_cosim, with its own clock.

`timescale 1ns / 1ps

// The Icarus shim maps the first node of an instance vector to the most significant bit, so
// the d_cosim instance lists RST_N WAKE MODE CODE7 ... CODE0, then EN_BIAS EN_LADDER
// EN_COMP7 ... EN_COMP0 READY FAULT TRACKING UP DN LEVEL3 ... LEVEL0.
module controller_cosim #(
    parameter real PERIOD = 1000.0   // ns, 1 MHz
) (
    input  logic [10:0] IN,   // {RST_N, WAKE, MODE, CODE[7:0]}
    output logic [18:0] OUT   // {EN_BIAS, EN_LADDER, EN_COMP[7:0], READY, FAULT, TRACKING, UP, DN, LEVEL[3:0]}
);

    logic [10:0] held;
    logic        clock = 1'b0;

    // CLOCK
    // An analog clock edge through the cell netlists costs seconds of a macro run, so the clock
    // stays inside the wrapper and only the controller's output changes reach the analog side.
    always #(PERIOD / 2.0) clock = ~clock;

    // adc_bridge sends X while an input is inside its band. Each bit keeps its last known level
    // instead, so the band acts as hysteresis.
    always @(IN)
        for (int i = 0; i < 11; i++)
            if (IN[i] === 1'b0 || IN[i] === 1'b1)
                held[i] = IN[i];

    // The shim sets IN before any process waits on it. A first copy at 1 ps gives RST_N a
    // falling edge, so the outputs are reset from the start rather than at the first clock.
    initial begin
        #0.001;
        for (int i = 0; i < 11; i++)
            if (IN[i] === 1'b0 || IN[i] === 1'b1)
                held[i] = IN[i];
    end

    controller dut (
        .CLK      (clock),
        .RST_N    (held[10]),
        .WAKE     (held[9]),
        .MODE     (held[8]),
        .CODE     (held[7:0]),
        .EN_BIAS  (OUT[18]),
        .EN_LADDER(OUT[17]),
        .EN_COMP  (OUT[16:9]),
        .READY    (OUT[8]),
        .FAULT    (OUT[7]),
        .TRACKING (OUT[6]),
        .UP       (OUT[5]),
        .DN       (OUT[4]),
        .LEVEL    (OUT[3:0])
    );

endmodule
