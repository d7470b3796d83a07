`timescale 1ns / 1ps

module converter_tb;

    localparam real PERIOD = 976.5625;              // 1.024 MHz
    localparam real DRIVE  = 3.0;                   // bs and valid change this long after a rising edge
    localparam real READ   = 6.0;                   // outputs read this long after a rising edge
    localparam int  LIMIT  = 1 << 16;

    logic       clk = 1'b0;
    logic       bs = 1'b0;
    logic       valid = 1'b0;
    wire [21:0] data;
    wire        drdy, data_valid;

    decimator dut (.clk, .bs, .valid, .data, .drdy, .data_valid);

    // Line n of edges.txt holds valid and bs as the transistor circuit presented them to rising
    // clk edge n.
    logic [1:0] edges [LIMIT];
    int         cycles = 0;
    string      path = "edges.txt";

    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("edges=%s", path));
        if (cycles < 1 || cycles > LIMIT) $fatal(1, "cycles must lie in 1 to %0d", LIMIT);
        foreach (edges[n]) edges[n] = 2'bxx;
        $readmemb(path, edges, 0, cycles - 1);

        // Each edge samples what the run presented to it, set up before the edge.
        for (int n = 0; n < cycles; n++) begin
            if ($isunknown(edges[n])) $fatal(1, "line %0d of %s is missing or not binary", n, path);
            {valid, bs} = edges[n];
            @(posedge clk);
            #(READ);
            if (drdy === 1'b1) $display("WORD %0d %0d %0d", n, $signed(data), data_valid);
            else if (drdy !== 1'b0) $display("UNKNOWN %0d", n);
            #(PERIOD - READ - DRIVE);
        end
        $display("SUMMARY cycles = %0d", cycles);
        $finish;
    end

endmodule
