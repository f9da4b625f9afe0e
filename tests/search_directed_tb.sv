`timescale 1ns / 1ns

module search_directed_tb;

    localparam int  CLK_HALF = 25000;           // 20 kHz clk
    localparam int  DWELL    = 16;              // clk periods a step
    localparam real VL       = 0.09;
    localparam real VH       = 0.36;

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

    // PLANT
    // load_ohm of zero is a short, a negative value an open electrode.
    real load_ohm;
    real ripple;                                // seen with opposite signs by the two strobes
    real reading;
    real strobed;
    int  failures = 0;
    bit  lock_seen;

    search dut (.*);

    always #CLK_HALF clk = ~clk;

    always @* begin
        reading = 0.84 * load_ohm * 5.0e-6 * (code + 1) * (dac_mode ? 4.0 : 1.0)
                * 10.0 ** (0.4 * gain);
        strobed = reading + (ph ? ripple : -ripple);
        if (load_ohm < 0.0) begin
            hi    = 1'b1;
            lo_ok = 1'b1;
        end else begin
            hi    = strobed > VH;
            lo_ok = strobed > VL;
        end
    end

    // CHECKS
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s (code %0d gain %0d lock %0b over %0b under %0b)",
                     $time, message, code, gain, lock, over, under);
        end
    endtask

    // Invariants are checked after every clk edge. LOCK must already be low
    // on the edge that changes the DAC mode.
    int   lock_falls;
    logic lock_last;
    logic dac_mode_last;

    always @(posedge clk) begin
        #1;
        if (rstn) begin
            check(gsel == 5'b00001 << gain, "gsel is not the one-hot gain");
            check(gain <= 3'd4, "gain index above 32 dB");
            check(!(lock && (over || under)), "lock together with a range flag");
            check(code == 3'd0 || gain == 3'd4, "code above 0 below 32 dB");
            check(!(stb && byp), "strobe during bypass");
            check(dac_mode == dac_mode_last || !lock, "DAC mode changed under LOCK");
            if (lock)
                lock_seen = 1'b1;
            if (lock_last && !lock)
                lock_falls++;
        end
        lock_last     = lock;
        dac_mode_last = dac_mode;
    end

    task automatic start(input logic start_mode, input real start_load);
        mode      = start_mode;
        load_ohm  = start_load;
        ripple    = 0.0;
        rstn      = 1'b0;
        lock_seen = 1'b0;
        repeat (2) @(negedge clk);
        #1;
        check(byp && !ph && !stb && code == 0 && gain == 0 && !lock && !over && !under && !dac_mode,
              "reset state");
        #10000 rstn = 1'b1;
        @(posedge clk);
        #1 check(!byp, "byp not released on the first clk edge");
    endtask

    // The edge that releases byp is edge 1. Dwells end on edges 1 + 16 k,
    // and the first decision, after the wait dwell, is taken on edge 33.
    task automatic wait_clk(input int periods);
        repeat (periods) @(posedge clk);
        #1;
    endtask

    int elapsed;

    initial begin
        // CHOPPING WAVEFORM
        start(1'b0, 50.0e3);
        check(!ph && !stb, "first period after release");
        wait_clk(1);
        check(!ph && stb, "second period of the low half");
        wait_clk(1);
        check(ph && !stb, "first period of the high half");
        wait_clk(1);
        check(ph && stb, "second period of the high half");

        // WAIT DWELL AFTER RESET
        wait_clk(2 * DWELL - 4);
        check(code == 0 && gain == 0 && !lock, "no decision before eight cycles");
        wait_clk(1);
        check(code == 0 && gain == 0 && lock && !over, "50 kOhm tissue holds at 0 dB");

        // CLIMB FROM RESET
        start(1'b1, 100.0);
        wait_clk(2 * DWELL - 1);
        check(code == 0 && gain == 0, "no step in the wait dwell");
        wait_clk(1);
        check(code == 0 && gain == 1, "first step eight cycles after release");
        elapsed = 2 * DWELL;
        while (!lock && elapsed < 48 * 4) begin
            wait_clk(1);
            elapsed++;
            if (gain < 4)
                check(code == 0, "code raised before 32 dB");
        end
        check(code == 1 && gain == 4 && lock, "100 Ohm load ends at code 1, 32 dB");
        check(elapsed == 28 * 4, "100 Ohm load locked after 28 cycles");

        // HOLD WITHOUT RESTART
        lock_falls = 0;
        wait_clk(40 * DWELL);
        check(code == 1 && gain == 4 && lock && lock_falls == 0,
              "100 Ohm load holds code 1, 32 dB for 40 dwells");

        // TOO HIGH ABOVE CODE 0
        start(1'b1, 40.0);
        wait_clk(10 * DWELL);
        check(code == 3 && gain == 4 && lock, "40 Ohm load holds at code 3, 32 dB");
        load_ohm = 200.0;
        wait_clk(DWELL);
        check(code == 3 && gain == 4 && lock, "one dwell above the window keeps state and lock");
        wait_clk(DWELL);
        check(code == 0 && gain == 0 && !lock, "second dwell above the window restarts from code 0, 0 dB");
        wait_clk(DWELL);
        check(code == 0 && gain == 0 && !lock, "no decision in the wait dwell after a restart");
        wait_clk(DWELL);
        check(code == 0 && gain == 1, "first step one dwell after the wait");
        wait_clk(4 * DWELL);
        check(code == 0 && gain == 4 && lock, "200 Ohm load holds at code 0, 32 dB");

        // ONE DWELL OUTSIDE THE WINDOW
        // A hold between two dwells below the window starts the count again.
        lock_falls = 0;
        load_ohm = 60.0;
        wait_clk(DWELL);
        check(code == 0 && gain == 4 && lock, "one dwell below the window keeps state and lock");
        load_ohm = 200.0;
        wait_clk(DWELL);
        load_ohm = 60.0;
        wait_clk(DWELL);
        check(code == 0 && gain == 4 && lock && lock_falls == 0,
              "dwells below the window apart keep state and lock");
        wait_clk(DWELL);
        check(code == 1 && gain == 4 && !lock, "second dwell below the window in a row steps up");
        wait_clk(2 * DWELL);
        check(code == 2 && gain == 4 && lock, "60 Ohm load holds at code 2, 32 dB");

        // RIPPLE AT THE WINDOW EDGES
        // One strobe below VL is too low, and one strobe above VH is not too high.
        start(1'b0, 23.8e3);
        ripple = 0.02;
        wait_clk(3 * DWELL);
        check(code == 0 && gain == 1 && lock, "one strobe below VL steps up");
        start(1'b0, 88.1e3);
        ripple = 0.02;
        wait_clk(2 * DWELL);
        check(code == 0 && gain == 0 && lock && !over, "one strobe above VH holds");

        // OPEN ELECTRODE
        start(1'b0, -1.0);
        wait_clk(2 * DWELL - 1);
        check(!over, "over set in the wait dwell");
        wait_clk(1);
        check(over, "over not set by the first decision");
        wait_clk(10 * DWELL);
        check(over && !under && code == 0 && gain == 0, "open electrode sets over");
        check(!lock_seen, "open electrode never locks");

        load_ohm = 50.0e3;
        wait_clk(DWELL);
        check(!over && lock, "over clears on a hold");

        // SHORTED ELECTRODES
        start(1'b1, 0.0);
        wait_clk(15 * DWELL);
        check(under && !over && code == 7 && gain == 4, "short ends at code 7, 32 dB with under");
        check(!lock_seen, "short never locks");

        // SHORT CLEARED
        // The search must end where a search from reset ends, not at the
        // first code below VH.
        load_ohm = 100.0;
        wait_clk(8 * DWELL);
        check(code == 1 && gain == 4 && lock, "100 Ohm after a short ends at code 1, 32 dB");

        // MODE CHANGE
        start(1'b0, 7.07e3);
        wait_clk(5 * DWELL);
        check(code == 0 && gain == 2 && lock && !dac_mode, "7.07 kOhm tissue holds at 16 dB");
        @(negedge clk) mode = 1'b1;
        wait_clk(2);
        check(lock && !dac_mode, "LOCK and the DAC mode held before the restart edge");
        wait_clk(1);
        check(code == 0 && gain == 0 && !lock && dac_mode,
              "mode change restarts the search and the DAC mode on one edge");
        elapsed = 0;
        while (!lock && elapsed < 12 * 4) begin
            wait_clk(1);
            elapsed++;
        end
        check(code == 0 && gain == 0 && lock, "7.07 kOhm load holds at 0 dB");
        check(elapsed >= 8 * 4 && elapsed <= 9 * 4, "first decision eight whole cycles after the mode change");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
