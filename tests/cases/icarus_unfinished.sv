module icarus_unfinished;
    initial begin
        $display("never compiled");
endmodule
