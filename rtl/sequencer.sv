// Wake-up sequencer: holds the integrators in reset after power-down, a mode change or an overload, and flags the valid bits.
module sequencer #(
    parameter int N_WAIT = 5,       // reset cycles after the synchroniser or a mode change
    parameter int N_HOLD = 16,      // reset cycles after an overload
    parameter int N_RUN  = 32,      // equal decisions that mean overload
    parameter int N_WORD = 384      // cycles from the valid rise to the decimator's first flagged word
) (
    input  logic clk,
    input  logic pd,       // asynchronous, active high
    input  logic order3,   // asynchronous, 1 selects the third-order loop
    input  logic decision, // comparator latch output, valid from clk fall to the next clk fall
    output logic rst,      // integrator reset, high while waking
    output logic rstb,
    output logic bs,
    output logic valid,
    output logic mode3,    // registered mode, 1 = third order
    output logic overload
);

    // One counter serves both spans, which never overlap: the reset, which ends when it reaches
    // RELEASE, and then, while the overload flag is up, the wait for the decimator's first
    // flagged word, which ends at CLEAR.
    localparam int RELEASE    = N_HOLD - 1;
    localparam int WAKE_START = RELEASE - (N_WAIT - 1);
    localparam int CLEAR      = RELEASE + 1 + N_WORD;
    localparam int WIDTH      = $clog2(CLEAR + 1);
    localparam int RUN_WIDTH  = $clog2(N_RUN - 1);

    logic [1:0]           sync;
    logic [1:0]           mode_sync;
    logic [WIDTH-1:0]     count;
    logic [RUN_WIDTH-1:0] run;      // equal flagged decisions on bs, less one
    logic                 released;

    // SYNCHRONISERS
    // The order3 flops have no reset and keep sampling through pd, so that a mode set while
    // powered down is in place when pd is released.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    end

    always_ff @(posedge clk) mode_sync <= {mode_sync[0], order3};

    // RESTARTS
    wire change = sync[1] && mode_sync[1] != mode3;
    wire same   = decision == bs;
    wire trip   = mode3 && valid && same && run == RUN_WIDTH'(N_RUN - 2);

    // RESET AND WORD COUNTER
    // rst falls on a rising clk edge, a few ns before phi1 rises, so the first sample sees
    // every integrator at zero. A mode change during a reset leaves at least N_WAIT edges of it.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            released <= 1'b0;
            mode3    <= 1'b0;
            overload <= 1'b0;
        end else begin
            mode3 <= mode_sync[1];
            if (trip || change) released <= 1'b0;
            else if (sync[1] && count == WIDTH'(RELEASE)) released <= 1'b1;

            if (trip) overload <= 1'b1;
            else if (count == WIDTH'(CLEAR)) overload <= 1'b0;
        end
    end

    // The counters take their start values on the clock while pd passes the synchroniser, and
    // the run restarts while valid is low, so neither needs a reset.
    always_ff @(posedge clk) begin
        if (!sync[1])
            count <= WIDTH'(WAKE_START);
        else if (trip)
            count <= '0;
        else if (change)
            count <= count >= WIDTH'(WAKE_START) ? WIDTH'(WAKE_START) : count + 1'b1;
        else if (!released || overload)
            count <= count + 1'b1;
    end

    always_ff @(posedge clk) run <= mode3 && valid && same ? run + 1'b1 : '0;

    assign rst  = !released;
    assign rstb = released;

    // BITSTREAM RETIMING
    // The first decision after a release is taken at the next clk fall and retimed here one
    // rising edge later, together with valid.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            bs    <= 1'b0;
            valid <= 1'b0;
        end else begin
            bs    <= decision;
            valid <= released && !trip && !change;
        end
    end

endmodule
