`timescale 1ns/1ps

module sar_tb;

  localparam real PERIOD = 1000.0;
  localparam logic [4:0] IDLE_CODE = 5'b10000;

  logic       clk = 1'b0;
  logic       en = 1'bx;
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

  sar_cal dut (
    .clk    (clk),
    .en     (en),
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

  // expected outputs in the middle of cycle n for a search that started at cycle start
  task automatic check_cycle(input int n, input int start, input int expected);
    int offset;
    int p;
    offset = n - start;
    if (offset < 6) begin
      check(reset === 1'b1 && strobe === 1'b0 && done === 1'b0 && code === IDLE_CODE,
            $sformatf("settle cycle %0d: code %b reset %b strobe %b done %b",
                      n, code, reset, strobe, done));
    end else if (offset < 36) begin
      p = (offset - 6) % 6;
      check(reset === (p < 3) && strobe === (p == 5) && done === 1'b0,
            $sformatf("trial cycle %0d: reset %b strobe %b done %b",
                      n, reset, strobe, done));
    end else begin
      check(reset === 1'b1 && strobe === 1'b0 && done === 1'b1 && code === expected,
            $sformatf("held cycle %0d: code %0d (want %0d) reset %b strobe %b done %b",
                      n, code, expected, reset, strobe, done));
    end
  endtask

  // run from the present cycle to cycle last, checking every cycle
  task automatic follow(input int last, input int start, input int expected);
    while (cycle < last) begin
      @(posedge clk);
      #500;
      check_cycle(cycle, start, expected);
    end
  endtask

  always @(posedge done)
    done_time = $realtime;

  task automatic search(input int value);
    realtime rise;
    target = value;
    ready = 1'b1;
    raise_en();
    rise = $realtime;
    done_time = 1.0e9;
    follow(40, 0, value);
    check(done_time - rise <= 37000.0,
          $sformatf("done %0.1f us after en", (done_time - rise) / 1000.0));
    power_down();
  endtask

  initial begin
    int edges;

    // power-up with en low
    $timeformat(-9, 0, " ns", 0);
    // drive the resets after time zero so that the flops see an edge
    #1;
    en = 1'b0;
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

    // every code
    for (int value = 0; value < 32; value++)
      search(value);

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

    check(startup_done === 1'b1 && startup_code === 5'd9,
          $sformatf("start-up SAR: done %b code %0d", startup_done, startup_code));

    $display("failures = %0d", failures);
    if (failures == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL");
    $finish(0);
  end

endmodule
