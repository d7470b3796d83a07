// Wake-up sequencer: holds the integrators in reset after power-down, a mode change or an overload, and flags the valid bits.
module sequencer #(
    parameter int N_WAIT = 5,       // reset cycles after the synchroniser or a mode change
    parameter int N_HOLD = 16,      // reset cycles after an overload
    parameter int N_RUN  = 32       // equal decisions that mean overload
) (
    input  logic clk,
    input  logic pd,       // asynchronous, active high
    input  logic order3,   // asynchronous, 1 selects the third-order loop
    input  logic decision, // comparator latch output, valid from clk fall to the next clk fall
    input  logic word,     // the decimator's data_valid
    output logic rst,      // integrator reset, high while waking
    output logic rstb,
    output logic bs,
    output logic valid,
    output logic mode3,    // registered mode, 1 = third order
    output logic overload
);

    localparam int RELEASE    = N_HOLD - 1;
    localparam int WAKE_START = RELEASE - (N_WAIT - 1);
    localparam int WIDTH      = $clog2(N_RUN);

    logic [1:0]       sync;
    logic             order_sampled;
    logic [WIDTH-1:0] count;
    logic             released;

    // SYNCHRONISERS
    // mode3 is the second stage of the order3 synchroniser. The first stage has no reset and
    // keeps sampling through pd, so that a mode set while powered down is in place at the release.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    end

    always_ff @(posedge clk) order_sampled <= order3;

    // RESTARTS
    // A mode change is seen between the synchroniser's stages. The restart it causes is taken a
    // whole clk period after the first stage sampled order3, which leaves that stage as long to
    // settle as a second flop would.
    wire change = sync[1] && order_sampled != mode3;
    wire same   = decision == bs;
    wire trip   = mode3 && valid && same && count == WIDTH'(N_RUN - 2);

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            released <= 1'b0;
            mode3    <= 1'b0;
            overload <= 1'b0;
        end else begin
            mode3 <= order_sampled;
            if (trip || change) released <= 1'b0;
            else if (sync[1] && count == WIDTH'(RELEASE)) released <= 1'b1;

            if (trip) overload <= 1'b1;
            else if (word) overload <= 1'b0;
        end
    end

    // RESET AND RUN COUNTER
    // While the loop is held it counts the reset, and rst falls on a rising clk edge a few ns
    // before phi1 rises, so the first sample sees every integrator at zero. While the loop runs it
    // counts the equal flagged decisions in third-order mode, less one. It takes its start value
    // on the clock while pd passes the synchroniser, so it needs no reset.
    always_ff @(posedge clk) begin
        if (!sync[1])
            count <= WIDTH'(WAKE_START);
        else if (trip)
            count <= '0;
        else if (change)
            count <= released || count >= WIDTH'(WAKE_START) ? WIDTH'(WAKE_START) : count + 1'b1;
        else if (!released)
            count <= count + 1'b1;
        else
            count <= mode3 && valid && same ? count + 1'b1 : '0;
    end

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
