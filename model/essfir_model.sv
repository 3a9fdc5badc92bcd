`timescale 1ns / 1ps

module essfir_model (
  input  logic clk,
  input  logic bias_en,
  input  logic rst_int,
  input  real  vin,
  output logic dout,
  output real  x1,
  output real  x1_min,
  output real  x1_max
);

  // generated from the loop coefficients, so build with -I on this folder
  `include "values.svh"

  localparam real Period = 1.0 / 128.0e6;
  localparam int  Steps = 64;
  localparam real Step = Period / Steps;
  localparam real Pi = 3.141592653589793;
  localparam real Oversampling = 32.0;

  // corner figures, the plan's budgets unless a plusarg gives them
  real rate1 = Rate1Nominal;
  real rate2 = Rate2Nominal;
  real gain1_db = 50.0;
  real gbw1_mhz = 250.0;
  real gain2_db = 40.0;
  real gbw2_mhz = 130.0;
  real comp_delay_ps = 1500.0;
  real comp_offset_mv = 0.0;
  real clkq_ps = 250.0;
  real skew_ps = 0.0;
  real noise_uv = 85.0;
  real jitter_ps = 5.0;
  real weight[4] = '{1.0, 1.0, 1.0, 1.0};
  int  seed = 1;
  int  nrz = 0;

  // one-pole otas, x = A0 / (1 + s/wp) vs
  real unity1, pole1, unity2, pole2;

  // integrator outputs and summing nodes, differential
  real out1, node1, out2, node2;

  // tap states, +1 or -1, after this period's falling edge and before it, and the last two decisions
  real tap[4];
  real prior[4];
  real decision, previous;

  // crossover instants from the last rising edge, of a tap turning up and one turning down
  real rise_time, fall_time;

  longint unsigned random_state;

  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'd2685821657736338717) >> 11) + 1.0) / 9007199254740993.0;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * Pi * uniform());
  endfunction

  // charge of the main dac as a fraction of full scale, per tap state
  function automatic real dac_level(input real state[4]);
    real level = 0.0;
    if (nrz != 0) return weight[0] * state[0];
    for (int k = 0; k < 4; k++) level += weight[k] / 4.0 * state[k];
    return level;
  endfunction

  // tap states at a time into the period: each tap crosses over at its own direction's instant
  function automatic real level_at(input real instant);
    real state[4];
    for (int k = 0; k < 4; k++) begin
      if (tap[k] > prior[k]) state[k] = instant >= rise_time ? tap[k] : prior[k];
      else state[k] = instant >= fall_time ? tap[k] : prior[k];
    end
    return dac_level(state);
  endfunction

  function automatic real summer();
    if (nrz != 0) return Nrz1 * out1 + Nrz2 * out2 - NrzDirect * tap[0];
    return Summer1 * out1 + Summer2 * out2
         - Comp1 * tap[0] - Comp2 * tap[1] - Comp3 * tap[2] - Comp4 * tap[3];
  endfunction

  // C1 d(x1 + vs1)/dt = (u - vs1)/R_in - (x2 + vs1)/R_g - I_dac, and the same for C2 without dac
  task automatic slopes(input real u, input real dac, input real x1_, input real v1_,
                        input real x2_, input real v2_,
                        output real dx1, output real dv1, output real dx2, output real dv2);
    real current1 = rate1 * ((u - v1_) - RatioG * (x2_ + v1_) - FullScale * dac);
    real current2 = rate2 * (x1_ - v2_);
    dx1 = unity1 * v1_ - pole1 * x1_;
    dv1 = current1 - dx1;
    dx2 = unity2 * v2_ - pole2 * x2_;
    dv2 = current2 - dx2;
  endtask

  // one runge-kutta step of length h with the dac level held
  task automatic advance(input real u, input real dac, input real h);
    real a1, a2, a3, a4, b1, b2, b3, b4, c1, c2, c3, c4, d1, d2, d3, d4;
    slopes(u, dac, out1, node1, out2, node2, a1, b1, c1, d1);
    slopes(u, dac, out1 + h / 2 * a1, node1 + h / 2 * b1, out2 + h / 2 * c1, node2 + h / 2 * d1,
           a2, b2, c2, d2);
    slopes(u, dac, out1 + h / 2 * a2, node1 + h / 2 * b2, out2 + h / 2 * c2, node2 + h / 2 * d2,
           a3, b3, c3, d3);
    slopes(u, dac, out1 + h * a3, node1 + h * b3, out2 + h * c3, node2 + h * d3, a4, b4, c4, d4);
    out1 += h / 6 * (a1 + 2 * a2 + 2 * a3 + a4);
    node1 += h / 6 * (b1 + 2 * b2 + 2 * b3 + b4);
    out2 += h / 6 * (c1 + 2 * c2 + 2 * c3 + c4);
    node2 += h / 6 * (d1 + 2 * d2 + 2 * d3 + d4);
  endtask

  task automatic clear();
    out1 = 0.0;
    node1 = 0.0;
    out2 = 0.0;
    node2 = 0.0;
  endtask

  initial begin
    void'($value$plusargs("rate1=%f", rate1));
    void'($value$plusargs("rate2=%f", rate2));
    void'($value$plusargs("gain1_db=%f", gain1_db));
    void'($value$plusargs("gbw1_mhz=%f", gbw1_mhz));
    void'($value$plusargs("gain2_db=%f", gain2_db));
    void'($value$plusargs("gbw2_mhz=%f", gbw2_mhz));
    void'($value$plusargs("comp_delay_ps=%f", comp_delay_ps));
    void'($value$plusargs("comp_offset_mv=%f", comp_offset_mv));
    void'($value$plusargs("clkq_ps=%f", clkq_ps));
    void'($value$plusargs("skew_ps=%f", skew_ps));
    void'($value$plusargs("weight1=%f", weight[0]));
    void'($value$plusargs("weight2=%f", weight[1]));
    void'($value$plusargs("weight3=%f", weight[2]));
    void'($value$plusargs("weight4=%f", weight[3]));
    void'($value$plusargs("noise_uv=%f", noise_uv));
    void'($value$plusargs("jitter_ps=%f", jitter_ps));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("nrz=%d", nrz));

    unity1 = 2.0 * Pi * gbw1_mhz * 1.0e6;
    pole1 = unity1 / 10.0 ** (gain1_db / 20.0);
    unity2 = 2.0 * Pi * gbw2_mhz * 1.0e6;
    pole2 = unity2 / 10.0 ** (gain2_db / 20.0);

    // a zero state would stay zero
    random_state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
    for (int k = 0; k < 8; k++) void'(uniform());

    clear();
    tap = '{-1.0, -1.0, -1.0, -1.0};
    prior = tap;
    decision = -1.0;
    previous = -1.0;
    dout = 1'b0;
    x1 = 0.0;
    x1_min = 0.0;
    x1_max = 0.0;
  end

  // one period from the last rising edge to this one: the taps move at the falling edge,
  // clock-to-q and that edge's time error later, a tap turning up skew_ps after one turning
  // down, then the comparator samples the summer
  always @(posedge clk) begin
    real u, switch_time, low, high, start, stop, first, second;
    real retimed;

    if (!bias_en) begin
      clear();
      tap = '{-1.0, -1.0, -1.0, -1.0};
      prior = tap;
      decision = -1.0;
      previous = -1.0;
      dout <= 1'b0;
      x1 <= 0.0;
      x1_min <= 0.0;
      x1_max <= 0.0;
    end else begin
      u = vin + noise_uv * 1.0e-6 * $sqrt(Oversampling) * gaussian();
      switch_time = Period / 2.0 + (clkq_ps + jitter_ps * gaussian()) * 1.0e-12;
      rise_time = switch_time + skew_ps / 2.0 * 1.0e-12;
      fall_time = switch_time - skew_ps / 2.0 * 1.0e-12;
      first = rise_time < fall_time ? rise_time : fall_time;
      second = rise_time < fall_time ? fall_time : rise_time;

      // a decision later than the falling edge is retimed one period late
      retimed = comp_delay_ps * 1.0e-12 < Period / 2.0 ? decision : previous;

      prior = tap;
      for (int k = 3; k > 0; k--) tap[k] = tap[k - 1];
      tap[0] = retimed;

      if (rst_int) clear();
      low = out1;
      high = out1;
      for (int step = 0; step < Steps; step++) begin
        start = step * Step;
        stop = start + Step;
        if (!rst_int) begin
          if (first > start && first < stop) begin
            advance(u, level_at(start), first - start);
            start = first;
          end
          if (second > start && second < stop) begin
            advance(u, level_at(start), second - start);
            start = second;
          end
          advance(u, level_at(start), stop - start);
        end
        if (out1 < low) low = out1;
        if (out1 > high) high = out1;
      end

      previous = decision;
      decision = summer() - comp_offset_mv * 1.0e-3 >= 0.0 ? 1.0 : -1.0;
      dout <= decision > 0.0;
      x1 <= out1;
      x1_min <= low;
      x1_max <= high;
    end
  end

endmodule
