// Sinc3 decimator by 32 that turns the modulator's bitstream into 16-bit words.
module decim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [15:0] dout,
    output logic        dvalid
);

    localparam int WIDTH = 17;              // 2 input bits + 3 * log2(32)
    localparam logic [4:0] LAST = 5'd31;    // decimation by 32

    logic [1:0]       reset_sync;
    logic             reset_n;
    logic [4:0]       count;
    logic             tick;
    logic [WIDTH-1:0] sample;
    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    // RESET SYNCHRONISER
    // rst_n clears every register at once, and its release reaches them two clock edges later,
    // so a release close to an edge cannot leave part of the state out of reset.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // INTEGRATORS AT 5.12 MHZ
    assign sample = bs ? WIDTH'(1) : {WIDTH{1'b1}};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end

    // DECIMATION COUNT
    assign tick = count == LAST;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) count <= '0;
        else          count <= tick ? '0 : count + 5'd1;

    // DIFFERENTIATORS AT 160 KHZ
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
        end else if (tick) begin
            delay1 <= integ3;
            delay2 <= comb1;
            delay3 <= comb2;
        end

    // SATURATED OUTPUT
    // The word spans -32768 to +32768, so only full scale (bit 16 differs from bit 15) overflows.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dout   <= '0;
            dvalid <= 1'b0;
        end else begin
            dvalid <= tick;
            if (tick)
                dout <= comb3[16] == comb3[15] ? comb3[15:0] : {comb3[16], {15{~comb3[16]}}};
        end

endmodule
