// Reset test of the conversion sequencer: no unknown output once rst_n and en have acted.
`timescale 1ns/1ps

module wimbex_seq_reset_tb;

  localparam real PERIOD = 625.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        en;
  logic        start;
  logic        cal;
  logic        force_val;
  logic        dec;
  logic        e1_smp, e1_cal, e1_thd, e1_hld, e1_rst;
  logic        e2_trk, e2_amp, e2_rst;
  logic        force_dec, fval, pre, valid;
  logic [14:0] bits;
  logic [26:0] outputs;

  wimbex_seq dut (.*);

  assign outputs = {valid, bits, pre, fval, force_dec, e2_rst, e2_amp, e2_trk, e1_rst, e1_hld, e1_thd, e1_cal, e1_smp};

  always #(PERIOD / 2) clk = ~clk;

  int unknowns = 0;
  int samples = 0;

  task automatic sample(input string where);
    samples++;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("unknown output at %0t (%s): %b", $realtime, where, outputs);
    end
  endtask

  // Every register and input starts unknown; the clock runs through the unknown stretch.
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #(3 * PERIOD);
    rst_n = 1'b0;
    en = 1'b0;
    #1 sample("rst_n and en low");
    start = 1'b0;
    cal = 1'b0;
    force_val = 1'b0;
    dec = 1'bx;
    #(2 * PERIOD) sample("power-down");
    en = 1'b1;
    #(PERIOD / 3) rst_n = 1'b1;
    repeat (10) begin
      @(posedge clk) #1 sample("wake-up, rising edge");
      @(negedge clk) #1 sample("wake-up, falling edge");
    end

    // A conversion with unknown decisions leaves bits unknown by design; only the enables are sampled.
    start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    dec = 1'b0;
    repeat (20) begin
      @(posedge clk) #1 sample("conversion, rising edge");
      @(negedge clk) #1 sample("conversion, falling edge");
    end

    rst_n = 1'b0;
    #1 sample("rst_n low while en high");
    #(PERIOD) rst_n = 1'b1;
    repeat (4) @(posedge clk) #1 sample("after rst_n");

    $display("unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", samples - unknowns, unknowns);
    $finish;
  end

endmodule
