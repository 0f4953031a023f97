`timescale 1fs/1fs

module talwake_ctrl_tb;

  // reference and search timing
  localparam longint Ns              = 1_000_000;
  localparam longint RefHalf         = 31_250_000;
  localparam longint WindowLength    = 1_000_000_000;
  localparam int     StartupCycles   = 8;
  localparam int     TrialCycles     = 19;
  localparam int     FinalHold       = 8;
  localparam int     ReadyLimit      = 95;
  localparam int     ComparePeriod   = 16;
  localparam int     ListenCycles    = 80;
  localparam int     ResetTestListen = 320;
  localparam int     MaxSamples      = 512;

  // fixed seeds
  localparam int TableSeed    = 868_300;
  localparam int RegisterSeed = 16_000;
  localparam int DecisionSeed = 101;

  localparam int RandomTables  = 40;
  localparam int MidpointCases = 8;
  localparam int PulsedStarts  = 12;
  localparam int UnresetStarts = 24;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       lo_div4 = 1'b0;
  logic [7:0] target;
  logic       decision;
  logic [3:0] code;
  logic       comp_clk;
  logic       ready;
  logic       mark;

  talwake_ctrl dut (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .lo_div4  (lo_div4),
    .target   (target),
    .decision (decision),
    .code     (code),
    .comp_clk (comp_clk),
    .ready    (ready),
    .mark     (mark)
  );

  integer table_seed    = TableSeed;
  integer register_seed = RegisterSeed;
  integer decision_seed = DecisionSeed;

  int failures = 0;
  int checks   = 0;

  // 16 MHz reference
  always #(RefHalf) ref_clk = ~ref_clk;

  // behavioural LO, lo_div4 half period in fs for each code
  real    frequency [16];
  longint half_period [16];
  longint lo_skew = 0;

  // started after the first table is loaded at time 0
  initial begin
    #(1 * Ns);
    forever begin
      #(($isunknown(code) ? half_period[8] : half_period[code]) + lo_skew);
      lo_skew = 0;
      lo_div4 = ~lo_div4;
    end
  end

  // comparator latch, updated just after each comp_clk rise
  bit decision_hold = 1'b0;

  always @(posedge comp_clk)
    if (decision_hold && ready === 1'b1) begin
      decision_hold = 1'b0;
      decision <= #(2 * Ns) 1'b0;
    end else if (!decision_hold) begin
      decision <= #(2 * Ns) $random(decision_seed);
    end

  function automatic real uniform();
    return $unsigned($random(table_seed)) / 4294967296.0;
  endfunction

  task automatic fail(input string label, input string message);
    failures++;
    $display("FAIL %s: %s", label, message);
  endtask

  task automatic expect_true(input bit condition, input string label, input string message);
    checks++;
    if (!condition) fail(label, message);
  endtask

  // reference model of the search
  int          count_low [16];
  int          count_high [16];
  int          model_target;
  logic [15:0] model_finals;
  logic [15:0] model_paths [16];

  function automatic int nearest_code(input bit have_above, input bit have_below,
                                      input int above_code, input int above_count,
                                      input int below_code, input int below_count,
                                      input int goal);
    int above_error, below_error;
    if (!have_below) return 15;
    if (!have_above) return 0;
    above_error = above_count - goal;
    below_error = goal - below_count;
    if (above_error < below_error) return above_code;
    if (below_error < above_error) return below_code;
    return above_code > below_code ? above_code : below_code;
  endfunction

  // every trial may read the floor or the ceiling of its ideal count
  task automatic run_model();
    int decided, trial, measured;
    logic [31:0] final_code;
    int above_code, above_count, below_code, below_count;
    bit have_above, have_below;
    logic [3:0] trials [4];
    model_finals = '0;
    for (int choice = 0; choice < 16; choice++) begin
      decided = 0;
      have_above = 0;
      have_below = 0;
      above_code = 0; above_count = 0; below_code = 0; below_count = 0;
      for (int b = 3; b >= 0; b--) begin
        trial = decided | (1 << b);
        trials[3 - b] = trial;
        measured = choice[b] ? count_high[trial] : count_low[trial];
        if (measured > model_target) begin
          decided = trial;
          have_above = 1;
          above_code = trial;
          above_count = measured;
        end else begin
          have_below = 1;
          below_code = trial;
          below_count = measured;
        end
      end
      final_code = nearest_code(have_above, have_below, above_code, above_count,
                                below_code, below_count, model_target);
      model_finals[final_code] = 1'b1;
      model_paths[choice] = {trials[1], trials[2], trials[3], final_code[3:0]};
    end
  endtask

  // tables
  task automatic load_counts();
    for (int c = 0; c < 16; c++) begin
      half_period[c] = $rtoi(2.0e9 / frequency[c] + 0.5);
      count_low[c]  = WindowLength / (2 * half_period[c]);
      count_high[c] = count_low[c] + ((WindowLength % (2 * half_period[c])) != 0);
    end
  endtask

  task automatic linear_table(input real code0_mhz, input real code15_mhz);
    for (int c = 0; c < 16; c++)
      frequency[c] = code0_mhz + (code15_mhz - code0_mhz) * c / 15.0;
    load_counts();
  endtask

  // steps of 4 to 8 MHz, code 15 between 810 and 840 MHz
  task automatic random_table();
    frequency[15] = 810.0 + 30.0 * uniform();
    for (int c = 14; c >= 0; c--)
      frequency[c] = frequency[c + 1] + 4.0 + 4.0 * uniform();
    load_counts();
    expect_true(monotonic(), "random table", "lo_div4 period does not rise with code");
  endtask

  task automatic shift_table(input real offset_mhz);
    for (int c = 0; c < 16; c++)
      frequency[c] += offset_mhz;
    load_counts();
  endtask

  task automatic set_target(input int goal);
    target = goal;
    model_target = goal;
    run_model();
  endtask

  function automatic bit monotonic();
    for (int c = 1; c < 16; c++)
      if (half_period[c] <= half_period[c - 1]) return 0;
    return 1;
  endfunction

  // sampled outputs, one sample per reference cycle
  logic [3:0] sample_code [MaxSamples];
  logic       sample_ready [MaxSamples];
  logic       sample_comp [MaxSamples];
  logic       sample_mark [MaxSamples];
  logic       sample_decision [MaxSamples];
  int         samples;

  task automatic observe(input int cycles);
    samples = 0;
    repeat (cycles) begin
      @(negedge ref_clk);
      sample_code[samples]     = code;
      sample_ready[samples]    = ready;
      sample_comp[samples]     = comp_clk;
      sample_mark[samples]     = mark;
      sample_decision[samples] = decision;
      samples++;
    end
  endtask

  // outputs tested one by one, because Icarus 13 can report a concatenation of known bits as unknown
  function automatic int unknown_at(input int i);
    return $isunknown(sample_code[i]) + $isunknown(sample_ready[i]) +
           $isunknown(sample_comp[i]) + $isunknown(sample_mark[i]);
  endfunction

  task automatic rail_good_pulse(input int low_cycles);
    @(negedge ref_clk);
    #(5 * Ns) rst_n = 1'b0;
    repeat (low_cycles) @(negedge ref_clk);
    #(5 * Ns) rst_n = 1'b1;
  endtask

  task automatic new_phase();
    lo_skew = $rtoi(uniform() * 2 * half_period[8]);
  endtask

  // one search from a released reset, then listening
  task automatic check_search(input string label);
    int ready_at, compare_at, regular_at, run_count, start, mark_expected;
    bit counted, unknown, path_found;
    logic [3:0] run_code [8];
    int run_start [8];
    int run_length [8];
    logic [3:0] final_code;
    logic [15:0] path;

    unknown = 0;
    for (int i = 0; i < samples; i++)
      if (unknown_at(i)) unknown = 1;
    expect_true(!unknown, label, "unknown output after reset release");
    if (unknown) return;

    // ready
    ready_at = -1;
    for (int i = 0; i < samples; i++)
      if (sample_ready[i] && ready_at < 0) ready_at = i;
    expect_true(ready_at >= 0 && ready_at < ReadyLimit, label,
                $sformatf("ready at sample %0d, limit %0d cycles", ready_at, ReadyLimit));
    if (ready_at < 0) return;
    for (int i = ready_at; i < samples; i++)
      if (!sample_ready[i]) begin
        fail(label, $sformatf("ready fell at sample %0d", i));
        break;
      end

    // trial codes on the pins, after the cleared code
    start = 0;
    while (start < ready_at && sample_code[start] == 4'd0) start++;
    run_count = 0;
    for (int i = start; i <= ready_at; i++) begin
      if (i == start || sample_code[i] != sample_code[i - 1]) begin
        if (run_count == 8) break;
        run_code[run_count] = sample_code[i];
        run_start[run_count] = i;
        run_length[run_count] = 0;
        run_count++;
      end
      run_length[run_count - 1]++;
    end

    checks++;
    if (run_count < 4 || run_count > 5 || run_code[0] != 4'b1000) begin
      fail(label, $sformatf("%0d codes before ready, first %b", run_count, run_code[0]));
      return;
    end
    final_code = run_code[run_count - 1];
    path = {run_code[1], run_code[2], run_code[3], final_code};
    expect_true(run_length[1] == TrialCycles && run_length[2] == TrialCycles, label,
                $sformatf("trials lasted %0d and %0d cycles", run_length[1], run_length[2]));
    // code 1000 is set on the first of the start-up cycles
    expect_true(run_length[0] >= StartupCycles - 1 + TrialCycles && run_length[3] >= TrialCycles, label,
                $sformatf("first and last trials lasted %0d and %0d cycles", run_length[0], run_length[3]));

    // the final code reaches the pins 8 cycles (0.5 us) before ready, for the offset loop
    if (run_count == 5)
      expect_true(ready_at - run_start[4] >= FinalHold, label,
                  $sformatf("final code %0d cycles before ready", ready_at - run_start[4]));

    path_found = 0;
    for (int p = 0; p < 16; p++)
      if (model_paths[p] === path) path_found = 1;
    expect_true(model_finals[final_code], label,
                $sformatf("code %0d, target %0d, accepted %b", final_code, model_target, model_finals));
    expect_true(path_found, label,
                $sformatf("trials 1000 %b %b %b then %b, not a search that the counts allow",
                          run_code[1], run_code[2], run_code[3], final_code));

    for (int i = ready_at; i < samples; i++)
      if (sample_code[i] != final_code) begin
        fail(label, $sformatf("code moved to %b while listening", sample_code[i]));
        break;
      end

    // comparator clock from the last trial on, 1 us period from its second rise
    compare_at = -1;
    regular_at = -1;
    for (int i = 1; i < samples; i++)
      if (!sample_comp[i - 1] && sample_comp[i]) begin
        if (compare_at < 0) compare_at = i;
        else if (regular_at < 0) regular_at = i;
      end
    expect_true(compare_at >= run_start[3] && regular_at > compare_at && regular_at <= ready_at, label,
                $sformatf("comp_clk rises at samples %0d and %0d, last trial from %0d, ready at %0d",
                          compare_at, regular_at, run_start[3], ready_at));
    expect_true(regular_at - compare_at <= ComparePeriod &&
                !sample_comp[regular_at - ComparePeriod / 2], label,
                $sformatf("first comp_clk pulse from sample %0d, next rise at %0d", compare_at, regular_at));
    checks++;
    for (int i = 0; i < samples; i++)
      if (sample_comp[i] !== (i >= compare_at && (i < regular_at - ComparePeriod / 2 ||
                              (i >= regular_at && (i - regular_at) % ComparePeriod < ComparePeriod / 2)))) begin
        fail(label, $sformatf("comp_clk %b at sample %0d", sample_comp[i], i));
        break;
      end

    // mark low until the first comparison after ready, then the latched decision
    counted = 0;
    mark_expected = 0;
    checks++;
    for (int i = 0; i < samples; i++) begin
      if (i > 0 && !sample_comp[i - 1] && sample_comp[i] && i > ready_at) counted = 1;
      if (i > 0 && sample_comp[i - 1] && !sample_comp[i] && counted) mark_expected = sample_decision[i];
      if (sample_mark[i] !== mark_expected[0]) begin
        fail(label, $sformatf("mark %b at sample %0d, expected %0d", sample_mark[i], i, mark_expected));
        break;
      end
    end

    $display("%-28s target %3d  code %2d  accepted %b", label, model_target, final_code, model_finals);
  endtask

  task automatic search(input string label, input int low_cycles);
    new_phase();
    rail_good_pulse(low_cycles);
    observe(ReadyLimit + ListenCycles);
    check_search(label);
  endtask

  task automatic expect_cleared(input string label);
    expect_true(code === 4'd0 && ready === 1'b0 && comp_clk === 1'b0 && mark === 1'b0, label,
                $sformatf("outputs code %b ready %b comp_clk %b mark %b with rst_n low",
                          code, ready, comp_clk, mark));
  endtask

  // random state in every register but the synchroniser
  task automatic scramble();
    $deposit(dut.window_sync, $random(register_seed));
    $deposit(dut.window_last, $random(register_seed));
    $deposit(dut.edges, $random(register_seed));
    $deposit(dut.state, $random(register_seed));
    $deposit(dut.timer, $random(register_seed));
    $deposit(dut.bit_index, $random(register_seed));
    $deposit(dut.trial, $random(register_seed));
    $deposit(dut.code, $random(register_seed));
    $deposit(dut.window, $random(register_seed));
    $deposit(dut.ready, $random(register_seed));
    $deposit(dut.above_seen, $random(register_seed));
    $deposit(dut.below_seen, $random(register_seed));
    $deposit(dut.above_code, $random(register_seed));
    $deposit(dut.below_code, $random(register_seed));
    $deposit(dut.above_count, $random(register_seed));
    $deposit(dut.below_count, $random(register_seed));
    $deposit(dut.phase, $random(register_seed));
    $deposit(dut.clock_on, $random(register_seed));
    $deposit(dut.comp_clk, $random(register_seed));
    $deposit(dut.compared, $random(register_seed));
    $deposit(dut.mark, $random(register_seed));
  endtask

  // known answers of the model, exact counts 230 - 2 * code unless noted
  task automatic model_self_test();
    for (int c = 0; c < 16; c++) begin
      count_low[c] = 230 - 2 * c;
      count_high[c] = count_low[c];
    end
    model_target = 215;
    run_model();
    expect_true(model_finals == 16'h0100, "model tie", $sformatf("%b", model_finals));
    model_target = 216;
    run_model();
    expect_true(model_finals == 16'h0080, "model at a code", $sformatf("%b", model_finals));
    model_target = 240;
    run_model();
    expect_true(model_finals == 16'h0001, "model above code 0", $sformatf("%b", model_finals));
    model_target = 190;
    run_model();
    expect_true(model_finals == 16'h8000, "model below code 15", $sformatf("%b", model_finals));

    for (int c = 0; c < 16; c++) count_high[c] = count_low[c] + 1;
    model_target = 215;
    run_model();
    expect_true(model_finals == 16'h0100, "model uncertain tie", $sformatf("%b", model_finals));
    model_target = 216;
    run_model();
    expect_true(model_finals == 16'h0180, "model uncertain step", $sformatf("%b", model_finals));

    // 230 - 3 * code, above code nearer
    for (int c = 0; c < 16; c++) begin
      count_low[c] = 230 - 3 * c;
      count_high[c] = count_low[c];
    end
    model_target = 217;
    run_model();
    expect_true(model_finals == 16'h0010, "model above nearer", $sformatf("%b", model_finals));
    expect_true(model_paths[0] == {4'b0100, 4'b0110, 4'b0101, 4'd4}, "model above nearer path",
                $sformatf("%b", model_paths[0]));
  endtask

  task automatic reset_test();
    int unknown_outputs;
    linear_table(896.4, 813.5);
    set_target(214);
    rst_n = 1'b0;
    decision = 1'b0;
    repeat (8) @(negedge ref_clk);
    #(5 * Ns) rst_n = 1'b1;

    unknown_outputs = 0;
    observe(ReadyLimit + ResetTestListen);
    for (int i = 0; i < samples; i++)
      unknown_outputs += unknown_at(i);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  initial begin
    int goal, step, cut, wrong_ready;
    bit ready_seen;

    if ($test$plusargs("reset_test")) begin
      reset_test();
      $finish;
    end

    model_self_test();

    // power-up with every register unknown and no reset yet
    linear_table(896.4, 813.5);
    set_target(214);
    rst_n = 1'b1;
    decision = 1'b0;
    ready_seen = 0;
    repeat (128) begin
      @(negedge ref_clk);
      if (ready === 1'b1) ready_seen = 1;
    end
    expect_true(!ready_seen, "unknown start, no pulse", "ready rose without a reset");
    $display("unknown start, no pulse: after 8 us code %b ready %b comp_clk %b mark %b",
             code, ready, comp_clk, mark);
    search("unknown start, rail good", 8);

    // decision high through calibration
    random_table();
    set_target(214);
    decision_hold = 1'b1;
    decision = 1'b1;
    search("decision held high", 8);
    decision_hold = 1'b0;

    for (int n = 0; n < RandomTables; n++) begin
      random_table();
      set_target(count_low[15] - 1 + $rtoi(uniform() * (count_high[0] - count_low[15] + 3)));
      search($sformatf("random table %0d", n), 4 + n % 8);
    end

    // ends of the array
    linear_table(896.4, 813.5);
    set_target(count_high[0] + 3);
    search("above code 0", 8);
    set_target(count_low[15] - 3);
    search("below code 15", 8);
    random_table();
    set_target(count_high[0] + 1);
    search("random, above code 0", 8);
    set_target(count_low[15] - 2);
    search("random, below code 15", 8);

    // target at the midpoint of a step
    for (int n = 0; n < MidpointCases; n++) begin
      random_table();
      step = n + n / 2;
      goal = 208 + n * 2;
      shift_table(4.0 * goal - (frequency[step] + frequency[step + 1]) / 2.0);
      set_target(goal);
      search($sformatf("midpoint of step %0d", step), 8);
    end

    // random registers, then the rail-good reset
    for (int n = 0; n < PulsedStarts; n++) begin
      random_table();
      set_target(214);
      @(negedge ref_clk);
      scramble();
      $deposit(dut.reset_sync, 2'b11);
      repeat ($unsigned($random(register_seed)) % 120) @(negedge ref_clk);
      search($sformatf("random start %0d, rail good", n), 8);
    end

    // random registers and no reset pulse
    wrong_ready = 0;
    for (int n = 0; n < UnresetStarts; n++) begin
      logic [1:0] synchroniser;
      random_table();
      set_target(214);
      synchroniser = $random(register_seed);
      @(negedge ref_clk);
      #(5 * Ns);
      scramble();
      $deposit(dut.reset_sync, synchroniser);
      if (synchroniser != 2'b11) begin
        // the synchroniser's own zero clears the controller
        @(posedge ref_clk);
        observe(ReadyLimit + ListenCycles);
        check_search($sformatf("unreset start %0d, sync %b", n, synchroniser));
      end else begin
        observe(ReadyLimit + ListenCycles);
        if (ready === 1'b1 && !model_finals[code]) wrong_ready++;
        $display("unreset start %0d, sync 11: ready %b code %2d accepted %b", n, ready, code, model_finals);
      end
    end
    $display("unreset starts with the synchroniser at 11 that end ready at a wrong code: %0d", wrong_ready);

    // an unused state returns to idle and starts a trial
    random_table();
    set_target(214);
    @(negedge ref_clk);
    scramble();
    $deposit(dut.state, 3'd7);
    $deposit(dut.code, 4'd0);
    $deposit(dut.reset_sync, 2'b11);
    repeat (2) @(negedge ref_clk);
    expect_true(code === 4'b1000, "unused state", $sformatf("code %b two cycles after state 7", code));
    search("after unused state", 8);

    // search cut short by rst_n, then a whole search
    for (int n = 0; n < 6; n++) begin
      random_table();
      set_target(214);
      cut = n < 4 ? 15 + 20 * n : (n == 4 ? 90 : 120);
      new_phase();
      rail_good_pulse(8);
      repeat (cut) @(negedge ref_clk);
      #(5 * Ns) rst_n = 1'b0;
      #(1 * Ns);
      expect_cleared($sformatf("cut at cycle %0d", cut));
      repeat (24) begin
        @(negedge ref_clk);
        expect_cleared($sformatf("held after cut at cycle %0d", cut));
      end
      #(5 * Ns) rst_n = 1'b1;
      observe(ReadyLimit + ListenCycles);
      check_search($sformatf("restart after cut at %0d", cut));
    end

    // 1 us drop of rst_n, with a new table while it is low
    for (int n = 0; n < 4; n++) begin
      random_table();
      set_target(214);
      cut = 12 + 20 * n;
      new_phase();
      rail_good_pulse(8);
      repeat (cut) @(negedge ref_clk);
      #(5 * Ns) rst_n = 1'b0;
      random_table();
      set_target(count_low[15] + $rtoi(uniform() * (count_high[0] - count_low[15])));
      #(16 * 2 * RefHalf) rst_n = 1'b1;
      observe(ReadyLimit + ListenCycles);
      check_search($sformatf("1 us drop at cycle %0d", cut));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
