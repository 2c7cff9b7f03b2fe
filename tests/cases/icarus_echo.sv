`include "icarus_echo.svh"

module icarus_echo;
    integer code;

    initial begin
        if (!$value$plusargs("code=%d", code))
            code = -1;
        $display("code = %0d", code);
        $display("width = %0d", WIDTH);
        if ($test$plusargs("complain"))
            $error("complaint at code %0d", code);
        if ($test$plusargs("stop"))
            $fatal(1, "stopped at code %0d", code);
        $finish;
    end
endmodule
