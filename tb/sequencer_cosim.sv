// Single-vector wrapper that runs the sequencer inside ngspice's d_cosim through Icarus.

`timescale 1ns / 1ps

// The Icarus shim maps the first node of an instance vector to the most significant bit, so
// the d_cosim instance lists CLK RST_N WAKE CODE7 ... CODE0 and then EN_BIAS ... FAULT.
module sequencer_cosim (
    input  logic [10:0] IN,   // {CLK, RST_N, WAKE, CODE[7:0]}
    output logic [4:0]  OUT   // {EN_BIAS, EN_LADDER, EN_COMP, READY, FAULT}
);

    logic [10:0] held;

    // adc_bridge sends X while an input is inside its band, and 0, X, 1 would be two rising
    // edges of CLK. Each bit keeps its last known level instead, so the band acts as hysteresis.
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

    sequencer dut (
        .CLK      (held[10]),
        .RST_N    (held[9]),
        .WAKE     (held[8]),
        .CODE     (held[7:0]),
        .EN_BIAS  (OUT[4]),
        .EN_LADDER(OUT[3]),
        .EN_COMP  (OUT[2]),
        .READY    (OUT[1]),
        .FAULT    (OUT[0])
    );

endmodule
