// Self-checking bench of the conversion sequencer with a behavioural decision source.
`timescale 1ns/1ps

module wimbex_seq_tb;

  localparam real PERIOD = 625.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b0;
  logic        cal = 1'b0;
  logic        force_val = 1'b0;
  logic        dec = 1'b0;
  logic        e1_smp, e1_cal, e1_thd, e1_hld, e1_rst;
  logic        e2_trk, e2_amp, e2_rst;
  logic        force_dec, fval, pre, valid;
  logic [14:0] bits;

  wimbex_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;
  logic [14:0] published = '0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // CYCLE TABLE
  // cycle 16 stands for idle
  function automatic logic [4:0] phi1_row(input int cycle, input bit estimation);
    // {smp, cal, thd, hld, rst}
    if (cycle == 0)                  return {1'b1, estimation, 3'b000};
    if (cycle == 1)                  return 5'b00100;
    if (cycle >= 2 && cycle <= 14)   return 5'b00010;
    return 5'b00001;
  endfunction

  function automatic logic [2:0] phi2_row(input int cycle);
    // {trk, amp, rst}
    if (cycle == 0)                  return 3'b100;
    if (cycle >= 1 && cycle <= 14)   return 3'b010;
    return 3'b001;
  endfunction

  task automatic check_phi1(input int cycle, input bit estimation, input string where);
    check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst} == phi1_row(cycle, estimation),
          $sformatf("%s: phi1 enables %b for cycle %0d", where,
                    {e1_smp, e1_cal, e1_thd, e1_hld, e1_rst}, cycle));
  endtask

  task automatic check_phi2(input int cycle, input string where);
    check({e2_trk, e2_amp, e2_rst} == phi2_row(cycle),
          $sformatf("%s: phi2 enables %b for cycle %0d", where, {e2_trk, e2_amp, e2_rst}, cycle));
  endtask

  task automatic check_idle(input string where);
    check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst, force_dec, fval} == 10'b0000100100,
          {where, ": idle enables"});
  endtask

  // START PULSE
  // Raised at a falling edge so that the next rising edge samples it.
  task automatic pulse_start_next_edge();
    @(negedge clk);
    start <= 1'b1;
    @(posedge clk);
    #1 start <= 1'b0;
  endtask

  // ONE CONVERSION
  // Entered just after the rising edge that opens cycle 0 and left just after the one that ends cycle 15.
  // The decision source models the decision latch: during cycle k it shows the forced value or the
  // comparator's bit b_k of the pattern. restart raises start for the edge that opens cycle 15, with cal and
  // force_val set for the next conversion and inverted right after that edge; busy_start raises start for
  // the edge that opens cycle busy_start (ignored).
  task automatic convert(input logic [14:0] pattern, input bit estimation, input bit forced,
                         input bit restart, input bit next_estimation, input bit next_forced,
                         input int busy_start);
    logic [14:0] expected;

    expected = pattern;
    if (estimation) expected[14] = forced;

    for (int cycle = 0; cycle < 16; cycle++) begin
      check_phi2(cycle, "rising edge");
      check(force_dec == (estimation && cycle == 1), $sformatf("force in cycle %0d", cycle));
      check(fval == (estimation && forced && cycle == 1), $sformatf("fval in cycle %0d", cycle));
      if (cycle == 1) check(valid == 1'b0, "valid lasts one clock");
      if (cycle >= 1) check(bits == published, $sformatf("bits held in cycle %0d", cycle));

      if (cycle >= 1) dec <= force_dec ? fval : pattern[15 - cycle];
      else            dec <= $urandom;

      if (cycle == 14 && restart) begin
        start <= 1'b1;
        cal <= next_estimation;
        force_val <= next_forced;
      end
      if (busy_start >= 1 && cycle == busy_start - 1) start <= 1'b1;

      @(negedge clk);
      #1;
      if (cycle < 15)    check_phi1(cycle + 1, estimation, "falling edge");
      else if (restart)  check_phi1(0, next_estimation, "falling edge, next conversion");
      else               check_phi1(16, 1'b0, "falling edge, back to idle");

      @(posedge clk);
      #1 start <= 1'b0;
      if (cycle == 14 && restart) begin
        cal <= ~next_estimation;
        force_val <= ~next_forced;
      end
    end

    check(valid == 1'b1, "valid at the edge ending cycle 15");
    check(bits == expected, $sformatf("bits %h, expected %h", bits, expected));
    published = bits;
  endtask

  // Starts a conversion from idle and waits for the edge that opens cycle 0.
  task automatic start_from_idle(input bit estimation, input bit forced);
    @(negedge clk);
    cal <= estimation;
    force_val <= forced;
    start <= 1'b1;
    @(posedge clk);
    #1 start <= 1'b0;
    cal <= ~estimation;
    force_val <= ~forced;
    @(negedge clk);
    #1 check_phi1(0, estimation, "falling edge before cycle 0");
    @(posedge clk);
    #1;
  endtask

  // Waits for pre to fall after en or rst_n rises with start held high, checking that no conversion begins.
  task automatic precharge_holds_start(input string after);
    int edges;
    edges = 0;
    while (pre) begin
      @(posedge clk);
      #1 edges++;
      if (pre) check(!e2_trk && !e1_smp, $sformatf("start ignored while pre is high after %s", after));
    end
    check(edges == 5, $sformatf("pre fell on rising edge %0d after %s, expected 5", edges, after));
    check(!e2_trk && !e1_smp, $sformatf("no conversion on the edge that drops pre after %s", after));
  endtask

  // Counts valid pulses over the next twenty rising edges.
  task automatic count_valid(output int count);
    count = 0;
    fork
      begin : watch
        forever @(posedge valid) count++;
      end
      begin
        repeat (20) @(posedge clk);
        disable watch;
      end
    join
  endtask

  initial begin
    int valid_count;
    int valid_spacing_ok;
    real last_valid;

    $timeformat(-9, 1, " ns", 0);

    // WAKE-UP
    // start is held high from the moment en rises: it must take effect only after pre has fallen.
    #100 rst_n = 1'b1;
    #1000;
    check(pre == 1'b1, "pre high in power-down");
    check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst} == '0, "enables off in power-down");
    @(posedge clk);
    #200 en = 1'b1;
    start = 1'b1;
    precharge_holds_start("en");
    @(posedge clk);
    #1 check(!e2_trk, "start seen on the first edge with pre low opens cycle 0 one edge later");
    @(negedge clk);
    #1 check(e1_smp, "phi1 of cycle 0 follows start on the first edge with pre low");
    @(posedge clk);
    #1 start = 1'b0;
    convert(15'h2b5a, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 0);
    @(negedge clk);
    #1 check_idle("after the first conversion");

    // NORMAL CONVERSION
    repeat (3) @(posedge clk);
    start_from_idle(1'b0, 1'b0);
    convert(15'h4c1d, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 0);
    @(negedge clk);
    #1 check_idle("after a normal conversion");
    check(bits == 15'h4c1d, "bits hold after publish");

    // ESTIMATION WITH BOTH FORCED VALUES
    repeat (2) @(posedge clk);
    start_from_idle(1'b1, 1'b1);
    convert(15'h0f0f, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 0);
    repeat (2) @(posedge clk);
    start_from_idle(1'b1, 1'b0);
    convert(15'h7f0f, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 0);

    // START WHILE BUSY
    // Ignored in cycles 1 to 14: the conversion goes on and idle follows.
    for (int cycle = 1; cycle <= 14; cycle += 13) begin
      repeat (2) @(posedge clk);
      start_from_idle(1'b0, 1'b0);
      convert(15'h1234 + cycle, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, cycle);
      @(negedge clk);
      #1 check_idle($sformatf("after a start in cycle %0d", cycle));
    end

    // BACK TO BACK
    // A start at the edge opening cycle 15 of each conversion; valid must come every 16 clocks.
    repeat (2) @(posedge clk);
    start_from_idle(1'b0, 1'b0);
    valid_count = 0;
    valid_spacing_ok = 1;
    last_valid = -1.0;
    fork
      begin
        convert(15'h5555, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 0);
        convert(15'h2aaa, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 0);
        convert(15'h0001, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 0);
        convert(15'h4000, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 0);
      end
      begin
        repeat (70) begin
          @(posedge clk);
          #2;
          if (valid) begin
            valid_count++;
            if (last_valid >= 0.0 && $realtime - last_valid != 16 * PERIOD) valid_spacing_ok = 0;
            last_valid = $realtime;
          end
        end
      end
    join
    check(valid_count == 4, $sformatf("%0d valid pulses in four back-to-back conversions", valid_count));
    check(valid_spacing_ok == 1, "valid every 16 clocks (100 kS/s at 1.6 MHz)");

    // RESET DURING A CONVERSION
    repeat (2) @(posedge clk);
    start_from_idle(1'b0, 1'b0);
    repeat (6) @(posedge clk);
    #100 rst_n = 1'b0;
    #1;
    check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst, force_dec, fval, valid} == '0,
          "rst_n opens every switch at once");
    check(pre == 1'b1, "rst_n raises pre at once");
    start = 1'b1;
    repeat (3) @(posedge clk);
    #1 check({e1_smp, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst} == '0, "enables stay off while rst_n is low");
    check(pre == 1'b1, "pre stays high while rst_n is low");
    #100 rst_n = 1'b1;
    precharge_holds_start("rst_n");
    start = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #1 check_idle("after rst_n");

    // POWER-DOWN DURING A CONVERSION
    start_from_idle(1'b0, 1'b0);
    repeat (4) @(posedge clk);
    #100 en = 1'b0;
    #1;
    check(pre == 1'b1, "en low raises pre at once");
    check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst, force_dec, fval, valid} == '0,
          "en low opens every switch at once");

    // SHORT POWER-DOWN PULSE
    // A 2 ns en pulse in mid-conversion must abort it, so no valid follows.
    #1000 en = 1'b1;
    repeat (8) @(posedge clk);
    start_from_idle(1'b0, 1'b0);
    repeat (5) @(posedge clk);
    #100 en = 1'b0;
    #2 en = 1'b1;
    #1 check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst, force_dec, fval} == '0,
             "a 2 ns en pulse opens every switch");
    check(pre == 1'b1, "a 2 ns en pulse restarts the wake-up count");
    count_valid(valid_count);
    check(valid_count == 0, "the conversion cut by an en pulse raises no valid");

    // SHORT RESET PULSE
    repeat (8) @(posedge clk);
    start_from_idle(1'b0, 1'b0);
    repeat (5) @(posedge clk);
    #100 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    #1 check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst, force_dec, fval} == '0,
             "a 2 ns rst_n pulse opens every switch");
    check(pre == 1'b1, "a 2 ns rst_n pulse restarts the precharge");
    count_valid(valid_count);
    check(valid_count == 0, "the conversion cut by an rst_n pulse raises no valid");

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
