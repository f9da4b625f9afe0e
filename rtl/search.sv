// Current and gain search of the skin impedance channel.
`timescale 1ns / 1ns

module search (
    input  logic       clk,
    input  logic       rstn,
    input  logic       mode,      // 0 tissue, 1 load
    input  logic       hi,        // comparator output above VH
    input  logic       lo_ok,     // comparator output above VL
    output logic       ph,
    output logic       stb,
    output logic       byp,
    output logic [2:0] code,
    output logic [4:0] gsel,
    output logic [2:0] gain,
    output logic       lock,
    output logic       over,
    output logic       under,
    output logic       dac_mode   // synchronised mode to the current DAC
);

    localparam logic [2:0] GAIN_MAX = 3'd4;  // 32 dB
    localparam logic [2:0] CODE_MAX = 3'd7;

    // STATE
    logic [1:0] phase;
    logic [1:0] cycle_count;
    logic       waiting;         // partial chopping cycle after a mode restart
    logic       settling;        // wait dwell after a restart, no decision
    logic       missed;          // one out-of-window dwell while locked
    logic       hi_first;
    logic       low_first;
    logic [1:0] arm_shift;
    logic       mode_meta;
    logic       mode_sync;

    logic [2:0] code_next;
    logic [2:0] gain_next;
    logic       lock_next;
    logic       over_next;
    logic       under_next;
    logic       settling_next;
    logic       missed_next;

    logic restart;
    logic first_end;
    logic cycle_end;
    logic dwell_end;
    logic too_low;
    logic too_high;

    // RESET RELEASE
    // byp is released on the first clk edge after rstn rises. The mode
    // change detector is armed two edges later, once the synchroniser holds
    // the mode sampled after reset, so the starting mode is not seen as a change.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            byp       <= 1'b1;
            arm_shift <= 2'b00;
        end else begin
            byp       <= 1'b0;
            arm_shift <= {arm_shift[0], ~byp};
        end
    end

    // MODE SYNCHRONISER
    // dac_mode is the synchroniser's last stage. Once armed it changes only
    // on the restart edge, which also clears LOCK, so the current never
    // changes under a LOCK that is still high.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            mode_meta <= 1'b0;
            mode_sync <= 1'b0;
            dac_mode  <= 1'b0;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
            dac_mode  <= mode_sync;
        end
    end

    assign restart = arm_shift[1] & (mode_sync ^ dac_mode);

    // CHOPPING PHASE AND STROBE
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            phase <= 2'd0;
        else if (!byp)
            phase <= phase + 2'd1;
    end

    assign ph  = phase[1];
    assign stb = phase[0];

    assign first_end = !byp && phase == 2'd1;
    assign cycle_end = !byp && phase == 2'd3;
    assign dwell_end = cycle_end && !waiting && cycle_count == 2'd3;

    // FIRST STROBE OF THE CYCLE
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            hi_first  <= 1'b0;
            low_first <= 1'b0;
        end else if (first_end) begin
            hi_first  <= hi;
            low_first <= !lo_ok;
        end
    end

    // DECISION
    assign too_low  = low_first | !lo_ok;
    assign too_high = hi_first & hi & !too_low;

    always_comb begin
        code_next     = code;
        gain_next     = gain;
        lock_next     = lock;
        over_next     = over;
        under_next    = under;
        settling_next = settling;
        missed_next   = missed;

        if (dwell_end) begin
            if (settling) begin
                // The output may still carry the power-up state or the
                // reading before the restart, so this dwell decides nothing.
                settling_next = 1'b0;
            end else if (lock && !missed && (too_low || too_high)) begin
                missed_next = 1'b1;
            end else begin
                missed_next = 1'b0;
                lock_next   = 1'b0;
                over_next   = 1'b0;
                under_next  = 1'b0;

                if (too_low) begin
                    if (code == 3'd0 && gain < GAIN_MAX)
                        gain_next = gain + 3'd1;
                    else if (code < CODE_MAX)
                        code_next = code + 3'd1;
                    else
                        under_next = gain == GAIN_MAX;
                end else if (too_high) begin
                    // A reading above the window restarts the search from the
                    // least current and gain, so the state it ends in is the one
                    // a search from reset finds for the same load.
                    if (code != 3'd0 || gain != 3'd0) begin
                        code_next     = 3'd0;
                        gain_next     = 3'd0;
                        settling_next = 1'b1;
                    end else begin
                        over_next = 1'b1;
                    end
                end else begin
                    lock_next = 1'b1;
                end
            end
        end
    end

    // SEARCH REGISTERS
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            code        <= 3'd0;
            gain        <= 3'd0;
            gsel        <= 5'b00001;
            lock        <= 1'b0;
            over        <= 1'b0;
            under       <= 1'b0;
            settling    <= 1'b1;
            missed      <= 1'b0;
            cycle_count <= 2'd0;
            waiting     <= 1'b0;
        end else if (restart) begin
            // The divider keeps running through a restart, so chopping stays
            // balanced. A partial cycle is skipped and the dwell has four full cycles.
            code        <= 3'd0;
            gain        <= 3'd0;
            gsel        <= 5'b00001;
            lock        <= 1'b0;
            over        <= 1'b0;
            under       <= 1'b0;
            settling    <= 1'b1;
            missed      <= 1'b0;
            cycle_count <= 2'd0;
            waiting     <= !cycle_end;
        end else begin
            code     <= code_next;
            gain     <= gain_next;
            gsel     <= 5'b00001 << gain_next;
            lock     <= lock_next;
            over     <= over_next;
            under    <= under_next;
            settling <= settling_next;
            missed   <= missed_next;

            if (cycle_end) begin
                waiting     <= 1'b0;
                cycle_count <= waiting ? 2'd0 : cycle_count + 2'd1;
            end
        end
    end

endmodule
