// Phase sequencer of the Dashu half-bridge
//
// The carrier is clk/4, and each clock is one quarter of it: P on, dead, N on,
// dead. Bursts of on_cycles carrier cycles alternate with off_cycles cycles of
// park (N held on, phase_n high), and the last quarter of every park is dead,
// so a dead quarter always lies between the park and a P quarter. We wake into
// a one-cycle park from the reset state, so P comes five clocks after the first
// edge that samples en. With en low the sequencer walks back to its reset state.
// Its supply is switched off in power-down, so it needs no clock gate, and the
// bias enable is buffered outside it.

`timescale 1ns / 1ps

module dashu_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [11:0] on_cycles,
    input  logic [11:0] off_cycles,
    output logic        phase_p,
    output logic        phase_n
);

  localparam logic [1:0] QUARTER_P = 2'd0;
  localparam logic [1:0] QUARTER_N = 2'd2;
  localparam logic [1:0] QUARTER_LAST = 2'd3;

  logic en_meta, en_sync;
  logic burst, burst_next;
  logic [1:0] quarter, quarter_next;
  logic [11:0] count, count_next;
  logic phase_p_next, phase_n_next;
  logic last_cycle, section_end, on_zero, off_zero;

  // en synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // Each section loads count with its length and counts it down to 1. The
  // wake-up park starts from the cleared count, so 0 marks a last cycle too.
  // A continuous wave reloads its off_cycles of zero at every cycle's end,
  // which keeps it in the burst.
  assign last_cycle = count[11:1] == '0;
  assign section_end = quarter == QUARTER_LAST && last_cycle;
  assign on_zero = on_cycles == '0;
  assign off_zero = off_cycles == '0;

  // next quarter
  always_comb begin
    burst_next = burst;
    quarter_next = quarter + 2'd1;
    count_next = count;

    if (!en_sync) begin
      // A P quarter goes to a dead quarter first and then to the park.
      burst_next = 1'b0;
      quarter_next = phase_p ? QUARTER_LAST : 2'd0;
      count_next = '0;
    end else if (section_end) begin
      // on_cycles of zero holds the park, off_cycles of zero never parks
      burst_next = !on_zero && (!burst || off_zero);
      count_next = burst ? off_cycles : on_cycles;
    end else begin
      count_next = count - {11'd0, quarter == QUARTER_LAST};
    end
  end

  // phases for the next quarter
  always_comb begin
    phase_p_next = burst_next && quarter_next == QUARTER_P;
    if (burst_next) phase_n_next = quarter_next == QUARTER_N;
    else if (!en_sync) phase_n_next = quarter_next != QUARTER_LAST;
    else phase_n_next = !(quarter_next == QUARTER_LAST && last_cycle && !on_zero);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      burst   <= 1'b0;
      quarter <= 2'd0;
      count   <= '0;
      phase_p <= 1'b0;
      phase_n <= 1'b1;
    end else begin
      burst   <= burst_next;
      quarter <= quarter_next;
      count   <= count_next;
      phase_p <= phase_p_next;
      phase_n <= phase_n_next;
    end

endmodule
