// Reset test of the conversion sequencer: no unknown output once en or rst_n has acted on unknown registers.
`timescale 1ns/1ps

module wimbex_seq_reset_tb;

  localparam real PERIOD = 625.0;
  localparam int  UNITS = 3;
  localparam int  CONVERSIONS = 4;   // completed in each unit

  // UNITS
  // Unit 0 is stopped by en with rst_n high, unit 1 by rst_n with en high, unit 2 by both. Nothing else is
  // initialised, so each starts with every register unknown.
  logic             clk = 1'b0;
  logic [UNITS-1:0] en = 3'bx1x;
  logic [UNITS-1:0] rst_n = 3'bxx1;
  logic             start;
  logic             cal;
  logic             force_val;
  logic             dec;
  int               valids = 0;

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    logic        e1_smp, e1_cal, e1_thd, e1_hld, e1_rst;
    logic        e2_trk, e2_amp, e2_rst;
    logic        force_dec, fval, pre, valid;
    logic [14:0] bits;
    logic [26:0] outputs;

    wimbex_seq dut (
      .clk       (clk),
      .rst_n     (rst_n[unit]),
      .en        (en[unit]),
      .start     (start),
      .cal       (cal),
      .force_val (force_val),
      .dec       (dec),
      .e1_smp    (e1_smp),
      .e1_cal    (e1_cal),
      .e1_thd    (e1_thd),
      .e1_hld    (e1_hld),
      .e1_rst    (e1_rst),
      .e2_trk    (e2_trk),
      .e2_amp    (e2_amp),
      .e2_rst    (e2_rst),
      .force_dec (force_dec),
      .fval      (fval),
      .pre       (pre),
      .bits      (bits),
      .valid     (valid)
    );

    assign outputs = {valid, bits, pre, fval, force_dec, e2_rst, e2_amp, e2_trk,
                      e1_rst, e1_hld, e1_thd, e1_cal, e1_smp};

    always @(posedge valid) valids++;
  end

  always #(PERIOD / 2) clk = ~clk;

  // SAMPLING
  // Each sample looks at every output of the three units, and any x or z bit counts once for its unit.
  int unknowns = 0;
  int samples = 0;

  task automatic sample(input string where);
    logic [26:0] outputs [UNITS];
    outputs[0] = units[0].outputs;
    outputs[1] = units[1].outputs;
    outputs[2] = units[2].outputs;
    for (int unit = 0; unit < UNITS; unit++) begin
      samples++;
      if ($isunknown(outputs[unit])) begin
        unknowns++;
        $display("unknown output of unit %0d at %0t (%s): %b", unit, $realtime, where, outputs[unit]);
      end
    end
  endtask

  task automatic sample_edges(input int count, input string where);
    repeat (count) begin
      @(posedge clk) #1 sample({where, ", rising edge"});
      @(negedge clk) #1 sample({where, ", falling edge"});
    end
  endtask

  // Each unit is stopped and released by its own pins, between two clock edges.
  task automatic stop(input string where);
    en = 3'b010;
    rst_n = 3'b001;
    #1 sample({where, ", stop"});
  endtask

  task automatic release_units(input string where);
    en = 3'b111;
    rst_n = 3'b111;
    #1 sample({where, ", release"});
  endtask

  // DECISIONS
  // A fixed pattern that moves at every rising edge, so each record holds both values.
  bit         deciding = 1'b0;
  logic [7:0] pattern = 8'b1011_0010;

  always @(posedge clk)
    if (deciding) begin
      pattern <= {pattern[6:0], pattern[7]};
      dec <= pattern[7];
    end

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // The clock runs through the unknown stretch, so every register clocks unknown inputs.
    #(3 * PERIOD + 100);
    stop("from unknown registers");
    sample_edges(2, "held stopped with unknown inputs");
    start = 1'b0;
    cal = 1'b0;
    force_val = 1'b0;
    sample_edges(2, "held stopped");
    #100 release_units("after the first stop");
    sample_edges(8, "wake-up");

    // Both forced values, then a normal conversion, back to back with start held high.
    deciding = 1'b1;
    @(negedge clk);
    cal = 1'b1;
    force_val = 1'b1;
    start = 1'b1;
    sample_edges(15, "estimation with force_val 1");
    force_val = 1'b0;
    sample_edges(16, "estimation with force_val 0");
    cal = 1'b0;
    sample_edges(15, "normal conversion");
    start = 1'b0;
    sample_edges(20, "normal conversion and idle");

    // A stop in mid-conversion, then a wake-up and one more conversion.
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    sample_edges(6, "conversion before the stop");
    #100 stop("in mid-conversion");
    sample_edges(1, "stopped in mid-conversion");
    #100 release_units("in mid-conversion");
    sample_edges(8, "wake-up after the stop");
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    sample_edges(20, "conversion after the stop");

    // Fewer valid pulses would mean that the conversions sampled above never ran.
    if (valids != CONVERSIONS * UNITS)
      $error("%0d valid pulses where %0d conversions end", valids, CONVERSIONS * UNITS);
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
