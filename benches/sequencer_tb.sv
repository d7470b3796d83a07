`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  N_WAIT     = 5;                 // reset cycles after the two synchroniser edges
    localparam real PERIOD     = 976.5625;          // 1.024 MHz
    localparam real DECIDE     = 2.0;               // comparator decision after the clk fall
    localparam real EDGE_CLEAR = 10.0;              // pd edges kept this far from either clk edge
    localparam real PD_MIN     = 2.0;               // shortest pd pulse of the datasheet
    localparam real SETTLE     = 5.0;               // outputs read this long after an event
    localparam int  RESET_CYCLES = 40;              // length of the reset test

    logic clk = 1'b0;
    logic pd;                                       // unknown until the supply ramp drives it high
    logic decision = 1'b0;
    wire  rst, rstb, bs, valid;

    sequencer dut (.clk, .pd, .decision, .rst, .rstb, .bs, .valid);

    int unsigned cycles = 50000;
    int          decision_seed = 1;
    int          pd_seed = 2;

    // CLOCK AND COMPARATOR
    // The comparator gives a new random decision shortly after every clk fall and holds it
    // until the next fall.
    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    logic window_decision = 1'b0;                   // decision of the last comparator window

    always @(negedge clk) begin
        #(DECIDE);
        decision = $random(decision_seed);
        window_decision = decision;
    end

    // REFERENCE MODEL
    // pd clears everything at once, at any length. After its release the sequencer counts rising
    // clk edges: two to synchronise pd, N_WAIT more in reset, and the edge after that retimes
    // the first decision taken after reset and raises valid. bs retimes the decision of the last
    // comparator window on every rising edge outside power-down.
    int   edges_since_release = -1;                // -1 in power-down
    logic model_bs = 1'b0;

    always @(posedge pd) begin
        edges_since_release = -1;
        model_bs = 1'b0;
    end

    always @(negedge pd) edges_since_release = 0;

    always @(posedge clk) begin
        if (pd === 1'b0) begin
            edges_since_release++;
            model_bs = window_decision;
        end
    end

    wire model_rst   = edges_since_release < 2 + N_WAIT;
    wire model_valid = edges_since_release >= 3 + N_WAIT;

    // CHECKER
    int   cycle = 0;
    int   mismatch_cycles = 0;
    int   reset_unknowns = 0;
    int   last_bad_cycle = -1;
    int   reported = 0;
    bit   checking = 1'b0;
    bit   in_reset_test = 1'b1;

    always @(posedge clk) cycle++;

    // Icarus reports $isunknown of a concatenation as 1 even when every bit is known, so
    // each output is tested on its own.
    function automatic bit known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic check(string where);
        logic differs;
        if (in_reset_test && !(known(rst) && known(rstb) && known(bs) && known(valid))) reset_unknowns++;
        differs = rst !== model_rst || rstb !== !model_rst || valid !== model_valid || bs !== model_bs;
        if (differs && cycle != last_bad_cycle) begin
            mismatch_cycles++;
            last_bad_cycle = cycle;
            if (reported < 10) begin
                reported++;
                $display("MISMATCH cycle %0d at %0.3f ns (%s): rst %b rstb %b bs %b valid %b, model rst %b bs %b valid %b",
                         cycle, $realtime, where, rst, rstb, bs, valid, model_rst, model_bs, model_valid);
            end
        end
    endtask

    always @(posedge clk) begin
        #(SETTLE) if (checking) check("after the rising edge");
    end

    always @(negedge clk) begin
        #(SETTLE) if (checking) check("after the falling edge");
    end

    always @(pd) begin
        #(SETTLE) if (checking) check("after a pd edge");
    end

    // STIMULUS
    int wakeups = 0;
    int glitches = 0;
    int stopped_waking = 0;
    int stopped_converting = 0;

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(pd_seed)) % 1000001) / 1.0e6;
    endfunction

    function automatic int pick(int low, int high);
        return low + $unsigned($random(pd_seed)) % (high - low + 1);
    endfunction

    task automatic count_interruption();
        if (edges_since_release >= 3 + N_WAIT) stopped_converting++;
        else if (edges_since_release >= 0) stopped_waking++;
    endtask

    // An instant after a rising edge, EDGE_CLEAR from both clk edges, so that no read 5 ns after a
    // clk edge lands within a flop delay of a pd edge
    function automatic bit clear(real instant);
        return instant >= EDGE_CLEAR && instant <= PERIOD - EDGE_CLEAR
            && (instant <= PERIOD / 2 - EDGE_CLEAR || instant >= PERIOD / 2 + EDGE_CLEAR);
    endfunction

    function automatic real clear_start(real width);
        real start;
        repeat (1000) begin
            start = uniform(EDGE_CLEAR, PERIOD - EDGE_CLEAR - width);
            if (clear(start) && clear(start + width)) return start;
        end
        $fatal(1, "no instant clear of the clk edges for a %0.3f ns pulse", width);
    endfunction

    // pd high for less than a cycle, with both edges between two rising clk edges
    task automatic glitch();
        real width = uniform(PD_MIN, PERIOD - 2 * EDGE_CLEAR - 1.0);
        @(posedge clk);
        #(clear_start(width));
        count_interruption();
        pd = 1'b1;
        #(width) pd = 1'b0;
        glitches++;
    endtask

    // pd high across one or more rising clk edges
    task automatic power_down(int edges);
        @(posedge clk);
        #(clear_start(0.0));
        count_interruption();
        pd = 1'b1;
        repeat (edges) @(posedge clk);
        #(clear_start(0.0)) pd = 1'b0;
    endtask

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("decision_seed=%d", decision_seed));
        void'($value$plusargs("pd_seed=%d", pd_seed));

        // RESET TEST
        // Every flop starts unknown. pd rises during the supply ramp and must clear every output
        // before the first clk edge, and the outputs must stay known through a whole wake-up.
        #0.5 pd = 1'b1;
        checking = 1'b1;
        repeat (8) @(posedge clk);
        #(clear_start(0.0)) pd = 1'b0;
        wakeups++;
        wait (cycle >= RESET_CYCLES);
        in_reset_test = 1'b0;

        // RANDOM WAKE-UPS
        // Each round powers down by a glitch or a longer pulse, then runs until pd cuts the next
        // wake-up short or lands well into the conversion.
        while (cycle < cycles) begin
            if (pick(0, 9) < 4) glitch();
            else power_down(pick(1, 20));
            wakeups++;
            case (pick(0, 9))
                0, 1, 2: repeat (pick(0, 2 + N_WAIT)) @(posedge clk);
                default: repeat (pick(3 + N_WAIT, 400)) @(posedge clk);
            endcase
        end
        repeat (2) @(posedge clk);
        #(SETTLE + 1.0);

        $display("SUMMARY cycles = %0d", cycle);
        $display("SUMMARY wakeups = %0d", wakeups);
        $display("SUMMARY glitches = %0d", glitches);
        $display("SUMMARY stopped_waking = %0d", stopped_waking);
        $display("SUMMARY stopped_converting = %0d", stopped_converting);
        $display("SUMMARY mismatch_cycles = %0d", mismatch_cycles);
        $display("SUMMARY reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
