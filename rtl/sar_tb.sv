`timescale 1ns/1ps

module sar_tb;

  localparam real PERIOD = 1000.0;
  localparam logic [4:0] IDLE_CODE = 5'b10000;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       ecg = 1'bx;
  logic       ready = 1'bx;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       reset;
  logic       strobe;
  logic       done;

  int         failures = 0;
  int         target = 0;
  int         cycle = 0;
  bit         watch_x = 1'b0;
  int         gated_edges = 0;
  realtime    done_time;
  realtime    done_fall;
  realtime    latency[2] = '{0.0, 0.0};

  sar_cal dut (
    .clk    (clk),
    .en     (en),
    .ecg    (ecg),
    .ready  (ready),
    .cmp    (cmp),
    .code   (code),
    .reset  (reset),
    .strobe (strobe),
    .done   (done)
  );

  // second SAR powered up with en high, released by ready at 5 us
  logic       startup_ready = 1'bx;
  logic       startup_cmp = 1'b0;
  logic [4:0] startup_code;
  logic       startup_reset;
  logic       startup_strobe;
  logic       startup_done;

  sar_cal startup (
    .clk    (clk),
    .en     (1'b1),
    .ecg    (1'b0),
    .ready  (startup_ready),
    .cmp    (startup_cmp),
    .code   (startup_code),
    .reset  (startup_reset),
    .strobe (startup_strobe),
    .done   (startup_done)
  );

  always @(posedge startup_strobe)
    startup_cmp <= #150 (startup_code > 5'd9);

  initial #5000 startup_ready = 1'b1;

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk)
    cycle <= cycle + 1;

  always @(posedge dut.sar_clk)
    gated_edges++;

  // comparator: ramp above threshold when the trial code is above the target
  always @(posedge strobe)
    cmp <= #150 (code > target);

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %t (cycle %0d): %s", $time, cycle, message);
    end
  endtask

  // no unknown output once the first reset has been seen
  // Icarus 13 can report an unknown in a concatenation of known signals,
  // so the outputs are gathered into one vector first.
  logic [15:0] outputs;
  assign outputs = {code, reset, strobe, done, startup_code, startup_reset, startup_strobe, startup_done};

  always @(negedge clk)
    if (watch_x)
      check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));

  task automatic expect_idle(input string where);
    check(code === IDLE_CODE && reset === 1'b1 && strobe === 1'b0 && done === 1'b0,
          $sformatf("%s: not idle (code %b reset %b strobe %b done %b)",
                    where, code, reset, strobe, done));
  endtask

  // en rises 300 ns after a clock edge, and cycle n starts at the n-th edge after it
  task automatic raise_en;
    @(posedge clk);
    #300 en = 1'b1;
    cycle = 0;
  endtask

  task automatic power_down;
    en = 1'b0;
    #100;
    expect_idle("power-down");
    repeat (3) @(posedge clk);
  endtask

  // cycles a bit: 3 reset, 2 or 20 integrate, 1 strobe
  function automatic int bit_cycles(input bit range);
    return range ? 24 : 6;
  endfunction

  // expected outputs in the middle of cycle n for a search that started at cycle start
  task automatic check_cycle(input int n, input int start, input int expected, input int length = 6);
    int offset;
    int p;
    offset = n - start;
    if (offset < 6) begin
      check(reset === 1'b1 && strobe === 1'b0 && done === 1'b0 && code === IDLE_CODE,
            $sformatf("settle cycle %0d: code %b reset %b strobe %b done %b",
                      n, code, reset, strobe, done));
    end else if (offset < 6 + 5 * length) begin
      p = (offset - 6) % length;
      check(reset === (p < 3) && strobe === (p == length - 1) && done === 1'b0,
            $sformatf("trial cycle %0d: reset %b strobe %b done %b",
                      n, reset, strobe, done));
    end else begin
      check(reset === 1'b1 && strobe === 1'b0 && done === 1'b1 && code === expected,
            $sformatf("held cycle %0d: code %0d (want %0d) reset %b strobe %b done %b",
                      n, code, expected, reset, strobe, done));
    end
  endtask

  // run from the present cycle to cycle last, checking every cycle
  task automatic follow(input int last, input int start, input int expected, input int length = 6);
    while (cycle < last) begin
      @(posedge clk);
      #500;
      check_cycle(cycle, start, expected, length);
    end
  endtask

  always @(posedge done)
    done_time = $realtime;

  always @(negedge done)
    done_fall = $realtime;

  // integration from the fall of reset to the rise of strobe
  realtime reset_fall;
  realtime shortest;
  realtime longest;
  int      integrations;

  always @(negedge reset)
    reset_fall = $realtime;

  always @(posedge strobe) begin
    integrations++;
    if ($realtime - reset_fall < shortest)
      shortest = $realtime - reset_fall;
    if ($realtime - reset_fall > longest)
      longest = $realtime - reset_fall;
  end

  task automatic clear_integrations;
    integrations = 0;
    shortest = 1.0e9;
    longest = 0.0;
  endtask

  task automatic check_integrations(input bit range, input string where);
    realtime length;
    length = (bit_cycles(range) - 4) * PERIOD;
    check(integrations == 5 && shortest == length && longest == length,
          $sformatf("%s: %0d integrations of %0.1f to %0.1f us (want 5 of %0.1f us)",
                    where, integrations, shortest / 1000.0, longest / 1000.0, length / 1000.0));
  endtask

  // latest done after en or a change of ecg
  function automatic realtime done_limit(input bit range);
    return range ? 126 * PERIOD : 37000.0;
  endfunction

  task automatic search(input int value, input bit range = 1'b0);
    realtime rise;
    int      length;
    length = bit_cycles(range);
    target = value;
    ecg = range;
    ready = 1'b1;
    clear_integrations();
    raise_en();
    rise = $realtime;
    done_time = 1.0e9;
    follow(10 + 5 * length, 0, value, length);
    check(done_time - rise <= done_limit(range),
          $sformatf("done %0.1f us after en (ecg %b)", (done_time - rise) / 1000.0, range));
    if (done_time - rise > latency[range])
      latency[range] = done_time - rise;
    check_integrations(range, $sformatf("code %0d, ecg %b", value, range));
    power_down();
  endtask

  // ecg toggled 300 ns after the next edge, in cycle at, while the search that
  // started at cycle start runs or holds its code. The search must restart as
  // if en had risen in cycle at and find next.
  task automatic toggle_ecg(input int start, input int expected, input int next, output int at);
    realtime change;
    bit      range;
    bit      held;
    range = ecg;
    @(posedge clk);
    held = done;
    #300 ecg = ~ecg;
    change = $realtime;
    at = cycle;
    done_time = 1.0e9;
    #200 check_cycle(cycle, start, expected, bit_cycles(range));
    follow(at + 2, start, expected, bit_cycles(range));
    target = next;

    follow(at + 3, at, next, bit_cycles(!range));
    if (held)
      check(done_fall > change && done_fall - change <= 3 * PERIOD,
            $sformatf("done fell %0.1f us after ecg changed", (done_fall - change) / 1000.0));
    clear_integrations();

    follow(at + 10 + 5 * bit_cycles(!range), at, next, bit_cycles(!range));
    check(done_time - change <= done_limit(!range),
          $sformatf("done %0.1f us after ecg changed to %b", (done_time - change) / 1000.0, !range));
    check_integrations(!range, $sformatf("restart to ecg %b", !range));
  endtask

  initial begin
    int edges;
    int at;

    // power-up with en low
    $timeformat(-9, 0, " ns", 0);
    // drive the resets after time zero so that the flops see an edge
    #1;
    en = 1'b0;
    ecg = 1'b0;
    ready = 1'b0;
    startup_ready = 1'b0;
    #1;
    expect_idle("power-up");
    check(!$isunknown(outputs[7:0]), "start-up SAR unknown at power-up");
    watch_x = 1'b1;

    // clock gate closed in power-down
    edges = gated_edges;
    repeat (10) @(posedge clk);
    check(gated_edges == edges, "SAR clock runs in power-down");

    // every code in both ranges
    for (int value = 0; value < 32; value++)
      search(value);
    for (int value = 0; value < 32; value++)
      search(value, 1'b1);
    ecg = 1'b0;

    // clock gate closed after done
    target = 13;
    ready = 1'b1;
    raise_en();
    follow(37, 0, 13);
    edges = gated_edges;
    follow(47, 0, 13);
    check(gated_edges == edges, "SAR clock runs after done");
    power_down();

    // late ready, seen from cycle 13
    target = 21;
    ready = 1'b0;
    raise_en();
    while (cycle < 10) begin
      @(posedge clk);
      #500;
      expect_idle($sformatf("waiting for ready, cycle %0d", cycle));
    end
    #100 ready = 1'b1;
    follow(50, 10, 21);
    power_down();

    // ready in cycle 1 of an ECG calibration, so the settling count waits for it
    target = 19;
    ecg = 1'b1;
    ready = 1'b0;
    raise_en();
    @(posedge clk);
    #100 ready = 1'b1;
    follow(131, 1, 19, 24);
    power_down();
    ecg = 1'b0;

    // en glitch of 0.5 us in cycle 15, restart from the new rise
    target = 6;
    ready = 1'b1;
    raise_en();
    follow(15, 0, 6);
    #100 en = 1'b0;
    #100;
    expect_idle("en glitch");
    #400 en = 1'b1;
    // en returns 100 ns after edge 16, so the search restarts from cycle 16
    follow(56, 16, 6);
    power_down();

    // loss of ready in cycle 20 for two cycles
    target = 27;
    ready = 1'b1;
    raise_en();
    follow(20, 0, 27);
    #100 ready = 1'b0;
    #100;
    expect_idle("ready loss");
    while (cycle < 22) begin
      @(posedge clk);
      #500;
      expect_idle($sformatf("ready lost, cycle %0d", cycle));
    end
    ready = 1'b1;
    // ready returns in cycle 22, so the search restarts as if en rose then
    follow(62, 22, 27);
    power_down();

    // ECG range: clock gate closed after done, then ecg falls and rises again
    target = 22;
    ecg = 1'b1;
    ready = 1'b1;
    raise_en();
    follow(127, 0, 22, 24);
    edges = gated_edges;
    follow(137, 0, 22, 24);
    check(gated_edges == edges, "SAR clock runs after done in the ECG range");
    toggle_ecg(0, 22, 7, at);
    toggle_ecg(at, 7, 25, at);
    power_down();

    // ecg rises in the second bit of a 100 kHz search
    ecg = 1'b0;
    target = 27;
    ready = 1'b1;
    raise_en();
    follow(14, 0, 27);
    toggle_ecg(0, 27, 4, at);
    power_down();

    // ecg falls while the replica integrates in the third bit of an ECG search
    ecg = 1'b1;
    target = 18;
    ready = 1'b1;
    raise_en();
    follow(69, 0, 18, 24);
    toggle_ecg(0, 18, 11, at);
    power_down();

    // ecg rises while the search settles
    ecg = 1'b0;
    target = 30;
    ready = 1'b1;
    raise_en();
    follow(3, 0, 30);
    toggle_ecg(0, 30, 30, at);
    power_down();

    check(startup_done === 1'b1 && startup_code === 5'd9,
          $sformatf("start-up SAR: done %b code %0d", startup_done, startup_code));

    $display("latest done after en: %0.1f us (100 kHz), %0.1f us (ECG)",
             latency[0] / 1000.0, latency[1] / 1000.0);
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL");
    $finish(0);
  end

endmodule
