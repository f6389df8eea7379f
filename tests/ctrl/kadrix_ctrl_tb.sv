// kadrix_ctrl directed testbench

`timescale 1ns / 1ps

module kadrix_ctrl_tb;

  localparam real START_WIDTH = 800.0;

  logic        clk_ref = 1'b0;
  logic        clk_sen = 1'b0;
  logic        en;
  logic        rst_n;
  logic        start = 1'b0;
  logic [15:0] ncount = '0;
  logic        test = 1'b0;
  logic [19:0] code;
  logic        done;
  logic        ref_test;

  real ref_period = 10000.0;
  real sen_period = 27300.0;
  bit  ref_run = 1'b1;
  bit  sen_run = 1'b1;

  int checks = 0;
  int failures = 0;
  bit watch_outputs = 1'b0;
  bit hold_seen = 1'b0;

  kadrix_ctrl dut (
    .clk_ref (clk_ref),
    .clk_sen (clk_sen),
    .en      (en),
    .rst_n   (rst_n),
    .start   (start),
    .ncount  (ncount),
    .test    (test),
    .code    (code),
    .done    (done),
    .ref_test(ref_test)
  );

  // Run both clocks, each with its own stop
  always begin
    #(ref_period / 2.0);
    if (ref_run) clk_ref = ~clk_ref;
  end

  always begin
    #(sen_period / 2.0);
    if (sen_run) clk_sen = ~clk_sen;
  end

  // Flag unknown outputs once reset has been applied
  always @(code or done or ref_test)
    if (watch_outputs && ((^{code, done, ref_test}) === 1'bx)) begin
      failures++;
      $display("FAIL %0t: unknown output code=%b done=%b ref_test=%b", $time, code, done, ref_test);
    end

  // Flag a code change while done stays high
  // Look 1 ps later, since en low clears code and done in the same step.
  always @(code)
    if (watch_outputs) begin
      #0.001;
      if (done === 1'b1) begin
        failures++;
        $display("FAIL %0t: code changed to %0d while done is high", $time, code);
      end
    end

  // Note the restart hold state
  always @(posedge clk_ref)
    if (dut.state == dut.HOLD) hold_seen = 1'b1;

  task automatic check(input bit condition, input string message);
    checks++;
    if (condition) begin
      $display("  ok   %s", message);
    end else begin
      failures++;
      $display("  FAIL %s (at %0t)", message, $time);
    end
  endtask

  task automatic wait_ref(input int cycles);
    repeat (cycles) #(ref_period);
  endtask

  task automatic power_up();
    en = 1'b0;
    rst_n = 1'b0;
    #(3 * ref_period);
    en = 1'b1;
    #(ref_period / 3.0);
    rst_n = 1'b1;
  endtask

  task automatic pulse_start(input logic [15:0] value);
    ncount = value;
    #(START_WIDTH / 4.0);
    start = 1'b1;
    #(START_WIDTH);
    start = 1'b0;
  endtask

  // Wait for done, bounded by reference cycles
  task automatic wait_done(input int max_cycles, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < 4 * max_cycles && !seen; i++) begin
      #(ref_period / 4.0);
      if (done === 1'b1) seen = 1'b1;
    end
  endtask

  function automatic int effective(input int value);
    if (value == 0) return 0;
    if (value < 64) return 64;
    return value;
  endfunction

  task automatic check_code(input int value, input string label);
    real expected;
    expected = effective(value) * ref_period / sen_period;
    check(code >= $rtoi(expected - 1.0) && real'(code) <= expected + 1.0,
          $sformatf("%s: code %0d, expected %0.2f +-1", label, code, expected));
  endtask

  task automatic convert(input int value, input string label);
    bit seen;
    pulse_start(value);
    wait_done(effective(value) + 400, seen);
    check(seen, $sformatf("%s: done raised", label));
    if (seen) check_code(value, label);
  endtask

  task automatic ready_wait();
    wait_ref(140);
  endtask

  initial begin
    bit seen;
    real rise_first;
    real rise_second;
    int  ref_test_rises;

    $timeformat(-6, 3, " us", 12);

    // Drive the clears low from unknown so the flops see an edge
    #1;
    en = 1'b0;
    rst_n = 1'b0;

    $display("kadrix_ctrl testbench: ref %0.1f ns, sen %0.1f ns", ref_period, sen_period);

    // Reset with clocks running
    $display("case: reset");
    #(ref_period / 7.0);
    watch_outputs = 1'b1;
    #1;
    check(!((^{code, done, ref_test}) === 1'bx), "outputs known during reset");
    check(done === 1'b0 && code === '0 && ref_test === 1'b0, "outputs low during reset");
    power_up();
    wait_ref(5);
    check(!((^{code, done, ref_test}) === 1'bx), "outputs known after reset");

    // Start before ready
    $display("case: start before ready");
    pulse_start(200);
    wait_ref(20);
    check(done === 1'b0 && dut.ready === 1'b0, "request waits for ready");
    wait_done(600, seen);
    check(seen, "early start converts after warm-up");
    if (seen) check_code(200, "early start");

    // Plain conversions
    $display("case: plain conversions");
    convert(1000, "ncount 1000");
    convert(64, "ncount 64");
    convert(65, "ncount 65");

    // Zero count
    $display("case: ncount 0");
    pulse_start(0);
    wait_done(6, seen);
    check(seen, "ncount 0 done within 6 reference cycles");
    check(code === '0, "ncount 0 gives code 0");

    // Short counts raised to 64
    $display("case: ncount 1 and 63");
    convert(1, "ncount 1");
    convert(63, "ncount 63");

    // Done falls at once
    $display("case: done falls on start");
    check(done === 1'b1, "done high before new start");
    ncount = 300;
    #(ref_period * 0.37);
    start = 1'b1;
    #100;
    check(done === 1'b0, "done low 100 ns after start edge");
    #(START_WIDTH - 100);
    start = 1'b0;
    wait_done(700, seen);
    check(seen, "conversion after done check ends");
    if (seen) check_code(300, "ncount 300");

    // Short start pulses at several reference phases
    $display("case: 0.8 us start at eight phases");
    for (int phase = 0; phase < 8; phase++) begin
      @(posedge clk_ref);
      #(phase * ref_period / 8.0);
      convert(100 + phase, $sformatf("phase %0d/8", phase));
    end

    // Start right after en rises, reference clock stopped
    $display("case: start before the reference clock runs");
    ref_run = 1'b0;
    en = 1'b0;
    rst_n = 1'b0;
    #(2 * ref_period);
    en = 1'b1;
    rst_n = 1'b1;
    #200;
    pulse_start(150);
    #(2 * ref_period);
    check(done === 1'b0, "done low while the reference clock is stopped");
    ref_run = 1'b1;
    wait_done(600, seen);
    check(seen, "start before clock converts");
    if (seen) check_code(150, "start before clock");

    // Restart before the window returns
    $display("case: restart inside an open window");
    hold_seen = 1'b0;
    pulse_start(500);
    @(posedge dut.window);
    #(ref_period * 0.5);
    pulse_start(120);
    wait_done(1000, seen);
    check(hold_seen, "restart held the old window until it returned");
    check(seen, "restart converts");
    if (seen) check_code(120, "restart");

    // Restart once the window has returned
    pulse_start(400);
    @(posedge dut.returned);
    wait_ref(5);
    pulse_start(90);
    wait_done(1000, seen);
    check(seen, "late restart converts");
    if (seen) check_code(90, "late restart");

    // Restart at f_ref/f_sen = 4 with sensor edges near the window edges
    $display("case: restart at ratio 4");
    sen_period = 4.0 * ref_period;
    wait_ref(20);
    for (int delay = 0; delay < 6; delay++) begin
      hold_seen = 1'b0;
      pulse_start(300);
      @(posedge dut.window);
      wait_ref(delay);
      pulse_start(80);
      wait_done(1200, seen);
      check(seen, $sformatf("ratio 4 restart %0d cycles into window converts", delay));
      if (seen) check_code(80, $sformatf("ratio 4 restart %0d", delay));
    end

    // Ratio extremes
    $display("case: ratios 1.6 and 12");
    sen_period = 1.6 * ref_period;
    wait_ref(20);
    convert(64, "ratio 1.6 ncount 64");
    convert(5000, "ratio 1.6 ncount 5000");
    sen_period = 12.0 * ref_period;
    wait_ref(40);
    convert(64, "ratio 12 ncount 64");
    convert(5000, "ratio 12 ncount 5000");
    sen_period = 27300.0;
    wait_ref(20);

    // en low inside a window
    $display("case: en low inside a window");
    pulse_start(800);
    @(posedge dut.window);
    wait_ref(200);
    en = 1'b0;
    #100;
    check(done === 1'b0 && code === '0 && dut.window === 1'b0, "en low clears done, code and window");
    wait_ref(10);
    en = 1'b1;
    #100;
    pulse_start(256);
    wait_done(800, seen);
    check(seen, "conversion after en low ends");
    if (seen) check_code(256, "after en low");

    // Full count
    $display("case: ncount 65535");
    convert(65535, "ncount 65535");

    // Trim output
    $display("case: ref_test");
    check(ref_test === 1'b0, "ref_test low while test is low");
    test = 1'b1;
    @(posedge ref_test);
    rise_first = $realtime;
    @(posedge ref_test);
    rise_second = $realtime;
    check(rise_second - rise_first > 15.9 * ref_period && rise_second - rise_first < 16.1 * ref_period,
          $sformatf("ref_test period %0.1f ns is 16 reference periods", rise_second - rise_first));
    test = 1'b0;
    wait_ref(20);
    ref_test_rises = 0;
    for (int i = 0; i < 160; i++) begin
      #(ref_period / 4.0);
      if (ref_test !== 1'b0) ref_test_rises++;
    end
    check(ref_test_rises == 0, "ref_test stays low after test falls");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
