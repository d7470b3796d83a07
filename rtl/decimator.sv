// Sinc3 decimator by 128 from the retimed bitstream to 22-bit monitor words.
module decimator (
    input  logic        clk,
    input  logic        bs,         // 1 counts +1, 0 counts -1
    input  logic        valid,      // low in power-down and while the loop is held in reset
    output logic [21:0] data,
    output logic        drdy,
    output logic        data_valid
);

    localparam int WIDTH = 23;                      // holds +-2^21
    localparam int RATIO = 128;
    localparam logic [1:0] FLAGGED_WORD = 2'd3;     // first word whose whole window follows valid

    logic [WIDTH-1:0]         integrator1, integrator2, integrator3;
    logic [WIDTH-1:0]         delay1, delay2, delay3;
    logic [$clog2(RATIO)-1:0] phase;
    logic [1:0]               words;                // words since valid rose, up to FLAGGED_WORD
    logic [21:0]              word;
    logic                     ready;

    // INTEGRATORS AT fs
    // Each adds the registered output of the one before, so that no carry ripples through
    // more than one adder in a cycle. The third word still starts after the first valid bit.
    wire [WIDTH-1:0] sum1 = integrator1 + (bs ? WIDTH'(1) : '1);
    wire [WIDTH-1:0] sum2 = integrator2 + integrator1;
    wire [WIDTH-1:0] sum3 = integrator3 + integrator2;

    // DIFFERENTIATORS AT fs / 128
    // Their input is held at zero between words, so that their adders switch twice a word
    // rather than on every clock.
    wire             last = phase == RATIO - 1;
    wire [WIDTH-1:0] sample = sum3 & {WIDTH{last}};
    wire [WIDTH-1:0] difference1 = sample - delay1;
    wire [WIDTH-1:0] difference2 = difference1 - delay2;
    wire [WIDTH-1:0] difference3 = difference2 - delay3;

    // SATURATION
    // The window sum lies within +-2^21, so +2^21 is the only value that 22 bits cannot hold.
    wire        overflow  = difference3[21] && !difference3[22];
    wire [21:0] next_word = {difference3[22], difference3[20:0] | {21{overflow}}};

    // REGISTERS
    always_ff @(posedge clk) begin
        if (!valid) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase       <= '0;
            ready       <= 1'b0;
        end else begin
            integrator1 <= sum1;
            integrator2 <= sum2;
            integrator3 <= sum3;
            phase       <= phase + 1'b1;
            ready       <= last;
        end
    end

    // The clear is folded into the data of these registers rather than written as an if on
    // valid, so that Yosys maps them onto enable flops. The other form costs a mux a bit.
    wire load = last || !valid;

    always_ff @(posedge clk) begin
        if (load) begin
            delay1 <= sample & {WIDTH{valid}};
            delay2 <= difference1 & {WIDTH{valid}};
            delay3 <= difference2 & {WIDTH{valid}};
            word   <= next_word & {22{valid}};
            words  <= valid ? words + (words != FLAGGED_WORD) : '0;
        end
    end

    // OUTPUTS
    // Gated by the live valid, so that they are zero as soon as valid falls, even with
    // every flop still unknown.
    assign data       = word & {22{valid}};
    assign drdy       = ready && valid;
    assign data_valid = words == FLAGGED_WORD && valid;

endmodule
