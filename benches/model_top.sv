// Sequencer and real-number stage converting a list of inputs back to back at 100 kS/s.
`timescale 1ns/1ps

module model_top;

  localparam real PERIOD = 625.0;
  localparam int  CYCLES = 16;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        en;
  logic        start = 1'b0;
  logic        cal = 1'b0;
  logic        force_val = 1'b0;
  real         vin = 0.0;
  logic        dec;
  logic        e1_smp, e1_cal, e1_thd, e1_hld, e1_rst;
  logic        e2_trk, e2_amp, e2_rst;
  logic        force_dec, fval, pre, valid;
  logic [14:0] bits;

  wimbex_seq sequencer (.*);

  wimbex_model stage (
    .clk       (clk),
    .e1_smp    (e1_smp),
    .e2_trk    (e2_trk),
    .e2_amp    (e2_amp),
    .force_dec (force_dec),
    .fval      (fval),
    .vin       (vin),
    .dec       (dec)
  );

  // CLOCK
  // Rising edges at every multiple of 625 ns, high for half the period.
  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // INPUT LIST
  real inputs [$];
  bit  cals [$];
  bit  forces [$];
  int  records_file;

  task automatic read_inputs(input string path);
    int    file, words, cal_word, force_word;
    real   volt;
    string line, extra;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_top: cannot open input list %s", path);
    while ($fgets(line, file) > 0) begin
      words = $sscanf(line, "%f %d %d %s", volt, cal_word, force_word, extra);
      if (words <= 0) continue;
      if (words != 3 || cal_word < 0 || cal_word > 1 || force_word < 0 || force_word > 1)
        $fatal(1, "model_top: %s: entry %0d is not 'vin cal force_val'", path, inputs.size() + 1);
      inputs.push_back(volt);
      cals.push_back(cal_word[0]);
      forces.push_back(force_word[0]);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "model_top: %s holds no conversion", path);
  endtask

  // EDGE COUNT
  // edges counts by nonblocking assignment, so a process woken by a rising edge reads the count before it.
  int edges = 0;
  int first_taken = -1;

  always @(posedge clk) edges <= edges + 1;

  // CONVERSIONS
  // cal, force_val and the input move at the falling edge before the rising edge that takes start. That edge
  // opens cycle 15 of the conversion before, so the input is steady long before the next S phase and holds
  // through it.
  initial begin
    string inputs_path, records_path;

    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_top: no +inputs=FILE");
    if (!$value$plusargs("records=%s", records_path)) $fatal(1, "model_top: no +records=FILE");
    read_inputs(inputs_path);
    records_file = $fopen(records_path, "w");
    if (records_file == 0) $fatal(1, "model_top: cannot write %s", records_path);

    // The fall from x after time 0 is an edge that the sequencer's asynchronous resets see.
    #10;
    en = 1'b0;
    rst_n = 1'b0;
    #90;
    en = 1'b1;
    rst_n = 1'b1;
    wait (pre === 1'b0);

    for (int index = 0; index < inputs.size(); index++) begin
      @(negedge clk);
      vin = inputs[index];
      cal = cals[index];
      force_val = forces[index];
      start = 1'b1;
      @(posedge clk);
      if (index == 0) first_taken = edges;
      if (index + 1 < inputs.size()) repeat (CYCLES - 1) @(posedge clk);
    end
    @(negedge clk) start = 1'b0;
  end

  // RECORDS
  // The record of conversion n is published on the 17th edge after the one that took its start, and that edge
  // is checked for every record, so a missed or extra start fails the run.
  int written = 0;

  always @(negedge clk)
    if (valid === 1'b1) begin
      if ($isunknown(bits)) $fatal(1, "model_top: record %0d has unknown bits %b", written + 1, bits);
      if (first_taken < 0 || edges != first_taken + 1 + (CYCLES + 1) + CYCLES * written)
        $fatal(1, "model_top: record %0d published on edge %0d, out of step", written + 1, edges);
      $fdisplay(records_file, "%b", bits);
      written++;
      if (written == inputs.size()) begin
        $fclose(records_file);
        $display("model_top: %0d records", written);
        $finish;
      end
    end

  // A count of edges bounds the run, so a stalled sequencer fails instead of running on.
  always @(posedge clk)
    if (first_taken < 0 ? edges > 4 * CYCLES : edges > first_taken + CYCLES * inputs.size() + 2 * CYCLES)
      $fatal(1, "model_top: %0d of %0d records after %0d edges", written, inputs.size(), edges);

endmodule
