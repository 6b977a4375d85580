`timescale 1ns / 1fs

module wake_sequencer_tb;

  localparam real VMID = 0.9;
  localparam real LOCK_BAND = 2e-3;
  localparam real LOCK_LIMIT = 600.0;
  localparam real RECORD = 800.0;
  localparam real QUIET_RECORD = 100.0;
  localparam real TIME_LIMIT = 60000.0;

  logic ref_clk = 1'b0;
  logic pd = 1'b0;
  logic clk;
  logic bias_en, preset, pump_en, ready, fb;
  real vtune, filt, x;

  sky130_fd_sc_hd__and2b_1 clock_gate (.X(clk), .A_N(pd), .B(ref_clk));

  wake_sequencer sequencer (.clk, .pd, .bias_en, .preset, .pump_en, .ready);

  loop_model loop (.ref_clk, .bias_en, .preset, .pump_en, .fb, .vtune, .filt, .x);

  // cycle of each output's move, counted in REF edges from the release of pd
  int bias_at, preset_at, pump_at, ready_at;
  int move_at[4];
  string names[4] = '{"bias_en", "preset", "pump_en", "ready"};
  logic [0:3] reset_state = 4'b0100;
  logic [0:3] outputs;
  assign outputs = {bias_en, preset, pump_en, ready};

  int checks = 0;
  int failures = 0;

  function automatic void check(bit pass, string message);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, message);
    end
  endfunction

  // reference clock
  real period = 1e3 / 461.25;
  bit ref_stopped = 1'b0;

  initial forever begin
    #(period / 2);
    if (!ref_stopped)
      ref_clk = ~ref_clk;
  end

  // output activity
  int moves[4] = '{0, 0, 0, 0};
  int all_moves = 0;
  int order_errors = 0;

  always @(bias_en) moves[0]++;
  always @(preset)  moves[1]++;
  always @(pump_en) moves[2]++;
  always @(ready)   moves[3]++;
  always @(outputs) all_moves++;

  always @(outputs)
    if ((pump_en && preset) || (!preset && !bias_en) || (ready && !pump_en))
      order_errors++;

  // edges and moves for the lock runs
  int ref_count = 0;
  int fb_count = 0;
  real preset_fell = 0.0;
  real ready_rose = 0.0;

  always @(posedge ref_clk) ref_count++;
  always @(posedge fb) fb_count++;
  always @(negedge preset) preset_fell = $realtime;
  always @(posedge ready) ready_rose = $realtime;

  // running integral of vtune, held between its events
  real vtune_area = 0.0;
  real vtune_time = 0.0;
  real vtune_held = 0.0;

  always @(vtune) begin
    vtune_area += vtune_held * ($realtime - vtune_time);
    vtune_time = $realtime;
    vtune_held = vtune;
  end

  function automatic real vtune_integral();
    return vtune_area + vtune_held * ($realtime - vtune_time);
  endfunction

  // pd release a quarter period after a REF edge (high half, whose rest the gate passes as an edge)
  // or three quarters after it (low half); returns the cycle count at the release
  task automatic release_pd(input bit in_high, output int cycle);
    @(posedge ref_clk);
    #(in_high ? 0.25 * period : 0.75 * period);
    pd = 1'b0;
    cycle = in_high ? 1 : 0;
  endtask

  // sample the outputs a quarter period after each REF edge from cycle first + 1 to last, then check
  // that each output moved once at its cycle when that lies in the span, and never otherwise
  task automatic follow(input string label, input int first, input int last);
    int moves_before[4];
    int changes[4];
    int changed_at[4];
    int errors_before;
    logic [0:3] previous;
    logic [0:3] now;

    errors_before = order_errors;
    previous = outputs;
    for (int i = 0; i < 4; i++) begin
      moves_before[i] = moves[i];
      changes[i] = 0;
      changed_at[i] = -1;
    end

    for (int cycle = first + 1; cycle <= last; cycle++) begin
      @(posedge ref_clk);
      #(0.25 * period);
      now = outputs;
      for (int i = 0; i < 4; i++)
        if (now[i] !== previous[i]) begin
          changes[i]++;
          if (changed_at[i] < 0)
            changed_at[i] = cycle;
        end
      previous = now;
    end

    for (int i = 0; i < 4; i++) begin
      int expected;
      string wanted;
      expected = (move_at[i] > first && move_at[i] <= last) ? 1 : 0;
      if (expected)
        wanted = $sformatf("once at cycle %0d", move_at[i]);
      else
        wanted = "no change";
      check(changes[i] == expected && moves[i] - moves_before[i] == expected
            && (expected == 0 || changed_at[i] == move_at[i]),
            $sformatf("%s: %s changed %0d times (%0d events), first at cycle %0d, in cycles %0d to %0d; expected %s",
                      label, names[i], changes[i], moves[i] - moves_before[i], changed_at[i], first + 1, last,
                      wanted));
    end
    check(order_errors == errors_before,
          $sformatf("%s: %0d output states out of order (pump_en with preset, preset low without bias_en, ready without pump_en)",
                    label, order_errors - errors_before));
  endtask

  // pd rises at once to the reset state, and nothing moves while it is held
  task automatic assert_pd(input string label, input real hold);
    int moves_before;

    pd = 1'b1;
    #0.001;
    check(outputs === reset_state,
          $sformatf("%s: outputs %b 1 ps after pd rose, expected %b", label, outputs, reset_state));
    moves_before = all_moves;
    #(hold);
    check(all_moves == moves_before, $sformatf("%s: an output moved while pd was held", label));
  endtask

  // the whole sequence from a release
  task automatic clean_sequence(input string label, input bit in_high);
    int cycle;
    release_pd(in_high, cycle);
    follow(label, cycle, ready_at + 2);
  endtask

  // REF held at its present level for a time, then restarted on its own grid
  task automatic stop_ref(input string label, input real span);
    int moves_before;
    moves_before = all_moves;
    ref_stopped = 1'b1;
    #(span);
    check(all_moves == moves_before, $sformatf("%s: an output moved while REF was stopped at %b", label, ref_clk));
    ref_stopped = 1'b0;
  endtask

  // loop model after the sequence: every per-period average of vtune within the band from the lock on.
  // The queues are static because Icarus crashes on a queue declared in an automatic task.
  real means[$];
  real ends[$];

  task automatic lock_run(input real frequency_mhz);
    real target, start, edge_time, area, last_area, lock, vmid_mean;
    int ref_before, fb_before, cycle;
    string label;

    label = $sformatf("lock at %0.2f MHz", frequency_mhz);
    target = 0.5 + (16.0 * frequency_mhz - 7200.0) / 250.0;
    pd = 1'b1;
    repeat (20) @(posedge ref_clk);
    period = 1e3 / frequency_mhz;
    repeat (20) @(posedge ref_clk);

    release_pd(1'b0, cycle);
    start = $realtime;
    means.delete();
    ends.delete();
    @(posedge ref_clk);
    last_area = vtune_integral();
    edge_time = $realtime;
    ref_before = -1;
    while ($realtime - start < RECORD) begin
      @(posedge ref_clk);
      area = vtune_integral();
      means.push_back((area - last_area) / ($realtime - edge_time));
      ends.push_back($realtime - start);
      last_area = area;
      edge_time = $realtime;
      if (ref_before < 0 && $realtime - start >= RECORD - QUIET_RECORD) begin
        ref_before = ref_count;
        fb_before = fb_count;
      end
    end

    lock = -1.0;
    for (int i = means.size() - 1; i >= 0; i--)
      if (means[i] < target - LOCK_BAND || means[i] > target + LOCK_BAND) begin
        lock = ends[i];
        break;
      end
    vmid_mean = -1.0;
    foreach (means[i])
      if (ends[i] + start <= preset_fell + 1e-6)
        vmid_mean = means[i];
    $display("%s: lock %0.2f ns after release, ready at %0.2f ns, target %0.4f V, last mean %0.4f V", label,
             lock, ready_rose - start, target, means[means.size() - 1]);

    check(vmid_mean >= VMID - LOCK_BAND && vmid_mean <= VMID + LOCK_BAND,
          $sformatf("%s: vtune %0.4f V over the last period before preset fell, expected %0.1f V",
                    label, vmid_mean, VMID));
    check(lock >= 0.0 && lock <= LOCK_LIMIT && RECORD - lock >= QUIET_RECORD,
          $sformatf("%s: vtune within %0.0f mV of %0.4f V from %0.2f ns after release, expected within %0.0f ns",
                    label, LOCK_BAND * 1e3, target, lock, LOCK_LIMIT));
    check(ready_rose > start && lock > ready_rose - start,
          $sformatf("%s: lock at %0.2f ns, ready at %0.2f ns", label, lock, ready_rose - start));
    check(fb_count - fb_before >= ref_count - ref_before - 1 && fb_count - fb_before <= ref_count - ref_before + 1,
          $sformatf("%s: %0d fb edges against %0d REF edges over the last %0.0f ns", label, fb_count - fb_before,
                    ref_count - ref_before, QUIET_RECORD));
  endtask

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "wake_sequencer_tb: no end after %0.0f ns of simulated time", TIME_LIMIT);
  end

  initial begin
    int cycle;

    bias_at = 3;
    preset_at = bias_at + sequencer.BIAS_WAIT;
    pump_at = preset_at + sequencer.RELEASE_WAIT;
    ready_at = pump_at + 1;
    move_at = '{bias_at, preset_at, pump_at, ready_at};

    // power-down; the reset acts on the edge of pd, so pd rises after time zero
    #0.5;
    pd = 1'b1;
    #0.001;
    check(outputs === reset_state, $sformatf("outputs %b after the first pd, expected %b", outputs, reset_state));
    repeat (4) @(posedge ref_clk);

    // lock runs first, so that the model's divider phase at each release is fixed
    lock_run(461.25);
    lock_run(451.25);
    period = 1e3 / 461.25;
    assert_pd("after the lock runs", 20 * period);

    // sequence from a release in either half of REF
    clean_sequence("release in the low half", 1'b0);
    assert_pd("after ready", 4 * period);
    clean_sequence("release in the high half", 1'b1);

    // pd at every cycle of the sequence, in alternate halves of REF. Each release is followed up to the
    // cycle of the next assertion, one later than the last, and the final release to the end.
    assert_pd("before pd at every cycle", 3 * period);
    for (int k = 0; k <= ready_at + 1; k++) begin
      string label;
      label = $sformatf("pd at cycle %0d", k);
      release_pd(k % 2, cycle);
      follow(label, cycle, k);
      #((k % 2 == 0 && k > 0) ? 0.5 * period : 0.1 * period);
      assert_pd(label, 3 * period);
    end
    clean_sequence("release after pd at every cycle", 1'b0);

    // pd pulses shorter than a period
    assert_pd("before the pulses", 3 * period);
    release_pd(1'b0, cycle);
    follow("pulse of 0.4 period", cycle, 20);
    pd = 1'b1;
    #0.001;
    check(outputs === reset_state, $sformatf("pulse of 0.4 period: outputs %b, expected %b", outputs, reset_state));
    #(0.4 * period - 0.001);
    pd = 1'b0;
    follow("pulse of 0.4 period, next release", 0, ready_at + 2);

    #(0.5 * period);
    pd = 1'b1;
    #0.001;
    check(outputs === reset_state, $sformatf("pulse over an edge: outputs %b, expected %b", outputs, reset_state));
    #(0.6 * period - 0.001);
    pd = 1'b0;
    follow("pulse over an edge, next release", 1, ready_at + 2);

    assert_pd("before the short pulse", 3 * period);
    release_pd(1'b1, cycle);
    follow("pulse of 20 ps", cycle, preset_at + 1);
    #(0.5 * period);
    pd = 1'b1;
    #0.001;
    check(outputs === reset_state, $sformatf("pulse of 20 ps: outputs %b, expected %b", outputs, reset_state));
    #0.019;
    pd = 1'b0;
    follow("pulse of 20 ps, next release", 0, ready_at + 2);

    // REF stopped and restarted at each stage
    assert_pd("before the stops", 3 * period);
    release_pd(1'b0, cycle);
    follow("stop in the synchroniser", cycle, 1);
    #(0.5 * period);
    stop_ref("stop in the synchroniser", 30.0);
    follow("after the stop in the synchroniser", 1, 20);
    stop_ref("stop in the bias wait", 50.0);
    follow("after the stop in the bias wait", 20, preset_at + 1);
    #(0.5 * period);
    stop_ref("stop in the release wait", 25.0);
    follow("after the stop in the release wait", preset_at + 1, ready_at + 1);
    stop_ref("stop after ready", 40.0);
    follow("after the stop after ready", ready_at + 1, ready_at + 8);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
