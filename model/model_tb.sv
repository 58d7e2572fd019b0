// Runs the modulator model over a record of input samples and writes its outputs cycle by cycle.
module model_tb;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real  u, noise, v1, v2, v1_start;
  logic force_bit, y_forced, y;

  modulator dut (.*);

  // GAUSSIAN NOISE
  // xorshift64* and Box-Muller, so that a seed gives the same record on every simulator.
  longint unsigned state;
  real sigma;

  function automatic real uniform();
    longint unsigned x;
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    x = state * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // PARAMETERS
  task automatic read_table(input int fd, output int n, output real xs[64], output real ys[64]);
    int count;
    count = $fscanf(fd, "%d", n);
    if (count != 1 || n < 2 || n > 64) $fatal(1, "bad table length");
    for (int k = 0; k < n; k++) begin
      count = $fscanf(fd, "%f %f", xs[k], ys[k]);
      if (count != 2) $fatal(1, "short table");
      if (k > 0 && xs[k] <= xs[k-1]) $fatal(1, "table not ascending");
    end
  endtask

  task automatic read_parameters(input string path);
    int fd, count;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "no parameter file %s", path);
    while ($fscanf(fd, "%s", name) == 1) begin
      case (name)
        "gain1":  read_table(fd, dut.gain1_n, dut.gain1_v, dut.gain1_a);
        "gain2":  read_table(fd, dut.gain2_n, dut.gain2_v, dut.gain2_a);
        "settle": read_table(fd, dut.settle_n, dut.settle_d, dut.settle_g);
        default: begin
          count = $fscanf(fd, "%f", value);
          if (count != 1) $fatal(1, "no value for %s", name);
          case (name)
            "vref":        dut.vref = value;
            "a1":          dut.a1 = value;
            "a2":          dut.a2 = value;
            "b2":          dut.b2 = value;
            "load1":       dut.load1 = value;
            "load2":       dut.load2 = value;
            "leak1":       dut.leak1 = value;
            "vos":         dut.vos = value;
            "comp_offset": dut.comp_offset = value;
            "sigma":       sigma = value;
            default: $fatal(1, "unknown parameter %s", name);
          endcase
        end
      endcase
    end
    $fclose(fd);
  endtask

  // RUN
  initial begin
    string params, input_path, output_path;
    int fin, fout, count, seed, bit_in, cycles;
    real sample;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "+params= missing");
    if (!$value$plusargs("input=%s", input_path)) $fatal(1, "+input= missing");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "+output= missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("v1start=%f", v1_start)) v1_start = 0.0;
    force_bit = $test$plusargs("force");
    state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    sigma = 0.0;
    read_parameters(params);

    fin = $fopen(input_path, "r");
    if (fin == 0) $fatal(1, "no input file %s", input_path);
    fout = $fopen(output_path, "w");
    if (fout == 0) $fatal(1, "cannot write %s", output_path);

    u = 0.0;
    noise = 0.0;
    y_forced = 1'b0;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    rst = 1'b0;

    // one line a cycle: u, then the recorded bit when forced
    cycles = 0;
    forever begin
      count = force_bit ? $fscanf(fin, "%f %d", sample, bit_in) : $fscanf(fin, "%f", sample);
      if (count <= 0) break;
      if (count != (force_bit ? 2 : 1)) $fatal(1, "bad input line %0d", cycles + 1);
      u = sample;
      y_forced = (bit_in != 0);
      noise = sigma * gaussian();
      #1;
      $fwrite(fout, "%0d %.9e %.9e\n", y, v1, v2);
      clk = 1'b1;
      #1 clk = 1'b0;
      cycles++;
    end
    $fclose(fin);
    $fclose(fout);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
