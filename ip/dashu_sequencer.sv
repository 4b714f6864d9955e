// Phase sequencer of the Dashu half-bridge
//
// The carrier is clk/4, and each clock is one quarter of it: P on, dead, N on,
// dead. Bursts of on_cycles carrier cycles alternate with off_cycles cycles of
// park (N held on, phase_n high), and the last quarter of every park is dead,
// so a dead quarter always lies between the park and a P quarter. We wake into
// a one-cycle park from the reset state, so P comes five clocks after the first
// edge that samples en. With en low the sequencer walks back to its reset state
// and then gates its own clock, so only the synchroniser sees clk. bias_en is
// en through a buffer and never waits for a clock.

`timescale 1ns / 1ps

module dashu_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [11:0] on_cycles,
    input  logic [11:0] off_cycles,
    output logic        phase_p,
    output logic        phase_n,
    output logic        bias_en
);

  typedef enum logic [1:0] {
    WAKE  = 2'd0,
    BURST = 2'd1,
    REST  = 2'd2
  } section_t;

  localparam logic [1:0] QUARTER_P = 2'd0;
  localparam logic [1:0] QUARTER_N = 2'd2;
  localparam logic [1:0] QUARTER_LAST = 2'd3;

  logic en_meta, en_sync;
  logic gclk, clock_enable;
  section_t section, section_next;
  logic [1:0] quarter, quarter_next;
  logic [11:0] count, count_next;
  logic phase_p_next, phase_n_next;
  logic at_reset, last_cycle, burst_next;

  // power-down path
  sg13g2_buf_2 bias_buffer (
      .X(bias_en),
      .A(en)
  );

  // en synchroniser, the only flops on the free clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // clock gate
  assign at_reset = section == WAKE && quarter == 2'd0 && count == '0 && phase_n && !phase_p;
  assign clock_enable = en_sync || !at_reset;

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(clock_enable)
  );

  // next quarter
  always_comb begin
    section_next = section;
    quarter_next = quarter + 2'd1;
    count_next = count;
    last_cycle = 1'b0;

    if (!en_sync) begin
      // A P quarter goes to a dead quarter first and then to the park.
      section_next = WAKE;
      quarter_next = phase_p ? QUARTER_LAST : 2'd0;
      count_next = '0;
    end else begin
      case (section)
        WAKE: last_cycle = 1'b1;
        BURST: last_cycle = count == on_cycles - 12'd1;
        default: last_cycle = off_cycles == '0 || count == off_cycles - 12'd1;
      endcase

      if (quarter == QUARTER_LAST) begin
        count_next = last_cycle ? '0 : count + 12'd1;
        if (last_cycle) begin
          if (on_cycles == '0) section_next = REST;
          else if (section == BURST && off_cycles != '0) section_next = REST;
          else section_next = BURST;
        end
      end

      // on_cycles of zero holds the park without counting
      if (on_cycles == '0 && section != BURST) begin
        section_next = REST;
        quarter_next = 2'd0;
        count_next = '0;
      end
    end
  end

  // phases for the next quarter
  always_comb begin
    burst_next = section_next == BURST;
    phase_p_next = burst_next && quarter_next == QUARTER_P;
    phase_n_next = burst_next ? quarter_next == QUARTER_N
                              : !(quarter_next == QUARTER_LAST && last_cycle && en_sync && on_cycles != '0);
    if (!en_sync && quarter_next == QUARTER_LAST) phase_n_next = 1'b0;
  end

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      section <= WAKE;
      quarter <= 2'd0;
      count   <= '0;
      phase_p <= 1'b0;
      phase_n <= 1'b1;
    end else begin
      section <= section_next;
      quarter <= quarter_next;
      count   <= count_next;
      phase_p <= phase_p_next;
      phase_n <= phase_n_next;
    end

endmodule
