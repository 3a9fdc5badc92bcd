`timescale 1ns / 1ps

module model_tb;

  localparam real Pi = 3.141592653589793;

  logic clk = 1'b0;
  logic bias_en = 1'b0;
  logic rst_int = 1'b1;
  real  vin = 0.0;
  logic dout;
  real  x1, x1_min, x1_max;

  essfir_model dut (.*);

  always #3.90625 clk = ~clk;

  int    hold = 8;
  int    skip = 0;
  int    samples = 1024;
  int    bin = 0;
  int    span = 0;
  real   dc = 0.0;
  real   amplitude = 0.0;
  string out = "model.txt";
  int    file;

  function automatic real input_at(int index);
    return dc + amplitude * $sin(2.0 * Pi * bin * index / span);
  endfunction

  initial begin
    void'($value$plusargs("hold=%d", hold));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("out=%s", out));

    // the tone repeats over the record unless a span says otherwise
    span = samples;
    void'($value$plusargs("span=%d", span));
    if (samples < 1 || span < 1 || hold < 1 || skip < 0) $fatal(1, "model_tb: bad record length");
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", out);

    // bias on, integrators in reset, input applied from the start
    bias_en = 1'b1;
    vin = input_at(-skip);
    repeat (hold) @(posedge clk);

    // released just after a rising edge, as the sequencer's flop does
    #0.1 rst_int = 1'b0;

    for (int edge_index = 0; edge_index < skip + samples; edge_index++) begin
      @(negedge clk);
      vin = input_at(edge_index - skip);
      @(posedge clk);
      #0.1;
      if (edge_index >= skip)
        $fwrite(file, "%0d %.6e %.6e\n", dout ? 1 : -1, x1_min, x1_max);
    end

    $fclose(file);
    $finish;
  end

endmodule
