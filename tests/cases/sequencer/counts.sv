// Bench that prints a known figure

module counts;
    initial begin
        $display("3 checks");
        $display("failures = 2");
        $finish;
    end
endmodule
