`timescale 1ns / 1ps

// Orcite calibration testbench

module orcite_cal_tb;

  localparam real Period = 20.0;
  localparam real HoldAfterRise = 0.2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       bit_in = 1'b0;
  logic       ovr_en = 1'b0;
  logic [8:0] ovr_code = '0;
  logic       rnd;
  logic       cal_done;
  logic       cal_fail;
  logic [8:0] cal_code;
  logic [7:0] trim_a;
  logic [7:0] trim_b;

  logic signed [15:0] round_sum;
  logic signed [8:0]  round_code;

  real    balance = 0.0;
  real    resolve_delay = 5.0;
  real    noise_sigma = 0.0;
  integer seed = 11;
  integer passed = 0;
  integer failed = 0;
  integer cycle = 0;
  integer unknowns = 0;
  integer trim_moves = 0;
  logic   monitoring = 1'b0;
  logic   expected_bit;

  orcite_cal dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .bit_in  (bit_in),
      .ovr_en  (ovr_en),
      .ovr_code(ovr_code),
      .rnd     (rnd),
      .cal_done(cal_done),
      .cal_fail(cal_fail),
      .cal_code(cal_code),
      .trim_a  (trim_a),
      .trim_b  (trim_b)
  );

  orcite_round96 rounding (
      .sum (round_sum),
      .code(round_code)
  );

  // Run the 50 MHz clock
  always #(Period / 2.0) clk = ~clk;

  // Count falling edges since reset release
  always @(negedge clk) begin
    if (rst_n) cycle = cycle + 1;
  end

  // Model the core decision
  always @(negedge clk) begin
    #(resolve_delay);
    bit_in = (trim_code() + noise_sigma * gauss() < balance);
    expected_bit = bit_in;
  end

  // Leave the bit unknown during precharge
  always @(posedge clk) begin
    #(HoldAfterRise);
    bit_in = 1'bx;
  end

  // Watch for unknown outputs
  always @(clk or rnd or cal_done or cal_fail or cal_code or trim_a or trim_b) begin
    #0.001;
    // Test each output on its own; under Icarus 13 $isunknown of their concatenation
    // here reports unknowns that are not there.
    if (monitoring && ($isunknown(rnd) || $isunknown(cal_done) || $isunknown(cal_fail) ||
                       $isunknown(cal_code) || $isunknown(trim_a) || $isunknown(trim_b))) begin
      if (unknowns < 3)
        $display("unknown output at %0t ps: rnd %b cal_done %b cal_fail %b cal_code %b trim_a %b trim_b %b",
                 $time, rnd, cal_done, cal_fail, cal_code, trim_a, trim_b);
      unknowns = unknowns + 1;
    end
  end

  // Watch for trim changes during the evaluation
  always @(trim_a or trim_b) begin
    if (monitoring && rst_n && !clk) trim_moves = trim_moves + 1;
  end

  function automatic integer trim_code();
    return integer'(trim_a) - integer'(trim_b);
  endfunction

  function automatic integer signed_code(input logic [8:0] value);
    return value[8] ? -integer'(value[7:0]) : integer'(value[7:0]);
  endfunction

  function automatic logic [8:0] side_magnitude(input integer value);
    return value < 0 ? {1'b1, 8'(-value)} : {1'b0, 8'(value)};
  endfunction

  function automatic real gauss();
    return $itor($dist_normal(seed, 0, 1000)) / 1000.0;
  endfunction

  function automatic real distance(input integer code, input real target);
    return ($itor(code) > target) ? $itor(code) - target : target - $itor(code);
  endfunction

  task automatic report(input string name, input logic ok, input string reason);
    if (ok) begin
      passed = passed + 1;
      $display("PASS %s: %s", name, reason);
    end else begin
      failed = failed + 1;
      $display("FAIL %s: %s", name, reason);
    end
  endtask

  // Reset in the low half and release it there
  task automatic apply_reset(input real target);
    @(negedge clk);
    #3;
    rst_n = 1'b0;
    balance = target;
    repeat (2) @(negedge clk);
    #3;
    rst_n = 1'b1;
    cycle = 0;
  endtask

  task automatic wait_done(input integer limit, output integer cycles);
    while (!cal_done && cycle < limit) @(negedge clk);
    #1;
    cycles = cycle;
  endtask

  task automatic check_round(input integer sum, input integer expected, inout string reason,
                             inout logic ok);
    round_sum = 16'(sum);
    #1;
    reason = {reason, $sformatf(" %0d->%0d", sum, round_code)};
    if (integer'(round_code) != expected) begin
      ok = 1'b0;
      reason = {reason, $sformatf("(want %0d)", expected)};
    end
  endtask

  task automatic case_rounding();
    string reason = "";
    logic  ok = 1'b1;
    $display("case rounding");
    check_round(-100, -1, reason, ok);
    check_round(-48, -1, reason, ok);
    check_round(-47, 0, reason, ok);
    check_round(47, 0, reason, ok);
    check_round(48, 1, reason, ok);
    check_round(100, 1, reason, ok);
    report("rounding", ok, reason);
  endtask

  task automatic case_converge(input string name, input real target);
    integer cycles;
    integer code;
    logic   ok;
    $display("case %s: balance %0.2f", name, target);
    apply_reset(target);
    wait_done(150, cycles);
    code = signed_code(cal_code);
    ok = cal_done && !cal_fail && distance(code, target) <= 1.0 && trim_code() == code;
    report(name, ok, $sformatf("cal_done %0b at cycle %0d, cal_fail %0b, code %0d, trim %0d",
                               cal_done, cycles, cal_fail, code, trim_code()));
  endtask

  task automatic case_saturate();
    integer cycles;
    integer code;
    logic   ok;
    $display("case saturate: balance 300");
    apply_reset(300.0);
    wait_done(150, cycles);
    repeat (10) @(negedge clk);
    #1;
    code = signed_code(cal_code);
    ok = cal_done && cal_fail && code == 255 && trim_a == 8'd255 && trim_b == 8'd0;
    report("saturate", ok, $sformatf("cal_done %0b at cycle %0d, cal_fail %0b, code %0d, trim %0d",
                                     cal_done, cycles, cal_fail, code, trim_code()));
  endtask

  task automatic case_reset_in_dither();
    integer cycles;
    integer code;
    logic   window;
    logic   cleared;
    logic   ok;
    $display("case reset_in_dither: balance 37.4, then -120.6");
    apply_reset(37.4);
    while (!dut.window_open && cycle < 150) @(negedge clk);
    repeat (20) @(negedge clk);
    window = dut.window_open && !cal_done;
    #3;
    rst_n = 1'b0;
    #1;
    cleared = !cal_done && !cal_fail && cal_code == 9'd0 && trim_a == 8'd0 && trim_b == 8'd0 && !rnd;
    balance = -120.6;
    repeat (2) @(negedge clk);
    #3;
    rst_n = 1'b1;
    cycle = 0;
    wait_done(150, cycles);
    code = signed_code(cal_code);
    ok = window && cleared && cal_done && !cal_fail && distance(code, balance) <= 1.0;
    report("reset_in_dither", ok,
           $sformatf("reset in window %0b, outputs cleared %0b, cal_done %0b at cycle %0d, code %0d",
                     window, cleared, cal_done, cycles, code));
  endtask

  task automatic case_override_after_done();
    integer cycles;
    integer held;
    integer forced;
    integer follow_errors = 0;
    integer rnd_errors = 0;
    integer rnd_changes = 0;
    logic   rnd_last;
    logic   still_done;
    logic   restored;
    logic   ok;
    $display("case override_after_done: balance 37.4");
    apply_reset(37.4);
    wait_done(150, cycles);
    held = signed_code(cal_code);
    still_done = cal_done;
    rnd_last = rnd;
    for (int i = 0; i < 20; i++) begin
      @(posedge clk);
      #1;
      forced = (i % 2 == 0) ? -20 - i : 45 + i;
      ovr_en = 1'b1;
      ovr_code = side_magnitude(forced);
      @(negedge clk);
      #1;
      if (trim_code() != forced) follow_errors = follow_errors + 1;
      @(posedge clk);
      #1;
      if (rnd !== (forced < balance)) rnd_errors = rnd_errors + 1;
      if (rnd != rnd_last) rnd_changes = rnd_changes + 1;
      rnd_last = rnd;
      if (!cal_done || signed_code(cal_code) != held) still_done = 1'b0;
    end
    ovr_en = 1'b0;
    @(negedge clk);
    #1;
    restored = trim_code() == held && signed_code(cal_code) == held && cal_done;
    repeat (5) @(negedge clk);
    #1;
    restored = restored && trim_code() == held && signed_code(cal_code) == held;
    ok = cal_done && follow_errors == 0 && rnd_errors == 0 && rnd_changes >= 10 && still_done &&
         restored;
    report("override_after_done", ok,
           $sformatf("held %0d, trim mismatches %0d, rnd mismatches %0d, rnd changes %0d, held during override %0b, restored %0b",
                     held, follow_errors, rnd_errors, rnd_changes, still_done, restored));
  endtask

  task automatic case_override_in_search();
    integer cycles;
    integer frozen;
    integer code;
    integer drift = 0;
    integer follow_errors = 0;
    logic   discarded;
    logic   ok;
    $display("case override_in_search: balance -77.7");
    apply_reset(-77.7);
    repeat (4) @(negedge clk);
    @(posedge clk);
    #1;
    ovr_en = 1'b1;
    ovr_code = side_magnitude(-200);
    frozen = signed_code(cal_code);
    repeat (12) begin
      @(negedge clk);
      #1;
      if (signed_code(cal_code) != frozen) drift = drift + 1;
      if (trim_code() != -200) follow_errors = follow_errors + 1;
    end
    @(posedge clk);
    #1;
    ovr_en = 1'b0;
    @(negedge clk);
    #1;
    discarded = signed_code(cal_code) == frozen && trim_code() == frozen;
    wait_done(150 + 14, cycles);
    code = signed_code(cal_code);
    ok = drift == 0 && follow_errors == 0 && discarded && cal_done && !cal_fail &&
         distance(code, balance) <= 1.0;
    report("override_in_search", ok,
           $sformatf("frozen at %0d, drift %0d, trim mismatches %0d, first bit discarded %0b, cal_done %0b at cycle %0d, code %0d",
                     frozen, drift, follow_errors, discarded, cal_done, cycles, code));
  endtask

  task automatic case_late_bit();
    integer cycles;
    integer code;
    integer rnd_errors = 0;
    logic   ok;
    $display("case late_bit: bit 1 ns before the rising edge, balance -150.6");
    resolve_delay = Period / 2.0 - 1.0;
    apply_reset(-150.6);
    while (!cal_done && cycle < 150) begin
      @(posedge clk);
      #0.5;
      if (rnd !== expected_bit) rnd_errors = rnd_errors + 1;
      @(negedge clk);
    end
    #1;
    cycles = cycle;
    code = signed_code(cal_code);
    resolve_delay = 5.0;
    ok = rnd_errors == 0 && cal_done && !cal_fail && distance(code, balance) <= 1.0;
    report("late_bit", ok, $sformatf("rnd mismatches %0d, cal_done %0b at cycle %0d, code %0d",
                                     rnd_errors, cal_done, cycles, code));
  endtask

  task automatic case_clean_outputs();
    $display("case clean_outputs");
    report("no_unknown_outputs", unknowns == 0,
           $sformatf("%0d unknown output samples after the first reset", unknowns));
    report("trim_steady_in_evaluation", trim_moves == 0,
           $sformatf("%0d trim changes while clk was low", trim_moves));
  endtask

  // Run the cases
  initial begin
    $display("orcite_cal_tb: start");
    case_rounding();
    apply_reset(0.0);
    monitoring = 1'b1;
    case_converge("converge_250_3", 250.3);
    case_converge("converge_minus_3_4", -3.4);
    case_saturate();
    case_reset_in_dither();
    case_override_after_done();
    case_override_in_search();
    case_late_bit();
    case_clean_outputs();
    $display("orcite_cal_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Stop a hung run
  initial begin
    #2ms;
    $display("FAIL timeout: simulation did not finish");
    $finish;
  end

endmodule
