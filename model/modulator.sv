// Real-number model of notad2's loop: two delaying integrators and a one-bit quantizer, one sample a cycle.
module modulator #(
  parameter int TABLE = 64
) (
  input  logic clk,
  input  logic rst,
  input  real  u,          // differential input sampled at the end of p1, V
  input  real  noise,      // input-referred noise sample of this cycle, V
  input  logic force_bit,  // take y from y_forced (agreement with recorded bits)
  input  logic y_forced,
  input  real  v1_start,   // first-integrator state taken at reset, V
  output real  v1,         // first-integrator output at the end of p1, V
  output real  v2,
  output logic y           // 1 is +1
);

  // COEFFICIENTS (set by the testbench from the fitted parameters)
  real vref;               // differential reference, V
  real a1, a2, b2;         // CS1/CI1, CS2/CI2, CD2/CI2
  real load1, load2;       // input capacitance over CI seen by each summing node in p2
  real leak1;              // integ1's charge lost a cycle through the Rb refresh path, per volt
  real vos;                // input offset of the first integrator, V
  real comp_offset;        // comparator offset referred to v2, V

  // A(v): OTA gain as the ratio of output to input voltage along the DC sweep
  int  gain1_n, gain2_n;
  real gain1_v[TABLE], gain1_a[TABLE];
  real gain2_v[TABLE], gain2_a[TABLE];

  // g(delta): share of a full charge transfer reached at the sampling instant
  int  settle_n;
  real settle_d[TABLE], settle_g[TABLE];

  function automatic real lookup(input real x, input int n, input real xs[TABLE], input real ys[TABLE]);
    int k;
    if (x <= xs[0]) return ys[0];
    if (x >= xs[n-1]) return ys[n-1];
    k = 0;
    while (xs[k+1] < x) k++;
    return ys[k] + (ys[k+1] - ys[k]) * (x - xs[k]) / (xs[k+1] - xs[k]);
  endfunction

  function automatic real gain1(input real v);
    return lookup(v, gain1_n, gain1_v, gain1_a);
  endfunction

  function automatic real gain2(input real v);
    return lookup(v, gain2_n, gain2_v, gain2_a);
  endfunction

  function automatic real settling(input real delta);
    return lookup(delta, settle_n, settle_d, settle_g);
  endfunction

  // LOOP
  // Each integrator adds its charge transfer and loses the charge that the finite gain leaves
  // on the capacitors at its summing node (load * v / A(v)); integ1 also leaks through the Rb
  // refresh of its class AB gates while CS2 loads it in p1.
  real delta1, step1, step2, ysign;

  always_comb begin
    y = force_bit ? y_forced : (v2 + comp_offset > 0.0);
    ysign = y ? 1.0 : -1.0;
    delta1 = u + noise + vos - ysign * vref;
    step1 = a1 * settling(delta1) * delta1 - load1 * v1 / gain1(v1) - leak1 * v1;
    step2 = a2 * v1 - b2 * ysign * vref - load2 * v2 / gain2(v2);
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      v1 <= v1_start;
      v2 <= 0.0;
    end else begin
      v1 <= v1 + step1;
      v2 <= v2 + step2;
    end
  end

endmodule
