// Stand-in for the controller's testbench: a known summary, then $fatal as a failing run ends.

module logic_known_tb;
    initial begin
        $display("case reset: MISS (1 failed checks)");
        $display("cases = 19");
        $display("miss: reset");
        $display("controller_failures = 1");
        $display("controller_unknown_outputs = 0");
        $display("full_token_errors = 2");
        $fatal(1, "logic_known_tb: failed");
    end
endmodule
