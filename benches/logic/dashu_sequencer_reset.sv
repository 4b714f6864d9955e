// Reset test of the sequencer: every output known after rst_n from an unknown power-up

`timescale 1ns / 1ps

module dashu_sequencer_reset;

  localparam real PERIOD = 1000.0 / 3.928;

  // every input and every flop starts unknown
  logic clk;
  logic rst_n;
  logic en;
  logic [11:0] on_cycles;
  logic [11:0] off_cycles;
  wire phase_p, phase_n;

  int unknowns = 0;
  int checks = 0;
  string step = "";

  dashu_sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .on_cycles(on_cycles),
      .off_cycles(off_cycles),
      .phase_p(phase_p),
      .phase_n(phase_n)
  );

  task automatic count_unknown(input string name, input logic value);
    checks++;
    if ($isunknown(value)) begin
      unknowns++;
      $display("UNKNOWN at %0.3f ns, %s: %s is %b", $realtime, step, name, value);
    end
  endtask

  task automatic check_outputs;
    count_unknown("phase_p", phase_p);
    count_unknown("phase_n", phase_n);
  endtask

  task automatic clock(input int count);
    repeat (count) begin
      clk = 1'b1;
      #1.0 check_outputs();
      #(PERIOD / 2.0 - 1.0) clk = 1'b0;
      #1.0 check_outputs();
      #(PERIOD / 2.0 - 1.0);
    end
  endtask

  initial begin
    #10.0;
    step = "rst_n asserted, clock and inputs unknown";
    rst_n = 1'b0;
    #10.0 check_outputs();

    step = "rst_n asserted, en driven";
    en = 1'b0;
    #10.0 check_outputs();
    en = 1'b1;
    #10.0 check_outputs();
    en = 1'bx;

    step = "rst_n asserted, clock running, en and counts unknown";
    clk = 1'b0;
    #(PERIOD / 2.0);
    clock(8);

    step = "rst_n released, en low, counts unknown";
    en = 1'b0;
    #10.0 rst_n = 1'b1;
    clock(12);

    step = "wake-up and a burst";
    on_cycles = 12'd2;
    off_cycles = 12'd1;
    #10.0 en = 1'b1;
    clock(40);

    step = "power-down";
    en = 1'b0;
    clock(12);

    $display("reset test: %0d unknown outputs in %0d checks", unknowns, checks);
    $display("logic.reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
