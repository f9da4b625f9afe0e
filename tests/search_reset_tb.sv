`timescale 1ns / 1ns

module search_reset_tb;

    localparam int CLK_HALF = 25000;  // 20 kHz clk
    localparam int CYCLES   = 20;     // chopping cycles after release

    logic       clk = 1'b0;
    logic       rstn;
    logic       mode;
    logic       hi;
    logic       lo_ok;
    logic       ph;
    logic       stb;
    logic       byp;
    logic [2:0] code;
    logic [4:0] gsel;
    logic [2:0] gain;
    logic       lock;
    logic       over;
    logic       under;
    logic       dac_mode;

    int unsigned seed = 32'd7;
    int unknown_outputs = 0;
    int samples = 0;

    search dut (.*);

    always #CLK_HALF clk = ~clk;

    // COUNT UNKNOWN OUTPUTS
    task automatic check_outputs();
        unknown_outputs += $isunknown(ph) + $isunknown(stb) + $isunknown(byp)
                         + $isunknown(code) + $isunknown(gsel) + $isunknown(gain)
                         + $isunknown(lock) + $isunknown(over) + $isunknown(under)
                         + $isunknown(dac_mode);
        samples++;
    endtask

    // STIMULUS
    // The comparator inputs and MODE follow a fixed pseudo-random sequence
    // so that the search takes steps, flags, holds and restarts during the run.
    initial begin
        rstn  = 1'b0;
        mode  = 1'b0;
        hi    = 1'b0;
        lo_ok = 1'b0;

        #1 check_outputs();

        repeat (3) begin
            @(negedge clk);
            check_outputs();
        end

        #10000 rstn = 1'b1;
        check_outputs();

        repeat (4 * CYCLES) begin
            @(posedge clk);
            #1 check_outputs();
            @(negedge clk);
            seed  = seed * 32'd1664525 + 32'd1013904223;
            hi    = seed[31];
            lo_ok = seed[30] | seed[29];
            if (seed[28:25] == 4'd0)
                mode = ~mode;
            check_outputs();
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
