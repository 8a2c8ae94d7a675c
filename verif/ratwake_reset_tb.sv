// ---------------------------------------------------------------------------
// ratwake_reset_tb.sv  Reset of the logic from unknown state
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ratwake_reset_tb;

    localparam time CLOCK_PERIOD = 61035;     // one chip at 8.192 kb/s
    localparam int  CLOCK_CYCLES = 40;

    // Every input and register starts unknown
    logic         din;
    logic         clk;
    logic         ddin;
    logic         rst_n;
    logic         len;
    logic [8:0]   thr;
    logic [255:0] cw;
    logic         en;
    logic         wu;

    int unknown_in_reset;
    int unknown_after_release;

    ratwake_logic dut (.*);

    function automatic int unknown_outputs();
        return int'($isunknown(en)) + int'($isunknown(wu));
    endfunction

    initial begin
        // reset while the other inputs are still unknown
        #100;
        rst_n = 1'b0;
        #1;
        unknown_in_reset = unknown_outputs();

        // defined inputs, still in reset
        #100;
        din  = 1'b0;
        ddin = 1'b0;
        clk  = 1'b0;
        len  = 1'b1;
        thr  = 9'd12;
        cw   = {8{32'h9E37_79B9}};

        // release, then the recovered clock with DIN low
        #1000;
        rst_n = 1'b1;
        repeat (CLOCK_CYCLES) begin
            #(CLOCK_PERIOD / 2) clk = 1'b1;
            #(CLOCK_PERIOD / 2) clk = 1'b0;
        end
        unknown_after_release = unknown_outputs();

        $display("unknown_in_reset = %0d", unknown_in_reset);
        $display("unknown_after_release = %0d", unknown_after_release);
        $display("unknown_outputs = %0d", unknown_in_reset + unknown_after_release);
        $finish(0);
    end

endmodule
