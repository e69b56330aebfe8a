// Self-checking bench of the conversion sequencer driving the real-number stage with its noise off.
`timescale 1ns/1ps

module wimbex_seq_tb;

  localparam real PERIOD = 625.0;
  localparam int  CYCLES = 16;
  localparam int  EDGE_LIMIT = 2200;   // about twice what the sequence below takes
  localparam int  WAKE_EDGES = 5;      // pre falls on the fourth edge after the first one that sees en and rst_n high

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b0;
  logic        cal = 1'b0;
  logic        force_val = 1'b0;
  real         vin = 0.0;
  logic        dec;
  logic        e1_smp, e1_cal, e1_thd, e1_hld, e1_rst;
  logic        e2_trk, e2_amp, e2_rst;
  logic        force_dec, fval, pre, valid;
  logic [14:0] bits;

  wimbex_seq dut (.*);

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

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  int checks = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failed++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failed);
  endtask

  // A stalled sequence fails instead of running on.
  int edges = 0;

  always @(posedge clk) begin
    edges++;
    if (edges > EDGE_LIMIT) begin
      check(1'b0, $sformatf("sequence still running after %0d rising edges", EDGE_LIMIT));
      report();
      $finish;
    end
  end

  // CASE LIST
  // Jobs 0 and 1 are the estimation runs with force_val 0 and 1, then one job for each input of the case file.
  localparam int ESTIMATE_LOW = 0;
  localparam int ESTIMATE_HIGH = 1;
  localparam int FIRST = 2;
  localparam int MIN_CONVERSIONS = 8;

  real   beta, zero, gain;
  real   job_vin [$];
  bit    job_cal [$];
  bit    job_force [$];
  string job_record [$];
  int    job_code [$];

  function automatic bit is_record(input string text);
    if (text.len() != 15) return 1'b0;
    for (int i = 0; i < 15; i++)
      if (text[i] != "0" && text[i] != "1") return 1'b0;
    return 1'b1;
  endfunction

  task automatic load_cases(input string path);
    int    file, number, words, force_word, code_word;
    string line, kind, text, extra;
    real   value;
    bit    seen_beta, seen_offset, seen_gain;
    string estimates [2];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "wimbex_seq_tb: cannot open case file %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      words = $sscanf(line, "%s", kind);
      if (words <= 0 || kind.substr(0, 0) == "#") continue;

      if (kind == "beta" || kind == "offset" || kind == "gain") begin
        if ($sscanf(line, "%s %f %s", kind, value, extra) != 2 || value - value != 0.0)
          $fatal(1, "wimbex_seq_tb: %s:%0d: %s is not a number", path, number, kind);
        if (kind == "beta" && seen_beta || kind == "offset" && seen_offset || kind == "gain" && seen_gain)
          $fatal(1, "wimbex_seq_tb: %s:%0d: %s given twice", path, number, kind);
        if (kind == "beta") begin
          beta = value;
          seen_beta = 1'b1;
        end else if (kind == "offset") begin
          zero = value;
          seen_offset = 1'b1;
        end else begin
          gain = value;
          seen_gain = 1'b1;
        end
      end else if (kind == "estimate") begin
        if ($sscanf(line, "%s %d %s %s", kind, force_word, text, extra) != 3 || force_word < 0 || force_word > 1
            || !is_record(text) || estimates[force_word] != "")
          $fatal(1, "wimbex_seq_tb: %s:%0d: not a new 'estimate force_val record'", path, number);
        estimates[force_word] = text;
      end else if (kind == "convert") begin
        if ($sscanf(line, "%s %f %s %d %s", kind, value, text, code_word, extra) != 4 || value - value != 0.0
            || !is_record(text) || code_word < 0 || code_word > 1023)
          $fatal(1, "wimbex_seq_tb: %s:%0d: not 'convert vin record code'", path, number);
        job_vin.push_back(value);
        job_cal.push_back(1'b0);
        job_force.push_back(1'b0);
        job_record.push_back(text);
        job_code.push_back(code_word);
      end else begin
        $fatal(1, "wimbex_seq_tb: %s:%0d: unknown line %s", path, number, kind);
      end
    end
    $fclose(file);

    if (!seen_beta || !seen_offset || !seen_gain)
      $fatal(1, "wimbex_seq_tb: %s lacks beta, offset or gain", path);
    if (estimates[0] == "" || estimates[1] == "")
      $fatal(1, "wimbex_seq_tb: %s lacks an estimation record", path);
    if (job_vin.size() < MIN_CONVERSIONS)
      $fatal(1, "wimbex_seq_tb: %s holds %0d conversions, fewer than %0d", path, job_vin.size(), MIN_CONVERSIONS);

    for (int forced = 1; forced >= 0; forced--) begin
      job_vin.push_front(0.0);
      job_cal.push_front(1'b1);
      job_force.push_front(forced[0]);
      job_record.push_front(estimates[forced]);
      job_code.push_front(-1);
    end
  endtask

  // HOST DECODING
  // The same sums, in the same order, as the host's reconstruct, offset and code.
  function automatic int decode(input logic [14:0] record);
    real x, level;
    x = 0.0;
    for (int i = 0; i < 15; i++) x += (record[14 - i] ? 1.0 : -1.0) * beta ** -(i + 1);
    x = x - zero;
    level = $floor(512 + gain * x + 0.5);
    if (level < 0.0) return 0;
    if (level > 1023.0) return 1023;
    return $rtoi(level);
  endfunction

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
    check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst} === phi1_row(cycle, estimation),
          $sformatf("%s: phi1 enables %b for cycle %0d", where, {e1_smp, e1_cal, e1_thd, e1_hld, e1_rst}, cycle));
  endtask

  task automatic check_phi2(input int cycle, input string where);
    check({e2_trk, e2_amp, e2_rst} === phi2_row(cycle),
          $sformatf("%s: phi2 enables %b for cycle %0d", where, {e2_trk, e2_amp, e2_rst}, cycle));
  endtask

  task automatic check_idle(input string where);
    check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst, force_dec, fval} === 10'b0000100100,
          {where, ": idle enables"});
  endtask

  // Reset values of every output: each switch open and pre high.
  task automatic check_reset(input string where);
    check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst, force_dec, fval} === '0,
          {where, ": every switch open"});
    check(valid === 1'b0 && bits === '0, {where, ": valid and bits cleared"});
    check(pre === 1'b1, {where, ": pre high"});
  endtask

  function automatic bit converting();
    return e1_smp || e1_cal || e1_thd || e1_hld || e2_trk || e2_amp || force_dec || fval;
  endfunction

  // VALID
  // Every pulse is one clock wide and its rise time is kept, so a section can check the spacing of its own.
  int      completed = 0;
  realtime valid_times [$];
  realtime valid_rise = -1.0;

  always @(posedge valid) begin
    valid_rise = $realtime;
    valid_times.push_back($realtime);
  end

  always @(negedge valid)
    if (valid_rise >= 0.0) begin
      check($realtime - valid_rise == PERIOD, $sformatf("valid %0t wide", $realtime - valid_rise));
      valid_rise = -1.0;
    end

  task automatic check_spacing(input int first, input int count, input string where);
    check(valid_times.size() == first + count,
          $sformatf("%s: %0d valid pulses for %0d conversions", where, valid_times.size() - first, count));
    for (int i = first + 1; i < valid_times.size(); i++)
      check(valid_times[i] - valid_times[i - 1] == CYCLES * PERIOD,
            $sformatf("%s: valid %0t after the one before, not 16 clocks", where, valid_times[i] - valid_times[i - 1]));
  endtask

  // INPUTS
  // Applied at a falling edge or just after a rising one, at least half a period before the edge that takes start.
  task automatic apply(input int job);
    vin = job_vin[job];
    cal = job_cal[job];
    force_val = job_force[job];
  endtask

  // ONE CONVERSION
  // Entered just after the rising edge that opens cycle 0 and left just after the one that ends cycle 15. With
  // next_job set, start is raised for the edge that opens cycle 15 and the next job's inputs are applied, and cal
  // and force_val are inverted right after that edge. While start_held is set, start is left high and is dropped
  // only before the last conversion's cycle 15. busy_start raises start for the edge that opens that cycle.
  logic [14:0] published = '0;
  bit          start_held = 1'b0;

  task automatic convert(input int job, input int next_job, input int busy_start);
    bit estimation, forced;
    int expected_code;

    estimation = job_cal[job];
    forced = job_force[job];
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      check_phi2(cycle, $sformatf("job %0d, rising edge", job));
      check(force_dec === (estimation && cycle == 1),
            $sformatf("job %0d: force %b in cycle %0d", job, force_dec, cycle));
      check(fval === (estimation && forced && cycle == 1),
            $sformatf("job %0d: fval %b in cycle %0d", job, fval, cycle));
      if (cycle == 1) check(valid === 1'b0, "valid lasts one clock");
      if (cycle >= 1) check(bits === published, $sformatf("job %0d: bits held in cycle %0d", job, cycle));

      if (cycle == 14 && next_job >= 0) begin
        apply(next_job);
        start = 1'b1;
      end
      if (cycle == 14 && next_job < 0 && start_held) begin
        start = 1'b0;
        start_held = 1'b0;
      end
      if (busy_start >= 1 && cycle == busy_start - 1) start = 1'b1;

      @(negedge clk);
      #1;
      if (cycle < 15)          check_phi1(cycle + 1, estimation, $sformatf("job %0d, falling edge", job));
      else if (next_job >= 0)  check_phi1(0, job_cal[next_job], $sformatf("job %0d, falling edge before job %0d",
                                                                           job, next_job));
      else                     check_phi1(16, 1'b0, $sformatf("job %0d, falling edge back to idle", job));

      @(posedge clk);
      #1;
      if (!start_held) start = 1'b0;
      if (cycle == 14 && next_job >= 0) begin
        cal = ~job_cal[next_job];
        force_val = ~job_force[next_job];
      end
    end

    check(valid === 1'b1, $sformatf("job %0d: valid at the edge ending cycle 15", job));
    check($sformatf("%b", bits) == job_record[job],
          $sformatf("job %0d (%0.3f V): record %b, expected %s", job, job_vin[job], bits, job_record[job]));
    if (estimation) begin
      check(bits[14] === forced, $sformatf("job %0d: b1 %b, forced %b", job, bits[14], forced));
    end else begin
      expected_code = job_code[job];
      check(decode(bits) == expected_code,
            $sformatf("job %0d (%0.3f V): code %0d, expected %0d", job, job_vin[job], decode(bits), expected_code));
    end
    published = bits;
    completed++;
  endtask

  // Starts a job from idle and waits for the edge that opens cycle 0.
  task automatic start_from_idle(input int job, input bit hold);
    @(negedge clk);
    apply(job);
    start <= 1'b1;
    start_held = hold;
    @(posedge clk);
    #1;
    if (!hold) start <= 1'b0;
    cal <= ~job_cal[job];
    force_val <= ~job_force[job];
    @(negedge clk);
    #1 check_phi1(0, job_cal[job], $sformatf("job %0d, falling edge before cycle 0", job));
    @(posedge clk);
    #1;
  endtask

  // WAKE-UP
  // Called just after en or rst_n rises between two edges. Counts rising edges until pre falls and checks that
  // nothing converts meanwhile; with pulse_edge set, start is high for that edge alone.
  task automatic wake_up(input string after, input int pulse_edge);
    int count;
    count = 0;
    while (pre !== 1'b0 && count < 3 * WAKE_EDGES) begin
      if (pulse_edge > 0 && count == pulse_edge - 1) start = 1'b1;
      @(posedge clk);
      #1 count++;
      if (pulse_edge > 0 && count == pulse_edge) start = 1'b0;
      if (pre) check(!converting(), $sformatf("start ignored while pre is high after %s", after));
    end
    check(count == WAKE_EDGES,
          $sformatf("pre fell on rising edge %0d after %s, expected %0d", count, after, WAKE_EDGES));
    check(!converting(), $sformatf("no conversion on the edge that drops pre after %s", after));
  endtask

  // Called just after the edge that drops pre with start high: the next edge takes start, the one after opens
  // cycle 0.
  task automatic open_after_wake_up(input int job, input string after);
    @(posedge clk);
    #1 check(!e2_trk,
             $sformatf("start seen on the first edge with pre low after %s opens cycle 0 one edge later", after));
    @(negedge clk);
    #1 check_phi1(0, job_cal[job],
                  $sformatf("phi1 of cycle 0 follows start on the first edge with pre low after %s", after));
    @(posedge clk);
    #1 start = 1'b0;
    start_held = 1'b0;
  endtask

  // Watches a number of rising edges for any conversion or valid.
  task automatic check_quiet(input int count, input string where);
    int pulses;
    bit active;
    pulses = valid_times.size();
    active = 1'b0;
    repeat (count) begin
      @(posedge clk);
      #1 active |= converting();
      @(negedge clk);
      #1 active |= converting();
    end
    check(!active, $sformatf("%s: no conversion", where));
    check(valid_times.size() == pulses, $sformatf("%s: no valid", where));
  endtask

  // CUT CONVERSION
  // en or rst_n falls 100 ns after the edge that opens cycle cut_cycle. start is then held high through the stop
  // and the wake-up, so the job after must wait for pre to fall.
  task automatic cut_and_resume(input bit by_en, input int cut_job, input int cut_cycle, input int next_job);
    string pin;
    int    pulses;

    pin = by_en ? "en" : "rst_n";
    start_from_idle(cut_job, 1'b0);
    pulses = valid_times.size();
    repeat (cut_cycle) @(posedge clk);
    #100;
    if (by_en) en = 1'b0;
    else       rst_n = 1'b0;
    #1 check_reset({pin, " low in cycle ", $sformatf("%0d", cut_cycle)});
    published = '0;

    apply(next_job);
    start = 1'b1;
    start_held = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1 check({e1_smp, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst} === '0,
               $sformatf("enables stay off while %s is low", pin));
      check(pre === 1'b1, $sformatf("pre stays high while %s is low", pin));
    end
    #100;
    if (by_en) en = 1'b1;
    else       rst_n = 1'b1;
    wake_up(pin, 0);
    open_after_wake_up(next_job, pin);
    convert(next_job, -1, 0);
    check(valid_times.size() == pulses + 1, $sformatf("the conversion cut by %s raises no valid", pin));
    @(negedge clk);
    #1 check_idle($sformatf("after the conversion that follows %s", pin));
  endtask

  // SHORT STOP PULSE
  // A 2 ns pulse on en or rst_n in mid-conversion must abort it and start the wake-up count again. A start pulse
  // during that wake-up is dropped, and the next conversion from idle is correct.
  task automatic short_stop(input bit by_en, input int cut_job, input int next_job);
    string pin;
    int    pulses;

    pin = by_en ? "en" : "rst_n";
    repeat (2) @(posedge clk);
    start_from_idle(cut_job, 1'b0);
    pulses = valid_times.size();
    repeat (5) @(posedge clk);
    #100;
    if (by_en) en = 1'b0;
    else       rst_n = 1'b0;
    #2;
    if (by_en) en = 1'b1;
    else       rst_n = 1'b1;
    #1 check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst, force_dec, fval} === '0,
             $sformatf("a 2 ns %s pulse opens every switch", pin));
    check(pre === 1'b1, $sformatf("a 2 ns %s pulse restarts the wake-up count", pin));
    published = '0;
    wake_up({"a 2 ns ", pin, " pulse"}, 3);
    check_quiet(CYCLES + 4, {"start pulse during the wake-up after a 2 ns ", pin, " pulse"});
    check_idle({"after a start pulse during the wake-up after a 2 ns ", pin, " pulse"});
    start_from_idle(next_job, 1'b0);
    convert(next_job, -1, 0);
    check(valid_times.size() == pulses + 1, $sformatf("the conversion cut by a 2 ns %s pulse raises no valid", pin));
    @(negedge clk);
    #1 check_idle($sformatf("after the conversion that follows a 2 ns %s pulse", pin));
  endtask

  initial begin
    string cases_path;
    int    first_valid;
    int    last;

    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("cases=%s", cases_path)) $fatal(1, "wimbex_seq_tb: no +cases=FILE");
    load_cases(cases_path);
    last = job_vin.size() - 1;

    // POWER-DOWN
    #100 rst_n = 1'b1;
    #1000;
    check(pre === 1'b1, "pre high in power-down");
    check({e1_smp, e1_cal, e1_thd, e1_hld, e1_rst, e2_trk, e2_amp, e2_rst} === '0, "enables off in power-down");

    // WAKE-UP WITH START HELD
    // start is high from the moment en rises, and takes effect only after pre has fallen.
    @(posedge clk);
    #200;
    apply(FIRST);
    en = 1'b1;
    start = 1'b1;
    start_held = 1'b1;
    wake_up("en", 0);
    open_after_wake_up(FIRST, "en");
    convert(FIRST, -1, 0);
    @(negedge clk);
    #1 check_idle("after the first conversion");

    // NORMAL CONVERSION
    repeat (3) @(posedge clk);
    start_from_idle(last, 1'b0);
    convert(last, -1, 0);
    @(negedge clk);
    #1 check_idle("after a normal conversion");
    check(bits === published, "bits hold after publish");

    // ESTIMATION WITH BOTH FORCED VALUES
    repeat (2) @(posedge clk);
    start_from_idle(ESTIMATE_HIGH, 1'b0);
    convert(ESTIMATE_HIGH, -1, 0);
    repeat (2) @(posedge clk);
    start_from_idle(ESTIMATE_LOW, 1'b0);
    convert(ESTIMATE_LOW, -1, 0);

    // START WHILE BUSY
    // Ignored in cycles 1 to 14: the conversion goes on and idle follows.
    for (int cycle = 1; cycle <= 14; cycle += 13) begin
      repeat (2) @(posedge clk);
      start_from_idle(FIRST + cycle, 1'b0);
      convert(FIRST + cycle, -1, 0);
      @(negedge clk);
      #1 check_idle($sformatf("after a start in cycle %0d", cycle));
    end

    // BACK TO BACK
    // Every case, then both estimation runs, with a start pulse every 16 clocks at the edge opening cycle 15.
    repeat (2) @(posedge clk);
    first_valid = valid_times.size();
    start_from_idle(FIRST, 1'b0);
    for (int job = FIRST; job <= last; job++)
      convert(job, job < last ? job + 1 : ESTIMATE_HIGH, 0);
    convert(ESTIMATE_HIGH, ESTIMATE_LOW, 0);
    convert(ESTIMATE_LOW, -1, 0);
    check_spacing(first_valid, last - FIRST + 3, "start pulses every 16 clocks");
    @(negedge clk);
    #1 check_idle("after the back-to-back conversions");

    // START HELD HIGH
    repeat (2) @(posedge clk);
    first_valid = valid_times.size();
    start_from_idle(FIRST + 3, 1'b1);
    convert(FIRST + 3, ESTIMATE_HIGH, 0);
    convert(ESTIMATE_HIGH, last - 2, 0);
    convert(last - 2, ESTIMATE_LOW, 0);
    convert(ESTIMATE_LOW, FIRST + 5, 0);
    convert(FIRST + 5, -1, 0);
    check_spacing(first_valid, 5, "start held high");
    @(negedge clk);
    #1 check_idle("after start held high");

    // STOPS IN MID-CONVERSION
    repeat (2) @(posedge clk);
    cut_and_resume(1'b1, FIRST + 1, 6, last - 1);
    repeat (2) @(posedge clk);
    cut_and_resume(1'b0, ESTIMATE_HIGH, 1, FIRST + 2);
    short_stop(1'b1, FIRST + 4, ESTIMATE_HIGH);
    short_stop(1'b0, FIRST + 6, FIRST + 7);

    check(valid_times.size() == completed,
          $sformatf("%0d valid pulses for %0d completed conversions", valid_times.size(), completed));
    report();
    $finish;
  end

endmodule
