module sequencer (
  input  logic clk,
  input  logic pd,
  input  logic por,
  output logic bias_en,
  output logic rst_int,
  output logic ready,
  output logic bypass
);

  localparam int unsigned HoldCycles = 48;
  localparam int unsigned BypassCycles = 256;

  // bias_en rises on edge 3 and the count follows it, so a compare value of N - 4 is reached
  // on edge N - 1 and the registered flag behind it moves on edge N
  localparam logic [7:0] LastCount = 8'(HoldCycles - 4);
  localparam logic [7:0] OpenCount = 8'(BypassCycles - 4);

  logic [1:0] release_sync;
  logic [7:0] count;
  logic       done;
  logic       opened;
  logic       clear;

  // the power-on clear resets the flops when VDD comes up with pd already low
  assign clear = pd | por;

  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      release_sync <= '0;
      bias_en      <= 1'b0;
      count        <= '0;
      done         <= 1'b0;
      opened       <= 1'b0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      bias_en      <= release_sync[1];
      if (bias_en && !opened) count <= count + 8'd1;
      if (count == LastCount) done <= 1'b1;
      if (count == OpenCount) opened <= 1'b1;
    end
  end

  assign ready   = done;
  assign rst_int = ~done;
  assign bypass  = ~opened;

endmodule
