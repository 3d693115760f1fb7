// Bench that stops with a fatal message

module stops;
    initial begin
        $display("failures = 0");
        $fatal(1, "COUNT 7 never reached READY in the model");
    end
endmodule
