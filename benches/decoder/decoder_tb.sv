// Self-checking testbench of the phase and gain decoder.

`timescale 1ns / 1ps

module decoder_tb;

  localparam int LOAD = 0;
  localparam int RESET = 1;

  logic       load = 1'b0;
  logic       rst_n = 1'b1;
  logic [5:0] phase = '0;
  logic [2:0] gain = '0;
  logic [6:0] idac;
  logic       mi, mq, ai, aq;
  logic [6:0] gsw;

  decoder dut (
    .load(load), .rst_n(rst_n), .phase(phase), .gain(gain),
    .idac(idac), .mi(mi), .mq(mq), .ai(ai), .aq(aq), .gsw(gsw)
  );

  wire [17:0] observed = {idac, mi, mq, ai, aq, gsw};

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int vectors = 0;

  // CHECKS
  task automatic check(input string what, input logic [17:0] want);
    checks++;
    if (observed !== want) begin
      failures++;
      if (failures <= 20)
        $display("mismatch (%s) on vector line %0d at %0.1f ns: got %b, expected %b",
                 what, vectors, $realtime, observed, want);
    end
  endtask

  task automatic count_unknown();
    for (int bit_index = 0; bit_index < 18; bit_index++)
      if ($isunknown(observed[bit_index]))
        unknown_outputs++;
  endtask

  // VECTORS
  // Each line holds a kind (0 load, 1 reset), phase, gain, extra idle time in ns and
  // the expected {idac, mi, mq, ai, aq, gsw}.
  initial begin
    string path;
    int handle, kind, next_phase, next_gain, idle;
    logic [17:0] word, held;

    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "decoder_tb: no +vectors= file given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "decoder_tb: cannot open %s", path);

    held = 'x;
    while ($fscanf(handle, "%d %d %d %d %b\n", kind, next_phase, next_gain, idle, word) == 5) begin
      vectors++;

      if (kind == RESET) begin
        // Checked with load held low, so only the asynchronous path can set the outputs.
        #2 rst_n = 1'b0;
        #2 check("reset", word);
        count_unknown();
        #(1 + idle) rst_n = 1'b1;
        held = word;
      end else if (kind == LOAD) begin
        phase = next_phase[5:0];
        gain = next_gain[2:0];
        #2 check("hold", held);
        #1 load = 1'b1;
        #2 check("load", word);

        // Inputs that move while load is high must not reach the outputs.
        phase = ~phase;
        gain = ~gain;
        #2 check("load high", word);
        #1 load = 1'b0;
        #(2 + idle);
        held = word;
      end else begin
        $fatal(1, "decoder_tb: unknown vector kind %0d on line %0d", kind, vectors);
      end
    end
    if (!$feof(handle))
      $fatal(1, "decoder_tb: unreadable vector line %0d", vectors + 1);
    $fclose(handle);

    $display("decoder_tb summary: vectors %0d checks %0d failures %0d unknown_outputs %0d",
             vectors, checks, failures, unknown_outputs);
    $finish;
  end

endmodule
