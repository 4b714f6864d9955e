// Co-simulation wrapper of the sequencer for ngspice's d_cosim
//
// d_cosim takes one Icarus instance a process, so a bench with several cases
// in one run gets COPIES sequencers behind one input and one output vector.
// d_cosim maps the first node of a list to the most significant bit, and
// each copy takes three bits each way: clk, rst_n, en in and phase_p,
// phase_n, bias_en out. The burst settings are those of the 1 kHz, 20% train.

`timescale 1ns / 1ps

module sequencer_cosim #(
    parameter int COPIES = 1
) (
    input  logic [3*COPIES-1:0] inputs,
    output logic [3*COPIES-1:0] outputs
);

  for (genvar copy = 0; copy < COPIES; copy++) begin : case_copy
    localparam int Top = 3 * (COPIES - copy) - 1;

    dashu_sequencer sequencer (
        .clk(inputs[Top]),
        .rst_n(inputs[Top-1]),
        .en(inputs[Top-2]),
        .on_cycles(12'd196),
        .off_cycles(12'd786),
        .phase_p(outputs[Top]),
        .phase_n(outputs[Top-1]),
        .bias_en(outputs[Top-2])
    );
  end

endmodule
