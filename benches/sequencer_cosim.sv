// Co-simulation wrapper of the sequencer for ngspice's d_cosim
//
// d_cosim takes one Icarus instance a process, so a bench with several cases
// in one run gets COPIES sequencers behind one input and one output vector.
// d_cosim maps the first node of a list to the most significant bit. Each
// copy takes clk, rst_n and en in and gives phase_p and phase_n out. The burst
// settings are those of the 1 kHz, 20% train.

`timescale 1ns / 1ps

module sequencer_cosim #(
    parameter int COPIES = 1
) (
    input  logic [3*COPIES-1:0] inputs,
    output logic [2*COPIES-1:0] outputs
);

  for (genvar copy = 0; copy < COPIES; copy++) begin : case_copy
    localparam int In = 3 * (COPIES - copy) - 1;
    localparam int Out = 2 * (COPIES - copy) - 1;

    dashu_sequencer sequencer (
        .clk(inputs[In]),
        .rst_n(inputs[In-1]),
        .en(inputs[In-2]),
        .on_cycles(12'd196),
        .off_cycles(12'd786),
        .phase_p(outputs[Out]),
        .phase_n(outputs[Out-1])
    );
  end

endmodule
