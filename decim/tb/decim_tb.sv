`timescale 1ns / 1ps

module decim_tb;

    localparam real PERIOD       = 195.3125;
    localparam real BS_DELAY     = 30.0;   // BS valid after the falling edge of CLK
    localparam int  TAPS         = 94;
    localparam int  RATIO        = 32;
    localparam int  RESET_EDGES  = 2;      // edges after rst_n rises whose bits the design drops
    localparam int  LATENCY      = 3;      // edges from a window's last bit to its dvalid
    localparam int  FIRST_WORD   = 33;     // edge of the first word after rst_n rises

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        bs = 1'b0;
    logic [15:0] dout;
    logic        dvalid;

    decim dut (.clk, .rst_n, .bs, .dout, .dvalid);

    always #(PERIOD / 2) clk = ~clk;

    // SINC3 WEIGHTS
    // The coefficients of (1 + z^-1 + ... + z^-31)^3, by convolution.
    int weight[TAPS];

    initial begin
        int twice[2 * RATIO - 1];
        foreach (twice[i]) twice[i] = 0;
        foreach (weight[i]) weight[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++) twice[i + j] += 1;
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++) weight[i + j] += twice[i];
    end

    // REFERENCE AND CHECKS
    int    bits[$];
    int    edge_count = 0;
    int    failures = 0;
    int    words = 0;
    int    reported = 0;
    int    words_fd = 0;
    bit    started = 1'b0;                 // checks begin at the first reset
    string segment = "start";

    function automatic int reference(int last);
        int sum = 0;
        for (int j = 0; j < TAPS; j++)
            if (last - j >= 0) sum += weight[j] * bits[last - j];
        if (sum > 32767) sum = 32767;
        if (sum < -32768) sum = -32768;
        return sum;
    endfunction

    task automatic fail(string what);
        failures++;
        if (reported < 20) begin
            $display("FAIL %s, edge %0d after reset: %s", segment, edge_count, what);
            reported++;
        end
    endtask

    // One clock cycle: BS moves 30 ns after the falling edge, and the outputs are read 1 ns
    // after the rising edge that samples it.
    task automatic cycle(input logic bit_value);
        bit due;
        int expected;
        @(negedge clk);
        #(BS_DELAY) bs = bit_value;
        @(posedge clk);
        #1;
        if (!started) return;

        if (!rst_n) begin
            if (dvalid !== 1'b0 || dout !== 16'd0) fail("outputs not cleared in reset");
            return;
        end

        bits.push_back(edge_count < RESET_EDGES ? 0 : (bit_value ? 1 : -1));
        due = edge_count >= FIRST_WORD && (edge_count - FIRST_WORD) % RATIO == 0;

        if ($isunknown(dvalid)) begin
            fail("dvalid unknown");
        end else if (dvalid) begin
            words++;
            expected = reference(edge_count - LATENCY);
            if (!due)
                fail("word out of phase");
            else if ($isunknown(dout))
                fail($sformatf("dout unknown (%b)", dout));
            else if ($signed(dout) != expected)
                fail($sformatf("dout %0d, reference %0d", $signed(dout), expected));
            if (words_fd != 0)
                $fdisplay(words_fd, "%s %0d %0d %0d", segment, edge_count, $signed(dout), expected);
        end else if (due) begin
            fail("word missing");
        end
        edge_count++;
    endtask

    // Reset asserted 40 ns and released 50 ns after a falling edge, both asynchronous to the
    // rising edge that the design uses. Called just after a rising edge, as cycle() returns.
    task automatic reset_pulse(input int edges);
        #(PERIOD / 2 - 1 + 40) rst_n = 1'b0;
        started = 1'b1;
        bits.delete();
        edge_count = 0;
        repeat (edges) cycle(bs);
        fork
            #(PERIOD / 2 - 1 + 50) rst_n = 1'b1;
        join_none
    endtask

    // SECOND-ORDER DELTA-SIGMA LOOP
    real integ1 = 0.0, integ2 = 0.0;

    function automatic logic loop_bit(real input_level);
        logic bit_value = integ2 >= 0.0;
        real feedback = bit_value ? 1.0 : -1.0;
        integ2 = integ2 + 0.5 * (integ1 - feedback);
        integ1 = integ1 + 0.5 * (input_level - feedback);
        return bit_value;
    endfunction

    // STIMULUS
    localparam real PI = 3.14159265358979;
    string bits_file, words_file;
    int    seed = 20261224;

    initial begin
        int fd, count, line_number;
        string line;
        real dc_levels[5];

        dc_levels = '{-0.9, -0.5, 0.0, 0.3, 0.85};

        if ($value$plusargs("words=%s", words_file)) begin
            words_fd = $fopen(words_file, "w");
            if (words_fd == 0) $fatal(1, "cannot write %s", words_file);
        end

        // Reset from the unknown power-up state.
        repeat (5) cycle(1'b1);
        reset_pulse(3);

        segment = "sine";
        for (int n = 0; n < 800 * RATIO; n++)
            cycle(loop_bit(0.8 * $sin(2.0 * PI * n / (100.0 * RATIO))));

        segment = "dc";
        foreach (dc_levels[i])
            for (int n = 0; n < 40 * RATIO; n++) cycle(loop_bit(dc_levels[i]));

        segment = "random";
        for (int n = 0; n < 60 * RATIO; n++) cycle(1'($random(seed)));

        segment = "ones";
        repeat (8 * RATIO) cycle(1'b1);
        segment = "zeros";
        repeat (8 * RATIO) cycle(1'b0);
        segment = "alternating";
        for (int n = 0; n < 8 * RATIO; n++) cycle(1'(n % 2));
        segment = "ones after zeros";
        repeat (8 * RATIO) cycle(1'b1);

        // Reset 13 edges into a word, then the loop again from the new phase.
        segment = "reset";
        repeat (13) cycle(loop_bit(0.4));
        reset_pulse(3);
        segment = "after reset";
        for (int n = 0; n < 100 * RATIO + 7; n++) cycle(loop_bit(-0.4));

        // Bits from a file, one a line, after a reset of their own.
        if ($value$plusargs("bits=%s", bits_file)) begin
            fd = $fopen(bits_file, "r");
            if (fd == 0) $fatal(1, "cannot read %s", bits_file);
            reset_pulse(3);
            segment = "file";
            count = 0;
            line_number = 0;
            while ($fgets(line, fd)) begin
                line_number++;
                while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"
                                          || line[line.len() - 1] == " "))
                    line = line.substr(0, line.len() - 2);
                if (line == "0" || line == "1") begin
                    cycle(line == "1");
                    count++;
                end else begin
                    $fatal(1, "%s line %0d: not a bit: '%s'", bits_file, line_number, line);
                end
            end
            $fclose(fd);
            if (count < TAPS + LATENCY + RATIO) $fatal(1, "%s holds %0d bits, too few for one word", bits_file, count);
        end

        if (words_fd != 0) $fclose(words_fd);
        $display("failures = %0d", failures);
        $display("words = %0d", words);
        $finish;
    end

endmodule
