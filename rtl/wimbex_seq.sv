// Conversion sequencer of the WIMBEX cyclic ADC: phase enables, wake-up and decision record.
`timescale 1ns/1ps

module wimbex_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic        cal,
  input  logic        force_val,
  input  logic        dec,
  output logic        e1_smp,     // falling-edge registers, for the next cycle's phi1
  output logic        e1_cal,
  output logic        e1_thd,
  output logic        e1_hld,
  output logic        e1_rst,
  output logic        e2_trk,     // rising-edge registers, for this cycle's phi2
  output logic        e2_amp,
  output logic        e2_rst,
  output logic        force_dec,  // 'force' is a reserved word
  output logic        fval,
  output logic        pre,
  output logic [14:0] bits,
  output logic        valid
);

  // RESETS AND WAKE-UP
  // en low powers down at once and rst_n low stops the sequencer at once; both release through two flops.
  // Either one raises pre, since rst_n leaves the OTA open loop and the CMFB charge wherever the open switches
  // left it. pre falls on the fourth rising edge after the one that first sees both high, so it stays high for
  // at least four clock periods after a wake-up or a reset.
  // One reset net from both pins, since synthesis maps a flop's asynchronous reset from a single signal.
  logic       awake_n;
  logic [3:0] wake;
  logic [1:0] run;
  logic       core_n;

  assign awake_n = en & rst_n;

  always_ff @(posedge clk or negedge awake_n)
    if (!awake_n) wake <= '0;
    else          wake <= {wake[2:0], 1'b1};

  always_ff @(posedge clk or negedge awake_n)
    if (!awake_n) pre <= 1'b1;
    else          pre <= ~wake[3];

  always_ff @(posedge clk or negedge awake_n)
    if (!awake_n) run <= '0;
    else          run <= {run[0], 1'b1};

  assign core_n = run[1];

  // CYCLE STATE
  // next_idle/next_cycle name the cycle that the coming rising edge opens; cycle is the one running now.
  logic       next_idle;
  logic [3:0] next_cycle;
  logic       idle;
  logic [3:0] cycle;
  logic       cal_held;
  logic       force_val_held;
  logic       begin_conversion;

  assign begin_conversion = start & ~pre & (next_idle | next_cycle == 4'd15);

  always_ff @(posedge clk or negedge core_n)
    if (!core_n) begin
      next_idle      <= 1'b1;
      next_cycle     <= '0;
      idle           <= 1'b1;
      cycle          <= '0;
      cal_held       <= 1'b0;
      force_val_held <= 1'b0;
    end else begin
      idle  <= next_idle;
      cycle <= next_cycle;

      if (begin_conversion) begin
        next_idle      <= 1'b0;
        next_cycle     <= '0;
        cal_held       <= cal;
        force_val_held <= force_val;
      end else if (next_idle || next_cycle == 4'd15) begin
        next_idle      <= 1'b1;
        next_cycle     <= '0;
      end else begin
        next_cycle     <= next_cycle + 4'd1;
      end
    end

  // PHI2 ENABLES
  always_ff @(posedge clk or negedge core_n)
    if (!core_n) begin
      e2_trk    <= 1'b0;
      e2_amp    <= 1'b0;
      e2_rst    <= 1'b0;
      force_dec <= 1'b0;
      fval      <= 1'b0;
    end else begin
      e2_trk    <= ~next_idle & next_cycle == 4'd0;
      e2_amp    <= ~next_idle & next_cycle != 4'd0 & next_cycle != 4'd15;
      e2_rst    <= next_idle | next_cycle == 4'd15;
      force_dec <= ~next_idle & next_cycle == 4'd1 & cal_held;
      fval      <= ~next_idle & next_cycle == 4'd1 & cal_held & force_val_held;
    end

  // PHI1 ENABLES
  // Falling-edge registers: at the fall inside cycle n they already hold cycle n+1's phi1.
  always_ff @(negedge clk or negedge core_n)
    if (!core_n) begin
      e1_smp <= 1'b0;
      e1_cal <= 1'b0;
      e1_thd <= 1'b0;
      e1_hld <= 1'b0;
      e1_rst <= 1'b0;
    end else begin
      e1_smp <= ~next_idle & next_cycle == 4'd0;
      e1_cal <= ~next_idle & next_cycle == 4'd0 & cal_held;
      e1_thd <= ~next_idle & next_cycle == 4'd1;
      e1_hld <= ~next_idle & next_cycle >= 4'd2 & next_cycle <= 4'd14;
      e1_rst <= next_idle | next_cycle == 4'd15;
    end

  // DECISION RECORD
  // b_k is taken at the falling edge inside cycle k, while the decision latch is open and settled.
  logic [14:0] record;

  always_ff @(negedge clk or negedge core_n)
    if (!core_n)                          record <= '0;
    else if (!idle && cycle != 4'd0)      record[4'd15 - cycle] <= dec;

  // PUBLISH
  always_ff @(posedge clk or negedge core_n)
    if (!core_n) begin
      bits  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= ~idle & cycle == 4'd15;
      if (~idle & cycle == 4'd15) bits <= record;
    end

endmodule

// Thin wrapper for ngspice d_cosim: one input vector and one output vector.
// din  = {dec, force_val, cal, start, en, rst_n, clk}                       (din[0] = clk)
// dout = {valid, bits[14:0], pre, fval, force_dec, e2_rst, e2_amp, e2_trk,
//         e1_rst, e1_hld, e1_thd, e1_cal, e1_smp}                          (dout[0] = e1_smp)
module wimbex_seq_cosim (
  input  logic [6:0]  din,
  output logic [26:0] dout
);

  wimbex_seq sequencer (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .en        (din[2]),
    .start     (din[3]),
    .cal       (din[4]),
    .force_val (din[5]),
    .dec       (din[6]),
    .e1_smp    (dout[0]),
    .e1_cal    (dout[1]),
    .e1_thd    (dout[2]),
    .e1_hld    (dout[3]),
    .e1_rst    (dout[4]),
    .e2_trk    (dout[5]),
    .e2_amp    (dout[6]),
    .e2_rst    (dout[7]),
    .force_dec (dout[8]),
    .fval      (dout[9]),
    .pre       (dout[10]),
    .bits      (dout[25:11]),
    .valid     (dout[26])
  );

endmodule
