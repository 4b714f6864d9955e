// Real-number model of the Dashu core driving its transducer
//
// Each switch is its on-resistance when on and its leakage when off, with a body diode (a fixed drop and a
// slope) to its own rail. Together they drive the switch-node capacitance (transducer C0, switch drains and
// shunt array) and the transducer's two series branches. A switch follows its phase after the delays
// measured on the transistors, the on-time trim's at the code in use ahead of the shifter's and driver's,
// each gate edge draws the energy measured there, and the reference, the shifters and the trim pair draw
// a constant current. The phases come from the chip's own sequencer RTL on a 3.928 MHz
// clock, and every parameter comes from the file that the model or trim bench writes.

`timescale 1ns / 1fs

module dashu_model;

  // The node is solved exactly over each step for that step's conductances, so Ron times the node
  // capacitance (about 2 ns) sets no stability limit, and the step only sets how finely edges and the
  // branches are resolved. At 0.25 ns an edge lands at most 0.25 ns late against 3 ns delays and 250 ns
  // quarters, and the motional current moves by under 0.1% of its peak in one step. A 1 kHz train of
  // three periods is then 12 million steps.
  localparam real STEP_NS = 0.25;
  localparam real CLOCK_NS = 1.0e9 / 3.928e6;
  localparam real PI = 3.14159265358979;

  // The motional current's fundamental is summed every eighth step, about 500 samples a carrier cycle.
  localparam integer STRIDE = 8;

  // parameters from the bench, SI units
  real vhv, vdd;
  real ron_p, ron_n, roff_p, roff_n;
  real diode_drop_p, diode_res_p, diode_drop_n, diode_res_n;
  real c0, c_drain, c_array;
  real rm, lm, cm, r3, l3, c3;
  real delay_p_on, delay_p_off, delay_n_on, delay_n_off;
  real gate_p_on, gate_p_off, gate_n_on, gate_n_off;
  real i_bias, i_shift_hv, i_shift_vdd;
  real trim_rise_p, trim_fall_p, trim_rise_n, trim_fall_n, i_trim;

  // run
  logic ready = 1'b0;
  integer on_cycles, off_cycles, cycles;
  real wave_from;
  integer wave_file, event_file, record_file;

  // sequencer and switches
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic [11:0] on_count = '0;
  logic [11:0] off_count = '0;
  wire phase_p, phase_n;
  logic switch_p = 1'b0;
  logic switch_n = 1'b1;
  logic burst = 1'b0;
  integer cycle = 0;
  integer quarter = 0;
  real cycle_start = 0.0;

  // state
  real out = 0.0;
  real i_m = 0.0, v_cm = 0.0;
  real i_3 = 0.0, v_c3 = 0.0;

  task automatic read_parameters(input string path);
    integer file, count;
    logic [8*16-1:0] name;
    real value;
    logic [34:0] seen;

    seen = '0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no parameter file %s", path);
    while (!$feof(file)) begin
      name = '0;
      count = $fscanf(file, "%s %g\n", name, value);
      if (count == 2) begin
        case (name)
          "vhv":          begin vhv = value;          seen[0] = 1'b1; end
          "vdd":          begin vdd = value;          seen[1] = 1'b1; end
          "ron_p":        begin ron_p = value;        seen[2] = 1'b1; end
          "ron_n":        begin ron_n = value;        seen[3] = 1'b1; end
          "roff_p":       begin roff_p = value;       seen[4] = 1'b1; end
          "roff_n":       begin roff_n = value;       seen[5] = 1'b1; end
          "diode_drop_p": begin diode_drop_p = value; seen[6] = 1'b1; end
          "diode_res_p":  begin diode_res_p = value;  seen[7] = 1'b1; end
          "diode_drop_n": begin diode_drop_n = value; seen[8] = 1'b1; end
          "diode_res_n":  begin diode_res_n = value;  seen[9] = 1'b1; end
          "c0":           begin c0 = value;           seen[10] = 1'b1; end
          "c_drain":      begin c_drain = value;      seen[11] = 1'b1; end
          "c_array":      begin c_array = value;      seen[12] = 1'b1; end
          "rm":           begin rm = value;           seen[13] = 1'b1; end
          "lm":           begin lm = value;           seen[14] = 1'b1; end
          "cm":           begin cm = value;           seen[15] = 1'b1; end
          "r3":           begin r3 = value;           seen[16] = 1'b1; end
          "l3":           begin l3 = value;           seen[17] = 1'b1; end
          "c3":           begin c3 = value;           seen[18] = 1'b1; end
          "delay_p_on":   begin delay_p_on = value;   seen[19] = 1'b1; end
          "delay_p_off":  begin delay_p_off = value;  seen[20] = 1'b1; end
          "delay_n_on":   begin delay_n_on = value;   seen[21] = 1'b1; end
          "delay_n_off":  begin delay_n_off = value;  seen[22] = 1'b1; end
          "gate_p_on":    begin gate_p_on = value;    seen[23] = 1'b1; end
          "gate_p_off":   begin gate_p_off = value;   seen[24] = 1'b1; end
          "gate_n_on":    begin gate_n_on = value;    seen[25] = 1'b1; end
          "gate_n_off":   begin gate_n_off = value;   seen[26] = 1'b1; end
          "i_bias":       begin i_bias = value;       seen[27] = 1'b1; end
          "i_shift_hv":   begin i_shift_hv = value;   seen[28] = 1'b1; end
          "i_shift_vdd":  begin i_shift_vdd = value;  seen[29] = 1'b1; end
          "trim_rise_p":  begin trim_rise_p = value;  seen[30] = 1'b1; end
          "trim_fall_p":  begin trim_fall_p = value;  seen[31] = 1'b1; end
          "trim_rise_n":  begin trim_rise_n = value;  seen[32] = 1'b1; end
          "trim_fall_n":  begin trim_fall_n = value;  seen[33] = 1'b1; end
          "i_trim":       begin i_trim = value;       seen[34] = 1'b1; end
          default: $fatal(1, "unknown parameter %s in %s", name, path);
        endcase
      end else if (count != -1 && name != '0) begin
        $fatal(1, "unreadable line at parameter %s in %s", name, path);
      end
    end
    $fclose(file);
    if (seen != '1) $fatal(1, "parameters missing from %s (mask %b)", path, seen);
    if (ron_p <= 0 || ron_n <= 0 || roff_p <= 0 || roff_n <= 0 || diode_res_p <= 0 || diode_res_n <= 0 ||
        c0 + c_drain + c_array <= 0 || lm <= 0 || cm <= 0 || l3 <= 0 || c3 <= 0)
      $fatal(1, "a resistance, inductance or capacitance in %s is not positive", path);
    if (trim_rise_p + delay_p_on < 0 || trim_fall_p + delay_p_off < 0 || trim_rise_n + delay_n_on < 0 ||
        trim_fall_n + delay_n_off < 0)
      $fatal(1, "a phase-to-switch delay in %s is negative", path);
  endtask

  function automatic integer open_output(input string plusarg);
    string path;
    if (!$value$plusargs({plusarg, "=%s"}, path)) return 0;
    open_output = $fopen(path, "w");
    if (open_output == 0) $fatal(1, "cannot write %s", path);
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    read_parameters(path);
    if (!$value$plusargs("on_cycles=%d", on_cycles)) $fatal(1, "no +on_cycles=N");
    if (!$value$plusargs("off_cycles=%d", off_cycles)) $fatal(1, "no +off_cycles=N");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=N");
    if (on_cycles < 1 || on_cycles > 4095 || off_cycles < 0 || off_cycles > 4095 || cycles < 1)
      $fatal(1, "bad cycle counts");
    on_count = on_cycles;
    off_count = off_cycles;
    if (!$value$plusargs("wave_from_us=%g", wave_from)) wave_from = 1.0e9;
    wave_from = wave_from * 1.0e3;
    wave_file = open_output("wave");
    event_file = open_output("events");
    record_file = open_output("record");
    if (wave_file != 0)
      $fdisplay(wave_file, " time phase_p phase_n out gp gn vhv psupply vrm irm iload");
    if (record_file != 0) $fdisplay(record_file, " time burst supply_j motional_j");
    ready = 1'b1;
  end

  // Sequencer
  //
  // The RTL is reset, then enabled 1 ns after the release. A carrier cycle starts at each P quarter and,
  // in a park, four clocks after the last one; the sequencer's quarters run on from its first P quarter,
  // so that framing stays aligned with them. Cycle 0 is the wake-up park before the first P quarter.
  dashu_sequencer sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .on_cycles(on_count),
      .off_cycles(off_count),
      .phase_p(phase_p),
      .phase_n(phase_n)
  );

  initial begin
    wait (ready);
    #(1.0) rst_n = 1'b0;
    #(4.0) rst_n = 1'b1;
    #(1.0) en = 1'b1;
  end

  initial begin
    wait (ready);
    #(CLOCK_NS / 2.0);
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2.0) clk = 1'b0;
      #(CLOCK_NS / 2.0);
    end
  end

  // The phases settle in the clock edge's own time step, so they are read a picosecond after it.
  initial begin
    logic started;
    started = 1'b0;
    wait (ready);
    forever begin
      @(posedge clk);
      #(0.001);
      if (phase_p) begin
        if (!burst && cycle < cycles && event_file != 0) $fdisplay(event_file, "burst %.12e", 1.0e-9 * $realtime);
        started = 1'b1;
        burst = 1'b1;
        quarter = 0;
      end else if (started) begin
        quarter = (quarter + 1) % 4;
        if (quarter == 0) burst = 1'b0;
      end
      if (started && quarter == 0) begin
        cycle = cycle + 1;
        cycle_start = $realtime;
      end
    end
  end

  // switches after the trim's and the measured phase-to-gate delays
  always @(posedge phase_p) switch_p <= #(1.0e9 * (trim_rise_p + delay_p_on)) 1'b1;
  always @(negedge phase_p) switch_p <= #(1.0e9 * (trim_fall_p + delay_p_off)) 1'b0;
  always @(posedge phase_n) switch_n <= #(1.0e9 * (trim_rise_n + delay_n_on)) 1'b1;
  always @(negedge phase_n) switch_n <= #(1.0e9 * (trim_fall_n + delay_n_off)) 1'b0;

  // Node and load
  //
  // Over one step the branch currents are held and the node relaxes exponentially towards the voltage that
  // the conducting switches and diodes set. The branches then advance on the node's mean over the step.

  real h, c_node, step_c, step_lm, step_cm, step_l3, step_c3;
  real g_p, g_n, g_dp, g_dn, g, settled, averaged;
  real i_node, out_mean, out_next, i_supply, p_static, e_step, e_gate;
  real supply_cycle, cos_sum, sin_sum, rotate_cos, rotate_sin, phasor_cos, phasor_sin, swap;
  logic diode_p = 1'b0, diode_n = 1'b0;
  logic [3:0] conducting, conducting_last;
  logic was_p = 1'b0, was_n = 1'b1;
  integer record_cycle = 0;
  integer stride_count = 0;
  logic record_burst = 1'b0;
  real record_start = 0.0;

  // Over a step of relative length x = g h / C the node covers (1 - exp(-x)) / x of the way that its
  // start current would take it, and its mean (1 - that) / x. Where both switches are off x is near 1e-12
  // and 1 - exp(-x) is lost to rounding, so both come from their series there.
  task set_conductance;
    real x;
    g_p = switch_p ? 1.0 / ron_p : 1.0 / roff_p;
    g_n = switch_n ? 1.0 / ron_n : 1.0 / roff_n;
    g_dp = diode_p ? 1.0 / diode_res_p : 0.0;
    g_dn = diode_n ? 1.0 / diode_res_n : 0.0;
    g = g_p + g_n + g_dp + g_dn;
    x = g * h / c_node;
    if (x < 1.0e-4) begin
      settled = 1.0 - x / 2.0 + x * x / 6.0;
      averaged = 0.5 - x / 6.0 + x * x / 24.0;
    end else begin
      settled = (1.0 - $exp(-x)) / x;
      averaged = (1.0 - settled) / x;
    end
  endtask

  initial begin
    wait (ready);
    h = STEP_NS * 1.0e-9;
    c_node = c0 + c_drain + c_array;
    step_c = h / c_node;
    step_lm = h / lm;
    step_cm = h / cm;
    step_l3 = h / l3;
    step_c3 = h / c3;
    p_static = vhv * (i_bias + i_shift_hv) + vdd * (i_shift_vdd + i_trim);
    rotate_cos = $cos(2.0 * PI * STRIDE * STEP_NS / (4.0 * CLOCK_NS));
    rotate_sin = $sin(2.0 * PI * STRIDE * STEP_NS / (4.0 * CLOCK_NS));
    phasor_cos = 1.0;
    phasor_sin = 0.0;
    supply_cycle = 0.0;
    cos_sum = 0.0;
    sin_sum = 0.0;
    conducting_last = 4'bxxxx;

    forever begin
      // close the carrier cycle that has ended
      if (cycle != record_cycle) begin
        if (record_file != 0 && record_cycle > 0)
          $fdisplay(record_file, "%.12e %0d %.9e %.9e", 1.0e-9 * record_start, record_burst, supply_cycle,
                    0.5 * rm * ((2.0 * STRIDE * h * cos_sum) ** 2 + (2.0 * STRIDE * h * sin_sum) ** 2) /
                    (4.0e-9 * CLOCK_NS));
        if (cycle > cycles) $finish;
        record_cycle = cycle;
        record_start = cycle_start;
        record_burst = burst;
        supply_cycle = 0.0;
        cos_sum = 0.0;
        sin_sum = 0.0;
        phasor_cos = 1.0;
        phasor_sin = 0.0;
        stride_count = 0;
      end

      // gate edges and turn-on voltages
      e_gate = 0.0;
      if (switch_p != was_p) begin
        e_gate = e_gate + (switch_p ? gate_p_on : gate_p_off);
        if (switch_p && event_file != 0)
          $fdisplay(event_file, "p %.12e %.6f", 1.0e-9 * $realtime, 100.0 * (vhv - out) / vhv);
        was_p = switch_p;
      end
      if (switch_n != was_n) begin
        e_gate = e_gate + (switch_n ? gate_n_on : gate_n_off);
        if (switch_n && event_file != 0)
          $fdisplay(event_file, "n %.12e %.6f", 1.0e-9 * $realtime, 100.0 * out / vhv);
        was_n = switch_n;
      end

      // conductances, recomputed when a switch or diode changes
      diode_p = out > vhv + diode_drop_p;
      diode_n = out < -diode_drop_n;
      conducting = {switch_p, switch_n, diode_p, diode_n};
      if (conducting !== conducting_last) begin
        set_conductance;
        conducting_last = conducting;
      end

      // node
      i_node = g_p * (vhv - out) - g_n * out - g_dp * (out - vhv - diode_drop_p) - g_dn * (out + diode_drop_n)
               - i_m - i_3;
      out_next = out + i_node * step_c * settled;
      out_mean = out + i_node * step_c * averaged;

      // supply: through the P switch, back through its diode, gate edges, bias and shifters
      i_supply = g_p * (vhv - out_mean) - g_dp * (out_mean - vhv - diode_drop_p);
      e_step = (vhv * i_supply + p_static) * h + e_gate;

      // motional and third-harmonic branches, each resistor's drop taken at the new current
      i_m = (i_m + step_lm * (out_mean - v_cm)) / (1.0 + step_lm * rm);
      v_cm = v_cm + step_cm * i_m;
      i_3 = (i_3 + step_l3 * (out_mean - v_c3)) / (1.0 + step_l3 * r3);
      v_c3 = v_c3 + step_c3 * i_3;

      // supply energy and the motional current's fundamental over the carrier cycle
      supply_cycle = supply_cycle + e_step;
      if (stride_count == 0) begin
        cos_sum = cos_sum + i_m * phasor_cos;
        sin_sum = sin_sum + i_m * phasor_sin;
        swap = phasor_cos * rotate_cos - phasor_sin * rotate_sin;
        phasor_sin = phasor_sin * rotate_cos + phasor_cos * rotate_sin;
        phasor_cos = swap;
        stride_count = STRIDE;
      end
      stride_count = stride_count - 1;

      if (wave_file != 0 && $realtime >= wave_from)
        $fdisplay(wave_file, "%.12e %.6e %.6e %.9e %.6e %.6e %.6e %.9e %.9e %.9e %.9e",
                  1.0e-9 * $realtime + h, phase_p ? vdd : 0.0, phase_n ? vdd : 0.0, out_next,
                  switch_p ? 0.0 : vhv, switch_n ? vhv : 0.0, vhv, e_step / h, rm * i_m, i_m,
                  i_m + i_3 + c0 * (out_next - out) / h);
      out = out_next;
      #(STEP_NS);
    end
  end

endmodule
