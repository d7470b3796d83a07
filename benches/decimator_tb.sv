`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD     = 976.5625;          // 1.024 MHz
    localparam real DRIVE      = 3.0;               // bs and valid change this long after a rising edge
    localparam real EARLY_READ = 6.0;               // outputs read this long after a rising edge
    localparam real LATE_READ  = 400.0;             // and again this long after it
    localparam real FALL_READ  = 2.0;               // and this long after an asynchronous valid fall
    localparam int  LIMIT      = 1 << 20;           // longest stimulus in cycles
    localparam logic [21:0] DATA_MAX = 22'h1fffff;
    localparam logic [21:0] DATA_MIN = 22'h200000;

    logic       clk = 1'b0;
    logic       bs = 1'b0;
    logic       valid = 1'b0;                       // low from time 0, with every flop unknown
    wire [21:0] data;
    wire        drdy, data_valid;

    decimator dut (.clk, .bs, .valid, .data, .drdy, .data_valid);

    // STIMULUS AND MODEL
    // Line n of stimulus.hex is {fall, valid, bs} as sampled by rising edge n. A nonzero fall
    // (in ps) drops valid and bs asynchronously that long after edge n - 1 instead of at the
    // usual instant. Line n of expected.hex is {data_valid, drdy, data} of the model at the late
    // read and then at the early read after edge n.
    logic [21:0] stimulus [LIMIT];
    logic [47:0] expected [LIMIT];
    int          cycles = 0;
    string       folder = ".";

    // CLOCK
    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // CHECKER
    int words = 0;
    int flagged_words = 0;
    int words_of_ones = 0;
    int words_of_zeros = 0;
    int valid_drops = 0;
    int pd_drops = 0;
    int mismatched_words = 0;
    int mismatched_drdy_cycles = 0;
    int mismatched_held_cycles = 0;
    int unknown_reads = 0;
    int reported = 0;

    int cycle = -1;                                 // last rising edge
    bit drdy_differs, word_differs, held_differs;   // at some read of this cycle

    function automatic bit known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic report(string what, logic [23:0] model, string where);
        if (reported < 10) begin
            reported++;
            $display("%s cycle %0d at %0.3f ns (%s): drdy %b data %h data_valid %b, model drdy %b data %h data_valid %b",
                     what, cycle, $realtime, where, drdy, data, data_valid, model[22], model[21:0], model[23]);
        end
    endtask

    // A word is a read at which the model has drdy. Reads between words check the held data and
    // flag, which must also be zero while valid is low.
    task automatic read(logic [23:0] model, string where);
        logic [21:0] model_data = model[21:0];
        logic        model_drdy = model[22];
        logic        model_flag = model[23];
        if (!(known(drdy) && known(data_valid) && known(^data))) begin
            unknown_reads++;
            report("UNKNOWN", model, where);
        end
        if (drdy !== model_drdy) begin
            drdy_differs = 1'b1;
            report("DRDY MISMATCH", model, where);
        end else if (data !== model_data || data_valid !== model_flag) begin
            if (model_drdy) word_differs = 1'b1;
            else held_differs = 1'b1;
            report(model_drdy ? "WORD MISMATCH" : "HELD MISMATCH", model, where);
        end
    endtask

    task automatic close_cycle();
        mismatched_drdy_cycles += drdy_differs;
        mismatched_words += word_differs;
        mismatched_held_cycles += held_differs;
        {drdy_differs, word_differs, held_differs} = '0;
    endtask

    always @(posedge clk) begin
        close_cycle();
        cycle++;
    end

    always @(posedge clk) begin
        #(EARLY_READ);
        if (cycle < cycles) begin
            read(expected[cycle][23:0], "early read");
            if (drdy === 1'b1) words++;
            if (drdy === 1'b1 && data_valid === 1'b1) flagged_words++;
            if (expected[cycle][23:22] == 2'b11 && expected[cycle][21:0] == DATA_MAX) words_of_ones++;
            if (expected[cycle][23:22] == 2'b11 && expected[cycle][21:0] == DATA_MIN) words_of_zeros++;
        end
    end

    always @(posedge clk) begin
        #(LATE_READ);
        if (cycle < cycles) read(expected[cycle][47:24], "late read");
    end

    // DRIVER
    // Inputs change a few ns after each rising edge, as the sequencer's do, except at an
    // asynchronous fall, which takes the place of that cycle's change.
    task automatic drive(int n);
        logic [19:0] fall = stimulus[n][21:2];
        if (fall == 0) begin
            #(DRIVE);
            if (valid && !stimulus[n][1]) valid_drops++;
            {valid, bs} = stimulus[n][1:0];
        end else begin
            #(fall / 1000.0);
            {valid, bs} = 2'b00;
            pd_drops++;
            #(FALL_READ) read('0, "after an asynchronous fall");
        end
    endtask

    function automatic bit loaded();
        if (cycles < 1 || cycles >= LIMIT) return 1'b0;
        for (int n = 0; n < cycles; n++)
            if (!known(^stimulus[n]) || !known(^expected[n])) return 1'b0;
        return !known(^stimulus[cycles]) && !known(^expected[cycles]);
    endfunction

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("folder=%s", folder));
        $readmemh({folder, "/stimulus.hex"}, stimulus);
        $readmemh({folder, "/expected.hex"}, expected);
        if (!loaded()) begin
            $display("ERROR: %s does not hold %0d cycles of stimulus and model", folder, cycles);
            $finish;
        end
        if (stimulus[0] !== 22'b0) begin
            $display("ERROR: the stimulus does not start with valid low");
            $finish;
        end

        // RESET TEST
        // Every flop starts unknown and valid is low from time 0, so the outputs must read zero
        // before the first edge and stay known throughout.
        #(FALL_READ) read('0, "before the first edge");
        #(PERIOD / 4) read('0, "before the first edge");

        for (int n = 1; n < cycles; n++) begin
            @(posedge clk);
            drive(n);
        end
        @(posedge clk);
        #(LATE_READ + 1.0);
        close_cycle();

        $display("SUMMARY cycles = %0d", cycle + 1);
        $display("SUMMARY words = %0d", words);
        $display("SUMMARY flagged_words = %0d", flagged_words);
        $display("SUMMARY words_of_ones = %0d", words_of_ones);
        $display("SUMMARY words_of_zeros = %0d", words_of_zeros);
        $display("SUMMARY valid_drops = %0d", valid_drops);
        $display("SUMMARY pd_drops = %0d", pd_drops);
        $display("SUMMARY mismatched_words = %0d", mismatched_words);
        $display("SUMMARY mismatched_drdy_cycles = %0d", mismatched_drdy_cycles);
        $display("SUMMARY mismatched_held_cycles = %0d", mismatched_held_cycles);
        $display("SUMMARY unknown_reads = %0d", unknown_reads);
        $finish;
    end

endmodule
