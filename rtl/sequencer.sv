module sequencer (
  input  logic clk,
  input  logic pd,
  input  logic por,
  output logic bias_en,
  output logic rst_int,
  output logic ready
);

  localparam int unsigned HoldCycles = 48;

  // bias_en rises on edge 3 and the count follows it, so LastCount is reached on
  // edge HoldCycles - 1 and the registered done rises on edge HoldCycles
  localparam logic [5:0] LastCount = 6'(HoldCycles - 4);

  logic [1:0] release_sync;
  logic [5:0] count;
  logic       done;
  logic       clear;

  // the power-on clear resets the flops when VDD comes up with pd already low
  assign clear = pd | por;

  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      release_sync <= '0;
      bias_en      <= 1'b0;
      count        <= '0;
      done         <= 1'b0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      bias_en      <= release_sync[1];
      if (bias_en && !done) count <= count + 6'd1;
      if (count == LastCount) done <= 1'b1;
    end
  end

  assign ready   = done;
  assign rst_int = ~done;

endmodule
