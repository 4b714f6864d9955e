// Phase sequencer of the Dashu half-bridge
//
// Each clock is one quarter of the carrier (P on, dead, N on, dead). Bursts of
// on_cycles carrier cycles alternate with parks of off_cycles cycles with N held
// on (off_cycles of zero gives a continuous wave, on_cycles of zero holds the
// park). Both counts are sampled on the edge that starts the last quarter of a
// burst or park, which picks what follows, so that quarter is already dead
// when a burst follows a park. P comes five clocks after the first edge that samples
// en, and a low en seen by the synchroniser takes the sequencer back to its
// reset state (from a P quarter through one dead quarter), so P comes again
// only after a new wake-up park.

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
  logic last_cycle, on_zero, off_zero;

  // en synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // A section is counted down from its length to 1, one step each time an N
  // quarter ends. From the last quarter of a section's last cycle, burst and
  // count already hold the next section. The reset state is a one-cycle park
  // with the cleared count.
  assign last_cycle = count[11:1] == '0;
  assign on_zero = on_cycles == '0;
  assign off_zero = off_cycles == '0;

  // next quarter
  always_comb begin
    burst_next = burst;
    quarter_next = quarter + 2'd1;
    count_next = count;

    if (!en_sync) begin
      // A P quarter goes to a dead quarter first. That quarter holds a park
      // next, so it ends in the reset state whatever en does.
      burst_next = 1'b0;
      quarter_next = phase_p ? QUARTER_LAST : QUARTER_P;
      count_next = '0;
    end else if (quarter == QUARTER_N) begin
      if (!last_cycle) count_next = count - 12'd1;
      else if (burst && !off_zero) begin
        burst_next = 1'b0;
        count_next = off_cycles;
      end else begin
        // on_cycles of zero holds the park, one cycle at a time
        burst_next = !on_zero;
        count_next = on_cycles;
      end
    end
  end

  // Phases for the next quarter. N holds through every park quarter that
  // does not follow a P quarter: a burst's last N quarter runs straight into
  // the park with N held, so a burst ends with no switching edge, and only a
  // P quarter cut by a low en goes through a dead quarter first. The last
  // quarter of a park is dead when a burst follows. P also waits for the dead
  // quarter in its register, so a count that changes at its sampling edge can
  // cost a P quarter but never the dead one.
  always_comb begin
    phase_p_next = burst_next && quarter_next == QUARTER_P && !phase_n;
    phase_n_next = quarter_next == QUARTER_N || (!burst_next && !phase_p);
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
