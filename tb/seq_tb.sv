`timescale 1ns / 1ps

module seq_tb;

  localparam real Period = 7.8125;
  localparam int BiasEdge = 3;
  localparam int ReleaseEdge = 48;
  localparam int BypassEdge = 256;
  localparam real FullScale = 0.5;
  localparam int Window = 32;
  localparam real Tolerance = 0.1;
  localparam real WakeLimit = 1000.0;
  localparam int Record = 280;

  logic clk_in = 1'b0;
  logic pd = 1'b0;
  logic por = 1'b1;
  logic ck;
  logic bias_en;
  logic rst_int;
  logic ready;
  logic bypass;
  real  vin = 0.0;
  logic dout;
  real  x1;
  real  x1_min;
  real  x1_max;

  int failures = 0;

  always #(Period / 2) clk_in = ~clk_in;

  // clock buffer, gated by pd
  assign ck = clk_in & ~pd;

  sequencer dut (
    .clk(ck),
    .pd,
    .por,
    .bias_en,
    .rst_int,
    .ready,
    .bypass
  );

  essfir_model model (
    .clk(ck),
    .bias_en,
    .rst_int,
    .vin,
    .dout,
    .x1,
    .x1_min,
    .x1_max
  );

  function automatic void check(bit ok, string reason);
    if (!ok) begin
      failures++;
      $display("FAIL %s", reason);
    end
  endfunction

  task automatic expect_reset(string name);
    #0.01;
    check(bias_en === 1'b0 && rst_int === 1'b1 && ready === 1'b0 && bypass === 1'b1,
          $sformatf("%s: bias_en %b, rst_int %b, ready %b, bypass %b, not at reset at once", name,
                    bias_en, rst_int, ready, bypass));
  endtask

  // right after follow, so pd rises in the high half of clk and the gated clock falls with it
  task automatic power_down(string name);
    #(Period / 8);
    pd = 1'b1;
    expect_reset(name);
  endtask

  // pd falls in the low half of clk, away from any gated edge
  task automatic power_up();
    @(negedge clk_in);
    #(Period / 8);
    pd = 1'b0;
  endtask

  // a pd pulse of width ns from now, which must end in the low half of clk
  task automatic runt(string name, real width);
    pd = 1'b1;
    expect_reset(name);
    #(width - 0.01);
    pd = 1'b0;
  endtask

  // first index at which every later 32-sample mean stays within the tolerance, -1 if none
  function automatic int settled(real bits[$], real target);
    int first = 0;
    for (int start = 0; start + Window <= bits.size(); start++) begin
      real mean = 0.0;
      for (int k = 0; k < Window; k++) mean += bits[start + k] / Window;
      if (mean > target + Tolerance || mean < target - Tolerance) first = start + 1;
    end
    return first + Window <= bits.size() ? first : -1;
  endfunction

  // follows edges rising edges of the gated clock from a release that has just happened
  task automatic follow(string name, int edges, bit wake);
    realtime release_time = $realtime;
    int bias_at = 0;
    int ready_at = 0;
    int release_at = 0;
    int open_at = 0;
    bit moved_back = 1'b0;
    real bits[$];
    realtime times[$];
    real target = vin / FullScale;
    int first;

    for (int n = 1; n <= edges; n++) begin
      @(posedge ck);
      times.push_back($realtime - release_time);
      #(Period / 4);
      if (bias_en === 1'b1 && bias_at == 0) bias_at = n;
      if (ready === 1'b1 && ready_at == 0) ready_at = n;
      if (rst_int === 1'b0 && release_at == 0) release_at = n;
      if (bypass !== 1'b1 && open_at == 0) open_at = n;
      if ((bias_at != 0 && bias_en !== 1'b1) || (ready_at != 0 && ready !== 1'b1)
          || (release_at != 0 && rst_int !== 1'b0) || (open_at != 0 && bypass !== 1'b0))
        moved_back = 1'b1;
      bits.push_back(dout ? 1.0 : -1.0);
    end

    check(bias_at == BiasEdge,
          $sformatf("%s: bias_en rose on edge %0d, expected %0d", name, bias_at, BiasEdge));
    if (edges >= ReleaseEdge) begin
      check(release_at == ReleaseEdge,
            $sformatf("%s: rst_int fell on edge %0d, expected %0d", name, release_at, ReleaseEdge));
      check(ready_at == ReleaseEdge,
            $sformatf("%s: ready rose on edge %0d, expected %0d", name, ready_at, ReleaseEdge));
    end else begin
      check(ready_at == 0 && release_at == 0,
            $sformatf("%s: released on edge %0d, before edge %0d", name,
                      release_at != 0 ? release_at : ready_at, ReleaseEdge));
    end
    if (open_at != 0) $display("%s: bypass fell on edge %0d", name, open_at);
    if (edges >= BypassEdge) begin
      check(open_at == BypassEdge,
            $sformatf("%s: bypass fell on edge %0d, expected %0d", name, open_at, BypassEdge));
    end else begin
      check(open_at == 0,
            $sformatf("%s: bypass fell on edge %0d, before edge %0d", name, open_at, BypassEdge));
    end
    check(!moved_back, $sformatf("%s: an output fell back before pd rose", name));

    if (wake) begin
      first = settled(bits, target);
      if (first < 0) begin
        check(1'b0, $sformatf("%s: the bitstream never settles within %.1f of %.2f", name,
                              Tolerance, target));
      end else begin
        $display("%s: settled within %.1f of %.2f after %.1f ns", name, Tolerance, target,
                 times[first + Window - 1]);
        check(times[first + Window - 1] <= WakeLimit,
              $sformatf("%s: the bitstream settles within %.1f of %.2f only after %.1f ns", name,
                        Tolerance, target, times[first + Window - 1]));
      end
    end
  endtask

  initial begin
    // supply coming up with pd low
    repeat (4) @(posedge clk_in);
    @(negedge clk_in);
    #(Period / 8);
    por = 1'b0;
    follow("power-on clear with pd low", 60, 1'b0);

    // plain wake-up
    power_down("pd raised with ready high");
    vin = 0.25 * FullScale;
    repeat (8) @(posedge clk_in);
    power_up();
    follow("wake at +0.25 of full scale", Record, 1'b1);

    // pd again in the middle of the count
    power_down("pd raised after the first wake");
    repeat (4) @(posedge clk_in);
    power_up();
    follow("count up to edge 20", 20, 1'b0);
    power_down("pd raised at edge 20");
    vin = -0.4 * FullScale;
    repeat (4) @(posedge clk_in);
    power_up();
    follow("wake at -0.4 of full scale after pd at edge 20", Record, 1'b1);

    // pd between the release and the bypass opening
    power_down("pd raised after the second wake");
    repeat (4) @(posedge clk_in);
    power_up();
    follow("count up to edge 150", 150, 1'b0);
    power_down("pd raised at edge 150");
    repeat (4) @(posedge clk_in);
    power_up();
    follow("wake after pd at edge 150", Record, 1'b1);

    // runt pulses, with ready high and in the middle of the count
    @(posedge clk_in);
    #(0.75 * Period);
    runt("runt pd pulse with ready high", 1.5);
    follow("wake after a runt pd pulse with ready high", Record, 1'b1);
    power_down("pd raised after the runt");
    vin = 0.25 * FullScale;
    repeat (4) @(posedge clk_in);
    power_up();
    follow("count up to edge 30", 30, 1'b0);
    runt("runt pd pulse at edge 30", 3.0);
    follow("wake after a runt pd pulse at edge 30", Record, 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20us;
    $fatal(1, "seq_tb: time-out");
  end

endmodule
