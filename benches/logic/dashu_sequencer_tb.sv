// Self-checking testbench of the sequencer against a reference of the quarter sequence

`timescale 1ns / 1ps

module dashu_sequencer_tb;

  localparam real PERIOD = 1000.0 / 3.928;
  localparam real HALF = PERIOD / 2.0;
  localparam real SETTLE = 0.001;
  localparam real TOLERANCE = 0.01;
  localparam int PRINT_LIMIT = 40;
  localparam real TIME_LIMIT = 200.0e6;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic [11:0] on_cycles = 12'd0;
  logic [11:0] off_cycles = 12'd0;
  wire phase_p, phase_n;

  bit clock_run = 1'b0;
  bit stop_high = 1'b0;
  bit armed = 1'b0;
  int cycle = 0;
  int failures = 0;
  string case_name = "power-up";

  dashu_sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .on_cycles(on_cycles),
      .off_cycles(off_cycles),
      .phase_p(phase_p),
      .phase_n(phase_n)
  );

  // clock, stopped low unless stop_high asks for the high level
  always begin
    wait (clock_run);
    #(HALF) clk = 1'b1;
    #(HALF);
    if (stop_high) wait (clock_run);
    clk = 1'b0;
  end

  always @(posedge clk) cycle++;

  task automatic fail(input string what);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("FAIL at %0.3f ns, cycle %0d, case %s: %s (phase_p %b, phase_n %b, en %b, rst_n %b, clk %b)",
               $realtime, cycle, case_name, what, phase_p, phase_n, en, rst_n, clk);
  endtask

  // Reference sequence, one quarter a clock edge. A section is the wake-up
  // park, a burst, the park between bursts or one cycle of a held park. The
  // edge that starts the last quarter of a section's last cycle samples both
  // counts and picks the next section. A burst is followed by a park of
  // off_cycles, or by another burst when off_cycles is zero, and a park by a
  // burst of on_cycles. A burst that would have no cycles is a held park
  // instead. That last quarter is dead when a burst follows a park. With en
  // low a P quarter walks through one dead quarter to the park, whatever en
  // does next, and everything else goes straight there.
  typedef enum {IDLE, WAKE, BURST, REST, HOLD, WALK} mode_t;

  mode_t mode = IDLE;
  mode_t next_mode = IDLE;
  int quarter = 0;
  int carrier = 0;
  int length = 1;
  int next_length = 1;
  bit sync_first = 1'b0;
  bit sync_second = 1'b0;
  bit low_seen = 1'b0;

  task automatic reference_reset;
    mode = IDLE;
    next_mode = IDLE;
    quarter = 0;
    carrier = 0;
    length = 1;
    sync_first = 1'b0;
    sync_second = 1'b0;
  endtask

  task automatic choose_next;
    if (mode == BURST && off_cycles != 0) begin
      next_mode = REST;
      next_length = off_cycles;
    end else if (on_cycles != 0) begin
      next_mode = BURST;
      next_length = on_cycles;
    end else begin
      next_mode = HOLD;
      next_length = 1;
    end
  endtask

  task automatic reference_advance;
    bit synced;
    synced = sync_second;
    sync_second = sync_first;
    sync_first = en;

    // en low
    if (!synced) begin
      low_seen = 1'b1;
      mode = (mode == BURST && quarter == 0) ? WALK : IDLE;
      quarter = 0;
      carrier = 0;
      length = 1;
      return;
    end

    // walk ends in the park, and the reset state is the wake-up park's first quarter
    if (mode == WALK) begin
      mode = IDLE;
      return;
    end
    if (mode == IDLE) begin
      mode = WAKE;
      quarter = 1;
      return;
    end

    quarter = (quarter + 1) % 4;
    if (quarter == 3 && carrier == length - 1) choose_next();
    if (quarter == 0) begin
      if (carrier < length - 1) carrier++;
      else begin
        mode = next_mode;
        length = next_length;
        carrier = 0;
      end
    end
  endtask

  // {phase_p, phase_n} of the quarter the reference stands in
  function automatic logic [1:0] expected_phases;
    case (mode)
      IDLE: return 2'b01;
      WAKE, REST, HOLD:
      return quarter == 3 && carrier == length - 1 && next_mode == BURST ? 2'b00 : 2'b01;
      // a burst's last N quarter runs straight into the park with N held
      BURST:
      return quarter == 0 ? 2'b10 : quarter == 2 ? 2'b01 :
             quarter == 3 && carrier == length - 1 && next_mode != BURST ? 2'b01 : 2'b00;
      default: return 2'b00;
    endcase
  endfunction

  // The reference checks itself too: a dead quarter on each side of every P
  // quarter, on every clock edge.
  task automatic reference_step;
    logic [1:0] previous, present;
    previous = expected_phases();
    reference_advance();
    present = expected_phases();
    if (present == 2'b10 && previous != 2'b00) fail($sformatf("reference gives P straight after %b", previous));
    if (previous == 2'b10 && present != 2'b00) fail($sformatf("reference gives %b straight after P", present));
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n) reference_reset();
    else reference_step();

  // comparison on every clock, mid-quarter and after every phase change
  real last_edge = -1.0e9;
  real last_reset = -1.0e9;

  always @(posedge clk) last_edge = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  task automatic compare(input string where);
    logic [1:0] expected;
    if (!armed) return;
    expected = expected_phases();
    if ({phase_p, phase_n} !== expected)
      fail($sformatf("%s: phases %b%b, reference %b%b (%s, quarter %0d, cycle %0d of the section)",
                     where, phase_p, phase_n, expected[1], expected[0], mode.name(), quarter, carrier));
    if (phase_p === 1'b1 && phase_n === 1'b1) fail("phase_p and phase_n high together");
  endtask

  task automatic compare_later(input string where);
    #(SETTLE) compare(where);
  endtask

  always @(posedge clk) fork compare_later("after the clock edge"); join_none
  always @(negedge clk) compare("mid-quarter");

  task automatic check_change;
    real changed;
    changed = $realtime;
    #(SETTLE);
    if (changed - last_edge > SETTLE && changed - last_reset > SETTLE) fail("phase changed with no clock edge or reset");
    compare("after a phase change");
  endtask

  always @(phase_p or phase_n) if (armed) fork check_change(); join_none

  // dead quarter between N and P, both ways
  int dead_before_p = 0;
  int dead_after_p = 0;
  real n_fall = -1.0e9;
  real p_fall = -1.0e9;

  always @(negedge phase_n) n_fall = $realtime;
  always @(negedge phase_p) p_fall = $realtime;

  task automatic check_p_rise;
    real risen;
    risen = $realtime;
    #(SETTLE);
    if (phase_n !== 1'b0 || risen - n_fall < PERIOD - TOLERANCE) begin
      dead_before_p++;
      fail("P quarter with no dead quarter after N");
    end
  endtask

  // Reset is asynchronous and goes straight to the park, so an N edge under
  // a low rst_n is not held to the dead quarter.
  task automatic check_n_rise;
    real risen;
    risen = $realtime;
    #(SETTLE);
    if (rst_n !== 1'b0 && risen - p_fall < PERIOD - TOLERANCE) begin
      dead_after_p++;
      fail("N with no dead quarter after a P quarter");
    end
  endtask

  always @(posedge phase_p) if (armed) fork check_p_rise(); join_none
  always @(posedge phase_n) if (armed) fork check_n_rise(); join_none

  // A burst ends with N held into the park, so N is never off for a lone
  // dead quarter between two N quarters: that would be a hard N edge from
  // the switch node at vhv. Only a low en seen by the synchroniser in the
  // dead quarter after N, or a reset, may bring N back that soon.
  int dead_before_park = 0;

  task automatic check_n_return;
    real risen;
    risen = $realtime;
    #(SETTLE);
    if (rst_n !== 1'b0 && !low_seen && n_fall > p_fall && risen - n_fall < 1.5 * PERIOD) begin
      dead_before_park++;
      fail("N off for a lone dead quarter before the park");
    end
  endtask

  always @(posedge phase_n) if (armed) fork check_n_return(); join_none

  // A reset goes to the park at once, so both phases off lasts no longer
  // than the reset's own edge.
  task automatic check_reset;
    #(SETTLE);
    if (rst_n === 1'b0 && {phase_p, phase_n} !== 2'b01)
      fail($sformatf("reset gave phases %b%b, not the park", phase_p, phase_n));
  endtask

  always @(negedge rst_n) if (armed) fork check_reset(); join_none

  // Once the synchroniser has passed a low en, no P quarter comes before N
  // has been on. Read mid-quarter, clear of the edges.
  bit park_owed = 1'b0;

  always @(negedge clk) begin
    if (low_seen) park_owed = 1'b1;
    low_seen = 1'b0;
    if (phase_n === 1'b1 || rst_n === 1'b0) park_owed = 1'b0;
  end

  int park_skips = 0;

  always @(posedge phase_p)
    if (armed && park_owed) begin
      park_skips++;
      fail("P quarter after en low with no park between");
    end

  // first P quarter at most 6 clocks after en rises, or after the reset's
  // release with en high
  real wake_start = 0.0;
  bit wake_pending = 1'b0;
  real wake_worst = 0.0;
  string wake_from = "en";

  always @(posedge en)
    if (armed && clock_run && rst_n === 1'b1 && mode == IDLE && !sync_first && on_cycles != 0) begin
      wake_start = $realtime;
      wake_pending = 1'b1;
      wake_from = "en";
    end

  always @(posedge rst_n)
    if (armed && clock_run && en === 1'b1 && on_cycles != 0) begin
      wake_start = $realtime;
      wake_pending = 1'b1;
      wake_from = "the reset's release";
    end

  always @(negedge en or negedge rst_n) wake_pending = 1'b0;
  always @(on_cycles) if (on_cycles == 0) wake_pending = 1'b0;

  always @(posedge phase_p)
    if (wake_pending) begin
      wake_pending = 1'b0;
      if ($realtime - wake_start > wake_worst) wake_worst = $realtime - wake_start;
      if ($realtime - wake_start > 6.0 * PERIOD + TOLERANCE)
        fail($sformatf("first P quarter %0.3f clocks after %s", ($realtime - wake_start) / PERIOD, wake_from));
    end

  always @(posedge clk)
    if (wake_pending && $realtime - wake_start > 6.0 * PERIOD + TOLERANCE) begin
      wake_pending = 1'b0;
      fail($sformatf("no P quarter within 6 clocks of %s", wake_from));
    end

  // burst starts, a P quarter more than one carrier cycle after the last
  real burst_start = -1.0e9;
  real burst_period = 0.0;
  int burst_start_cycle = 0;
  int burst_cycles = 0;
  real last_p = -1.0e9;
  int pulses = 0;
  int burst_pulses = 0;

  always @(posedge phase_p) begin
    if ($realtime - last_p > 4.0 * PERIOD + TOLERANCE) begin
      if (burst_start > 0.0) begin
        burst_period = $realtime - burst_start;
        burst_cycles = cycle - burst_start_cycle;
      end
      burst_pulses = pulses;
      burst_start = $realtime;
      burst_start_cycle = cycle;
      pulses = 0;
    end
    pulses++;
    last_p = $realtime;
  end

  // stimulus helpers
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4.0);
  endtask

  // waits for the edge that takes the reference to the given quarter, then
  // the given time more (a quarter of a period unless told), so that the next
  // change lands inside it
  task automatic reach(input mode_t want_mode, input int want_carrier, input int want_quarter,
                       input real offset = PERIOD / 4.0);
    int count;
    count = 0;
    do begin
      @(posedge clk);
      #(SETTLE);
      count++;
      if (count > 40000) begin
        fail($sformatf("never reached %s cycle %0d quarter %0d", want_mode.name(), want_carrier, want_quarter));
        return;
      end
    end while (!(mode == want_mode && carrier == want_carrier && quarter == want_quarter));
    #(offset - SETTLE);
  endtask

  // Each case that fails prints its own count when the next case starts.
  int case_start = 0;

  task automatic case_summary;
    if (failures > case_start)
      $display("case %s: %0d failures", case_name, failures - case_start);
    case_start = failures;
  endtask

  task automatic configure(input int on_count, input int off_count, input string name);
    case_summary();
    case_name = name;
    on_cycles = on_count[11:0];
    off_cycles = off_count[11:0];
  endtask

  task automatic wake_after_edge;
    @(posedge clk);
    #1.0 en = 1'b1;
  endtask

  task automatic wake_before_edge;
    @(posedge clk);
    #(PERIOD - 1.0) en = 1'b1;
  endtask

  // en low, then the reference and the sequencer back in the reset state
  task automatic power_down;
    en = 1'b0;
    clocks(3);
    idle(8);
  endtask

  task automatic idle(input int count);
    int waited;
    waited = 0;
    while (!(mode == IDLE && !sync_second) && waited < 8) begin
      clocks(1);
      waited++;
    end
    if (!(mode == IDLE && !sync_second)) fail("reference did not reach the reset state");
    clocks(count);
    if ({phase_p, phase_n} !== 2'b01) fail("not in the park when idle");
  endtask

  task automatic burst_counts(input int on_count, input int off_count);
    configure(on_count, off_count, $sformatf("burst %0d on %0d off", on_count, off_count));
    wake_after_edge();
    clocks(5 + 4 * (2 * (on_count + off_count) + 1));
    power_down();
  endtask

  task automatic stop_clock(input bit high);
    stop_high = high;
    clock_run = 1'b0;
  endtask

  task automatic start_clock;
    clock_run = 1'b1;
    stop_high = 1'b0;
  endtask

  // offsets into a quarter
  real offsets[3] = '{0.5, PERIOD / 2.0, PERIOD - 0.5};
  string offset_names[3] = '{"just after its edge", "mid-quarter", "just before its end"};

  // one count written at every quarter and offset of a section's cycle, en high
  task automatic count_write(input string name, input int on_count, input int off_count, input mode_t where,
                             input int where_carrier, input bit write_on, input int value);
    for (int at = 0; at < 4; at++)
      foreach (offsets[index]) begin
        if (where == WAKE && at == 0) continue;
        configure(on_count, off_count, $sformatf("%s, quarter %0d, %s", name, at, offset_names[index]));
        wake_after_edge();
        reach(where, where_carrier, at, offsets[index]);
        if (write_on) on_cycles = value[11:0];
        else off_cycles = value[11:0];
        clocks(80);
        power_down();
      end
  endtask

  // en low for a while from a given quarter and offset, with on_cycles 3 and
  // off_cycles 2. With the reset too, rst_n comes back 50 ns after en, as the
  // power switch would release it.
  task automatic en_low(input string name, input mode_t where, input int where_carrier, input int at,
                        input real offset, input real width, input bit with_reset = 1'b0);
    configure(3, 2, name);
    wake_after_edge();
    reach(where, where_carrier, at, offset);
    en = 1'b0;
    if (with_reset) rst_n = 1'b0;
    #(width) en = 1'b1;
    if (with_reset) #50.0 rst_n = 1'b1;
    clocks(60);
    power_down();
  endtask

  task automatic reset_pulse(input string name, input mode_t where, input int where_carrier, input int at,
                             input real offset);
    configure(3, 2, name);
    wake_after_edge();
    reach(where, where_carrier, at, offset);
    rst_n = 1'b0;
    #20.0 rst_n = 1'b1;
    clocks(40);
    power_down();
  endtask

  // cases
  int counts[3] = '{1, 2, 4095};
  logic [1:0] frozen;

  initial begin
    clock_run = 1'b1;
    #10.0 rst_n = 1'b0;
    #5.0 armed = 1'b1;
    #100.0 rst_n = 1'b1;
    clocks(6);

    configure(2, 3, "wake from reset, en after an edge");
    wake_after_edge();
    reach(REST, 1, 0);
    reach(BURST, 1, 0);
    reach(REST, 0, 1);
    power_down();

    configure(2, 3, "wake after a power-down, en before an edge");
    wake_before_edge();
    reach(REST, 2, 2);
    reach(BURST, 0, 1);
    power_down();

    foreach (counts[on_index])
      foreach (counts[off_index]) burst_counts(counts[on_index], counts[off_index]);

    foreach (counts[on_index]) begin
      configure(counts[on_index], 0, $sformatf("continuous wave, %0d on", counts[on_index]));
      wake_after_edge();
      clocks(5 + 4 * (2 * counts[on_index] + 3));
      if (mode != BURST) fail("continuous wave left the burst");
      power_down();
    end

    configure(0, 3, "on_cycles of zero");
    wake_after_edge();
    clocks(40);
    if (mode != HOLD || {phase_p, phase_n} !== 2'b01) fail("on_cycles of zero did not hold the park");
    power_down();

    // 1 kHz at 20% duty: 196 cycles on and 786 off, 982 cycles a period
    configure(196, 786, "1 kHz train at 20% duty");
    wake_after_edge();
    reach(BURST, 0, 0);
    reach(BURST, 0, 1);
    reach(BURST, 0, 0);
    reach(BURST, 0, 1);
    reach(BURST, 0, 0);
    reach(BURST, 0, 1);
    if (burst_pulses != 196) fail($sformatf("%0d P quarters in a burst of the train", burst_pulses));
    if (burst_cycles != 982 * 4) fail($sformatf("train period of %0d clocks", burst_cycles));
    $display("1 kHz train: %0d P quarters a burst, bursts every %0.3f us", burst_pulses, burst_period / 1000.0);
    power_down();

    for (int fall = 0; fall < 4; fall++) begin
      configure(4, 2, $sformatf("en dropped in burst quarter %0d", fall));
      wake_after_edge();
      reach(BURST, 1, fall);
      en = 1'b0;
      idle(6);
    end

    configure(3, 3, "en dropped in the park");
    wake_after_edge();
    reach(REST, 1, 1);
    en = 1'b0;
    idle(6);

    configure(3, 3, "en dropped in the last quarter of the park");
    wake_after_edge();
    reach(REST, 2, 3);
    en = 1'b0;
    idle(6);

    configure(3, 3, "en dropped in the wake-up park");
    wake_after_edge();
    reach(WAKE, 0, 2);
    en = 1'b0;
    idle(6);

    for (int pulse = 0; pulse < 4; pulse++) begin
      configure(3, 2, $sformatf("rst_n pulsed in burst quarter %0d", pulse));
      wake_after_edge();
      reach(BURST, 1, pulse);
      rst_n = 1'b0;
      #20.0 rst_n = 1'b1;
      reach(BURST, 1, 2);
      power_down();
    end

    configure(3, 2, "rst_n pulsed in the park");
    wake_after_edge();
    reach(REST, 1, 1);
    rst_n = 1'b0;
    #20.0 rst_n = 1'b1;
    reach(BURST, 0, 2);
    power_down();

    configure(3, 2, "rst_n held through clocks");
    wake_after_edge();
    reach(BURST, 2, 0);
    rst_n = 1'b0;
    clocks(6);
    rst_n = 1'b1;
    reach(BURST, 0, 2);
    power_down();

    for (int stop = 0; stop < 5; stop++) begin
      configure(3, 2, $sformatf("clock stopped %s in burst quarter %0d, then en low",
                                stop == 4 ? "high" : "low", stop % 4));
      wake_after_edge();
      reach(BURST, 1, stop % 4);
      stop_clock(stop == 4);
      #(PERIOD);
      frozen = {phase_p, phase_n};
      en = 1'b0;
      #3000.0;
      if ({phase_p, phase_n} !== frozen) fail("phases moved with the clock stopped");
      start_clock();
      idle(6);
    end

    configure(3, 2, "clock stopped while idle");
    stop_clock(1'b0);
    #(PERIOD);
    en = 1'b1;
    #1000.0 en = 1'b0;
    #1000.0 en = 1'b1;
    #500.0 en = 1'b0;
    #1000.0;
    if ({phase_p, phase_n} !== 2'b01) fail("left the park with the clock stopped");
    start_clock();
    idle(10);

    configure(2, 1, "wake after the stopped clock");
    wake_before_edge();
    reach(BURST, 0, 0);
    reach(REST, 0, 2);
    power_down();

    // counts written with en high: a held park, the wake-up park, a burst's
    // first and last cycles, the park's last cycle and a continuous wave
    count_write("held park, on_cycles 0 to 1", 0, 2, HOLD, 0, 1'b1, 1);
    count_write("held park, on_cycles 0 to 3", 0, 2, HOLD, 0, 1'b1, 3);
    count_write("held park, off_cycles 0 to 2", 0, 0, HOLD, 0, 1'b0, 2);
    count_write("wake-up park, on_cycles 0 to 2", 0, 1, WAKE, 0, 1'b1, 2);
    count_write("wake-up park, on_cycles 2 to 0", 2, 1, WAKE, 0, 1'b1, 0);
    count_write("last burst cycle, on_cycles 3 to 0", 3, 2, BURST, 2, 1'b1, 0);
    count_write("last burst cycle, on_cycles 3 to 1", 3, 2, BURST, 2, 1'b1, 1);
    count_write("last burst cycle, off_cycles 2 to 0", 3, 2, BURST, 2, 1'b0, 0);
    count_write("last burst cycle, off_cycles 2 to 4", 3, 2, BURST, 2, 1'b0, 4);
    count_write("first burst cycle, on_cycles 3 to 1", 3, 2, BURST, 0, 1'b1, 1);
    count_write("first burst cycle, off_cycles 2 to 0", 3, 2, BURST, 0, 1'b0, 0);
    count_write("last park cycle, on_cycles 3 to 0", 3, 2, REST, 1, 1'b1, 0);
    count_write("last park cycle, on_cycles 3 to 1", 3, 2, REST, 1, 1'b1, 1);
    count_write("last park cycle, off_cycles 2 to 4", 3, 2, REST, 1, 1'b0, 4);
    count_write("continuous wave, off_cycles 0 to 2", 2, 0, BURST, 1, 1'b0, 2);
    count_write("continuous wave, on_cycles 2 to 0", 2, 0, BURST, 1, 1'b1, 0);
    count_write("continuous wave, on_cycles 2 to 3", 2, 0, BURST, 1, 1'b1, 3);

    // short lows on en that reach the synchroniser alone, or the reset too
    for (int width = 1; width <= 3; width++)
      for (int at = 0; at < 4; at++)
        foreach (offsets[index])
          en_low($sformatf("en low for %0d clocks from burst quarter %0d, %s", width, at, offset_names[index]),
                 BURST, 1, at, offsets[index], width * PERIOD);
    for (int at = 0; at < 4; at++) begin
      en_low($sformatf("en low for 1 ns across the end of burst quarter %0d", at), BURST, 1, at, PERIOD - 0.5, 1.0);
      en_low($sformatf("en low for 10 ns inside burst quarter %0d", at), BURST, 1, at, PERIOD / 2.0 - 5.0, 10.0);
      en_low($sformatf("en low for 1 clock from park quarter %0d", at), REST, 1, at, PERIOD / 2.0, PERIOD);
      if (at > 0)
        en_low($sformatf("en low for 1 clock from wake-up park quarter %0d", at), WAKE, 0, at, PERIOD / 2.0, PERIOD);
      foreach (offsets[index])
        en_low($sformatf("en and rst_n low for 1 clock from burst quarter %0d, %s", at, offset_names[index]),
               BURST, 1, at, offsets[index], PERIOD, 1'b1);
    end

    // rst_n across each edge of a burst, and in the quarter before P
    for (int at = 0; at < 4; at++)
      reset_pulse($sformatf("rst_n low across the end of burst quarter %0d", at), BURST, 1, at, PERIOD - 10.0);
    reset_pulse("rst_n pulsed in the park's last quarter", REST, 1, 3, PERIOD / 2.0);

    case_summary();
    $display("P quarters with no dead quarter before them: %0d", dead_before_p);
    $display("N quarters with no dead quarter after a P quarter: %0d", dead_after_p);
    $display("P quarters after en low with no park between: %0d", park_skips);
    $display("N off for a lone dead quarter before the park: %0d", dead_before_park);
    $display("wake-up: first P quarter at most %0.3f clocks after en or the reset's release", wake_worst / PERIOD);
    $display("logic.failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $display("dashu_sequencer_tb: time limit reached in case %s", case_name);
    $finish;
  end

endmodule
