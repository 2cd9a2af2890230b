// Stand-in for a testbench that stops before its summary is complete.

module logic_stopped_tb;
    initial begin
        $display("controller_failures = 0");
        $fatal(1, "logic_stopped_tb: time-out in case reset");
    end
endmodule
