`timescale 1ns/1ps

module seq_reset_tb;

  integer failures;

  reset_case #(.ByPor(0)) by_pd ();
  reset_case #(.ByPor(1)) by_por ();

  initial begin
    wait (by_pd.finished && by_por.finished);
    failures = by_pd.failures + by_por.failures;
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100000;
    $fatal(1, "seq_reset_tb: time-out");
  end

endmodule

// one gate-level sequencer cleared by pd (ByPor 0) or by por with pd low (ByPor 1)
module reset_case #(parameter ByPor = 0) ();

  localparam real Period = 7.8125;
  localparam integer BiasEdge = 3;
  localparam integer ReleaseEdge = 48;
  localparam integer BypassEdge = 256;

  reg clk_in;
  reg pd;
  reg por;
  wire ck;
  wire bias_en;
  wire rst_int;
  wire ready;
  wire bypass;

  integer failures;
  reg finished;
  reg armed;
  reg unknown_seen;
  string phase;

  // clock buffer, gated by pd
  assign ck = clk_in & ~pd;

  sequencer dut (
    .clk(ck),
    .pd(pd),
    .por(por),
    .bias_en(bias_en),
    .rst_int(rst_int),
    .ready(ready),
    .bypass(bypass)
  );

  initial begin
    clk_in = 1'b0;
    forever #(Period / 2) clk_in = ~clk_in;
  end

  task fail(input string reason);
    begin
      failures = failures + 1;
      $display("FAIL gates, %0s: %0s", ByPor ? "por" : "pd", reason);
    end
  endtask

  // any unknown output once the clear has been applied
  always @(bias_en or rst_int or ready or bypass or armed)
    if (armed && ^{bias_en, rst_int, ready, bypass} === 1'bx && !unknown_seen) begin
      unknown_seen = 1'b1;
      $display("FAIL gates, %0s: unknown output %b%b%b%b at %0.3f ns during %0s",
               ByPor ? "por" : "pd", bias_en, rst_int, ready, bypass, $realtime, phase);
      failures = failures + 1;
    end

  task expect_reset(input string reason);
    if (bias_en !== 1'b0 || rst_int !== 1'b1 || ready !== 1'b0 || bypass !== 1'b1)
      fail(reason);
  endtask

  task clear(input value);
    if (ByPor) por = value;
    else pd = value;
  endtask

  // release the clear in the low half of clk and follow the outputs over edges rising edges
  task follow(input integer edges);
    integer n;
    integer bias_at;
    integer ready_at;
    integer release_at;
    integer open_at;
    reg moved_back;
    begin
      bias_at = 0;
      ready_at = 0;
      release_at = 0;
      open_at = 0;
      moved_back = 1'b0;
      @(negedge clk_in);
      #(Period / 8);
      clear(1'b0);
      #0.01;
      expect_reset("outputs left reset at the release");
      for (n = 1; n <= edges; n = n + 1) begin
        @(posedge ck);
        #(Period / 4);
        if (bias_en === 1'b1 && bias_at == 0) bias_at = n;
        if (ready === 1'b1 && ready_at == 0) ready_at = n;
        if (rst_int === 1'b0 && release_at == 0) release_at = n;
        if (bypass !== 1'b1 && open_at == 0) open_at = n;
        if ((bias_at != 0 && bias_en !== 1'b1) || (ready_at != 0 && ready !== 1'b1)
            || (release_at != 0 && rst_int !== 1'b0) || (open_at != 0 && bypass !== 1'b0))
          moved_back = 1'b1;
      end
      if (bias_at != BiasEdge)
        fail($sformatf("%0s: bias_en rose on edge %0d, expected %0d", phase, bias_at, BiasEdge));
      if (edges >= ReleaseEdge && release_at != ReleaseEdge)
        fail($sformatf("%0s: rst_int fell on edge %0d, expected %0d", phase, release_at,
                       ReleaseEdge));
      if (edges >= ReleaseEdge && ready_at != ReleaseEdge)
        fail($sformatf("%0s: ready rose on edge %0d, expected %0d", phase, ready_at,
                       ReleaseEdge));
      if (edges < ReleaseEdge && (ready_at != 0 || release_at != 0))
        fail($sformatf("%0s: released on edge %0d of %0d", phase,
                       ready_at ? ready_at : release_at, edges));
      if (edges >= BypassEdge && open_at != BypassEdge)
        fail($sformatf("%0s: bypass fell on edge %0d, expected %0d", phase, open_at, BypassEdge));
      if (edges < BypassEdge && open_at != 0)
        fail($sformatf("%0s: bypass fell on edge %0d of %0d", phase, open_at, edges));
      if (moved_back)
        fail($sformatf("%0s: an output fell back during the count", phase));
    end
  endtask

  initial begin
    failures = 0;
    finished = 1'b0;
    armed = 1'b0;
    unknown_seen = 1'b0;
    phase = "unknown start";

    // unknown start, clock running
    pd = ByPor ? 1'b0 : 1'bx;
    por = ByPor ? 1'bx : 1'b0;
    repeat (4) @(posedge clk_in);
    #1;
    if (^{bias_en, rst_int, ready, bypass} !== 1'bx)
      fail("outputs known before the clear, so the start is not unknown");

    // clear applied
    phase = "clear";
    clear(1'b1);
    #0.01;
    armed = 1'b1;
    expect_reset("outputs not at reset once the clear is applied");
    repeat (4) @(posedge clk_in);
    expect_reset("outputs left reset while the clear is held");

    phase = "first release";
    follow(280);

    // cleared again with ready high and in the middle of the count, in the high half of clk
    phase = "clear with ready high";
    #(Period / 8);
    clear(1'b1);
    #0.01;
    expect_reset("outputs not at reset at once after a clear with ready high");
    phase = "count up to edge 20";
    follow(20);
    #(Period / 8);
    clear(1'b1);
    #0.01;
    expect_reset("outputs not at reset at once after a clear at edge 20");
    repeat (3) @(posedge clk_in);
    phase = "release after a clear at edge 20";
    follow(280);

    armed = 1'b0;
    finished = 1'b1;
  end

endmodule
