`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  N_WAIT     = 5;                 // reset cycles after the synchroniser or a mode change
    localparam int  N_HOLD     = 16;                // reset cycles after an overload
    localparam int  N_RUN      = 32;                // equal decisions that mean overload
    localparam int  N_WORD     = 385;               // edges from the valid rise to the first that samples data_valid high
    localparam real PERIOD     = 976.5625;          // 1.024 MHz
    localparam real DECIDE     = 2.0;               // comparator decision after the clk fall
    localparam real EDGE_CLEAR = 10.0;              // pd and order3 edges kept this far from either clk edge
    localparam real PD_MIN     = 2.0;               // shortest pd pulse of the datasheet
    localparam real SETTLE     = 5.0;               // outputs read this long after an event
    localparam int  RESET_CYCLES = 40;              // length of the reset test

    // INPUT LEVELS
    // Every level of the grid in both modes, and full scale, at which the loop repeats one
    // decision for ever: an overload on the 32nd in third-order mode, and never one in
    // second-order mode
    localparam int  GRID       = 37;                // -0.9 to 0.9 FS
    localparam int  LEVELS     = GRID + 2;          // and -1 and +1 FS
    localparam int  PAIRS      = 2 * LEVELS;

    logic clk = 1'b0;
    logic pd;                                       // unknown until the supply ramp drives it high
    logic order3 = 1'b0;
    logic decision = 1'b0;
    wire  rst, rstb, bs, valid, mode3, overload, word;

    sequencer dut (.clk, .pd, .order3, .decision, .word, .rst, .rstb, .bs, .valid, .mode3, .overload);

    // The decimator's data_valid clears the overload flag, as in the macro.
    decimator words (.clk, .bs, .valid, .data(), .drdy(), .data_valid(word));

    int unsigned cycles = 50000;
    int          input_seed = 1;
    int          pd_seed = 2;
    bit          trace = 1'b0;

    // CLOCK
    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // LOOP
    // The ideal loop of the mode that the sequencer selects, in units of full scale, decides
    // shortly after every clk fall and holds the decision until the next fall. Its integrators
    // stay at zero while rst is high.
    real  x = 0.0;                                  // loop input, set by the stimulus
    real  v1 = 0.0, v2 = 0.0, v3 = 0.0;
    logic window_decision = 1'b0;                   // decision of the last comparator window

    always @(negedge clk) begin
        real y, sum, next1, next2, next3;
        bit  held, third;
        #(DECIDE);
        held = rst !== 1'b0;
        third = mode3 === 1'b1;
        if (held) begin
            v1 = 0.0;
            v2 = 0.0;
            v3 = 0.0;
        end
        if (third) sum = 2.0 * x + 7.0 * v1 + 9.0 * v2 + 5.0 * v3;
        else       sum = x + 8.0 * v1 + 16.0 * v2;
        y = sum >= 0.0 ? 1.0 : -1.0;
        if (!held) begin
            next1 = v1 + 0.25 * (x - y);
            next2 = v2 + 0.25 * v1;
            next3 = third ? v3 + 0.25 * v2 : 0.0;
            v1 = next1;
            v2 = next2;
            v3 = next3;
        end
        decision = y > 0.0;
        window_decision = decision;
        if (trace) $display("TRACE %0d %0d %h %0d", held, third, $realtobits(x), decision);
    end

    // REFERENCE MODEL
    // pd clears everything at once, at any length. Edges are counted from its release: two
    // synchronise it, and rst falls N_WAIT edges later. order3 reaches the mode one rising edge
    // after it is sampled. Once pd is synchronised, a new mode restarts the loop: rst rises and
    // valid falls on that edge, and rst falls N_WAIT edges later, or stays for the reset already
    // under way if that ends later. The 32nd equal decision in a row taken with the loop released
    // in third-order mode, the 31 before it all flagged, is an overload: rst rises and valid falls
    // on the edge that retimes it, and rst falls N_HOLD edges later. valid rises on the edge after
    // rst falls. The overload flag rises with the overload and falls on the rising edge after the
    // one on which the decimator raises data_valid, N_WORD edges after valid rose with valid high
    // throughout.
    int          edges = -1;                        // rising edges since pd fell, -1 in power-down
    int          release_edge = 2 + N_WAIT;         // the edge on which rst falls
    int          flagged_edges = 0;                 // edges in a row that left valid high
    logic [1:0]  order3_history;                    // order3 at the last two rising edges
    logic [N_RUN-2:0] flag_history = '0;            // valid after each of the last 31 edges
    logic [N_RUN-2:0] decision_history = '0;        // bs after each of them
    logic        model_rst = 1'b1;
    logic        model_bs = 1'b0;
    logic        model_valid = 1'b0;
    logic        model_mode3 = 1'b0;
    logic        model_overload = 1'b0;

    // COVERAGE
    int overloads = 0;
    int recoveries = 0;
    int overloads_cleared_by_pd = 0;
    int changes_converting = 0;
    int changes_in_reset = 0;
    int changes_powered_down = 0;
    int second_order_runs = 0;                      // edges in second-order mode that end 32 equal flagged decisions
    int level = -1;                                 // index of the DC input level, -1 for other inputs
    int flagged_at [2][LEVELS];

    always @(posedge pd) begin
        if (model_overload) overloads_cleared_by_pd++;
        edges = -1;
        release_edge = 2 + N_WAIT;
        flagged_edges = 0;
        flag_history = '0;
        {model_rst, model_bs, model_valid, model_mode3, model_overload} = 5'b10000;
    end

    always @(negedge pd) edges = 0;

    always @(posedge clk) begin
        logic synced, trip, change, released, word, run, recovered;
        synced = order3_history[0];
        order3_history = {order3_history[0], order3};
        if (pd === 1'b0) begin
            edges++;
            released = edges > release_edge;
            run = &flag_history && decision_history == {(N_RUN - 1){window_decision}};
            trip = model_mode3 && run;
            change = edges >= 3 && synced != model_mode3;
            word = flagged_edges == N_WORD;
            recovered = word && !trip && model_overload;

            second_order_runs += !model_mode3 && run;
            if (trip) release_edge = edges + N_HOLD;
            else if (change) release_edge = release_edge > edges + N_WAIT ? release_edge : edges + N_WAIT;
            if (trip) model_overload = 1'b1;
            else if (word) model_overload = 1'b0;
            model_mode3 = synced;
            model_bs = window_decision;
            model_rst = edges < release_edge;
            model_valid = edges > release_edge;

            overloads += trip;
            recoveries += recovered;
            if (change && released) changes_converting++;
            else if (change) changes_in_reset++;

            flagged_edges = model_valid ? flagged_edges + 1 : 0;
            flag_history = {flag_history[N_RUN-3:0], model_valid};
            decision_history = {decision_history[N_RUN-3:0], model_bs};
            if (model_valid && level >= 0) flagged_at[model_mode3][level]++;
        end
    end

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
        if (in_reset_test && !(known(rst) && known(rstb) && known(bs) && known(valid) && known(mode3) && known(overload)))
            reset_unknowns++;
        differs = rst !== model_rst || rstb !== !model_rst || valid !== model_valid || bs !== model_bs
               || mode3 !== model_mode3 || overload !== model_overload;
        if (differs && cycle != last_bad_cycle) begin
            mismatch_cycles++;
            last_bad_cycle = cycle;
            if (reported < 10) begin
                reported++;
                $display("MISMATCH cycle %0d at %0.3f ns (%s): rst %b rstb %b bs %b valid %b mode3 %b overload %b, model rst %b bs %b valid %b mode3 %b overload %b",
                         cycle, $realtime, where, rst, rstb, bs, valid, mode3, overload,
                         model_rst, model_bs, model_valid, model_mode3, model_overload);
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
    int crossings = 0;
    int deck [PAIRS];
    int dealt = PAIRS;

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(pd_seed)) % 1000001) / 1.0e6;
    endfunction

    function automatic int pick(int low, int high);
        return low + $unsigned($random(pd_seed)) % (high - low + 1);
    endfunction

    // The inputs' own draws, so that the two seeds vary the inputs and the power-down schedule
    // apart
    function automatic real input_uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(input_seed)) % 1000001) / 1.0e6;
    endfunction

    function automatic int input_pick(int low, int high);
        return low + $unsigned($random(input_seed)) % (high - low + 1);
    endfunction

    function automatic real level_fs(int index);
        if (index == GRID) return -1.0;
        if (index == GRID + 1) return 1.0;
        return (index - GRID / 2) / 20.0;
    endfunction

    task automatic count_interruption();
        if (model_valid) stopped_converting++;
        else if (edges >= 0) stopped_waking++;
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

    // pd high across one or more rising clk edges, with order3 set to the given mode as pd rises
    task automatic power_down(int edges, logic mode);
        @(posedge clk);
        #(clear_start(0.0));
        count_interruption();
        pd = 1'b1;
        if (order3 != mode) changes_powered_down++;
        order3 = mode;
        repeat (edges) @(posedge clk);
        #(clear_start(0.0)) pd = 1'b0;
    endtask

    task automatic toggle_order3();
        @(posedge clk);
        #(clear_start(0.0)) order3 = !order3;
    endtask

    // The next (mode, level) pair of a shuffled deck that holds each pair once. A pair that a
    // round left short of 31 flagged decisions, by a mode change or pd, is dealt again first.
    int missed [PAIRS];
    int misses = 0;

    task automatic deal(output logic mode, output int index);
        int pair;
        if (misses > 0) begin
            pair = missed[--misses];
            mode = pair < LEVELS;
            index = pair % LEVELS;
            return;
        end
        if (dealt == PAIRS) begin
            for (int n = 0; n < PAIRS; n++) deck[n] = n;
            for (int n = PAIRS - 1; n > 0; n--) begin
                int other = input_pick(0, n);
                {deck[n], deck[other]} = {deck[other], deck[n]};
            end
            dealt = 0;
        end
        pair = deck[dealt++];
        mode = pair < LEVELS;
        index = pair % LEVELS;
    endtask

    // A DC level held for a stretch, with order3 changed now and then during the wake-up or
    // later
    task automatic hold_level(int length);
        int toggle_at = pick(0, 2) != 0 ? -1 : pick(0, 1) ? pick(0, N_WAIT) : pick(0, length);
        for (int n = 0; n < length; n++) begin
            if (n == toggle_at) toggle_order3();
            else @(posedge clk);
        end
    endtask

    // Beyond +-0.75 FS and back: a slow sine or a step out of the range and back into it
    task automatic excursion(int length);
        real amplitude = input_uniform(0.8, 0.9);
        real period = input_pick(1500, 4000);
        real phase = input_uniform(0.0, 1.0);
        level = -1;
        crossings++;
        if (input_pick(0, 1)) begin
            for (int n = 0; n < length; n++) begin
                @(posedge clk);
                x = amplitude * $sin(2.0 * 3.14159265358979 * (n / period + phase));
            end
        end else begin
            @(posedge clk);
            x = input_pick(0, 1) ? 0.9 : -0.9;
            repeat (input_pick(50, 400)) @(posedge clk);
            x = input_uniform(-0.7, 0.7);
            repeat (length) @(posedge clk);
        end
    endtask

    initial begin
        logic mode;
        int   index, kind;

        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("input_seed=%d", input_seed));
        void'($value$plusargs("pd_seed=%d", pd_seed));
        trace = $test$plusargs("trace");
        for (int n = 0; n < 2; n++)
            for (int index = 0; index < LEVELS; index++) flagged_at[n][index] = 0;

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
        // Each round powers down by a glitch or a longer pulse, which sets the round's mode, and
        // then runs until pd cuts the next wake-up short or lands well into the conversion. A
        // round at a DC level takes its mode and level from the deck, so glitches, which keep
        // the mode, come only where it matches.
        while (cycle < cycles) begin
            kind = pick(0, 19);
            if (kind >= 7) deal(mode, index);
            else mode = kind >= 4 ? pick(0, 4) != 0 : pick(0, 1);
            if (order3 == mode && pick(0, 9) < 6) glitch();
            else power_down(pick(1, 20), mode);
            wakeups++;
            case (kind)
                0, 1, 2, 3: repeat (pick(0, 2 + N_WAIT)) @(posedge clk);
                4, 5, 6: excursion(pick(600, 2000));
                default: begin
                    level = index;
                    x = level_fs(index);
                    hold_level(pick(40, 400));
                    if (flagged_at[mode][index] < N_RUN - 1 && misses < PAIRS)
                        missed[misses++] = mode ? index : LEVELS + index;
                end
            endcase
        end
        repeat (2) @(posedge clk);
        #(SETTLE + 1.0);

        $display("SUMMARY cycles = %0d", cycle);
        $display("SUMMARY wakeups = %0d", wakeups);
        $display("SUMMARY glitches = %0d", glitches);
        $display("SUMMARY stopped_waking = %0d", stopped_waking);
        $display("SUMMARY stopped_converting = %0d", stopped_converting);
        $display("SUMMARY crossings = %0d", crossings);
        $display("SUMMARY overloads = %0d", overloads);
        $display("SUMMARY recoveries = %0d", recoveries);
        $display("SUMMARY overloads_cleared_by_pd = %0d", overloads_cleared_by_pd);
        $display("SUMMARY changes_converting = %0d", changes_converting);
        $display("SUMMARY changes_in_reset = %0d", changes_in_reset);
        $display("SUMMARY changes_powered_down = %0d", changes_powered_down);
        $display("SUMMARY second_order_runs = %0d", second_order_runs);
        $display("SUMMARY levels_converted = %0d", levels_converted());
        $display("SUMMARY mismatch_cycles = %0d", mismatch_cycles);
        $display("SUMMARY reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // (mode, level) pairs with at least 31 flagged decisions, as many as an overload leaves
    function automatic int levels_converted();
        int count = 0;
        for (int index = 0; index < LEVELS; index++)
            count += (flagged_at[0][index] >= N_RUN - 1) + (flagged_at[1][index] >= N_RUN - 1);
        return count;
    endfunction

endmodule
