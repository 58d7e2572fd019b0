`timescale 1ns / 1ps

module decim_reset_tb;

    localparam real PERIOD = 195.3125;
    localparam int  AFTER  = 400;          // edges watched from reset, past the first words

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bs = 1'b0;
    logic [15:0] dout;
    logic        dvalid;

    decim dut (.clk, .rst_n, .bs, .dout, .dvalid);

    always #(PERIOD / 2) clk = ~clk;

    int          unknowns = 0;
    int          differs = 0;
    int          seed = 7;
    logic [16:0] first_run[AFTER];

    // Reset from the present state, then count unknown output bits at every edge; the
    // second run must repeat the first, because both see the same bits after reset.
    task automatic reset_and_watch(input bit compare);
        int bit_seed = 11;
        @(negedge clk);
        #40 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #50 rst_n = 1'b1;
        for (int n = 0; n < AFTER; n++) begin
            @(negedge clk);
            #30 bs = 1'($random(bit_seed));
            @(posedge clk);
            #1;
            for (int b = 0; b < 16; b++) if ($isunknown(dout[b])) unknowns++;
            if ($isunknown(dvalid)) unknowns++;
            if (compare) begin
                if ({dvalid, dout} !== first_run[n]) differs++;
            end else begin
                first_run[n] = {dvalid, dout};
            end
        end
    endtask

    initial begin
        // Unknown power-up state, with BS moving.
        repeat (5) begin
            @(negedge clk);
            #30 bs = 1'($random(seed));
        end
        reset_and_watch(1'b0);

        // Random state in every register, then a few edges to spread it.
        dut.reset_sync = 2'($random(seed));
        dut.count      = 5'($random(seed));
        dut.integ1     = 17'($random(seed));
        dut.integ2     = 17'($random(seed));
        dut.integ3     = 17'($random(seed));
        dut.delay1     = 17'($random(seed));
        dut.delay2     = 17'($random(seed));
        dut.delay3     = 17'($random(seed));
        dut.dout       = 16'($random(seed));
        dut.dvalid     = 1'($random(seed));
        repeat (37) begin
            @(negedge clk);
            #30 bs = 1'($random(seed));
        end
        reset_and_watch(1'b1);

        $display("unknowns = %0d", unknowns);
        $display("differs = %0d", differs);
        $finish;
    end

endmodule
