`timescale 1ns / 1ps

module rake_cal_bench;

  localparam real CLOCK_HZ = 1.0e6;
  localparam real PERIOD_NS = 1.0e9 / CLOCK_HZ;
  localparam real SIGMA = 0.003;
  localparam int BOUND = 128;
  localparam int LIMIT = 256;
  localparam int HOLD = 5;
  localparam int FROZEN = 40;

  typedef enum {
    NORMAL,
    INVERTED,
    ALTERNATE,
    NINE_OF_SIXTEEN
  } detector_t;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       ready = 1'b1;
  logic       cmp = 1'b0;
  logic       cal;
  logic [5:0] code;
  logic       done;
  logic       sat;

  rake_cal dut (
      .clk  (clk),
      .en   (en),
      .ready(ready),
      .cmp  (cmp),
      .cal  (cal),
      .code (code),
      .done (done),
      .sat  (sat)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // failure log
  int failures = 0;
  string messages[$];
  string case_name = "power-up";

  function automatic void fail(input string text);
    failures++;
    messages.push_back($sformatf("FAIL %s: %s at %0.0f ns", case_name, text, $realtime));
  endfunction

  // phase detector
  detector_t detector = NORMAL;
  real ideal = 32.0;
  integer seed = 1;
  int pattern = 0;

  function automatic real f0_of(input real trial, input real target);
    return CLOCK_HZ * $sqrt(trial / target);
  endfunction

  // phase noise of the detector, as a gaussian error of SIGMA times f0
  always @(posedge clk) begin
    real f0, error;
    logic lead;
    f0 = f0_of(code, ideal);
    error = SIGMA * f0 * ($dist_normal(seed, 0, 1000000) / 1.0e6);
    lead = f0 + error > CLOCK_HZ;
    pattern <= pattern + 1;
    case (detector)
      NORMAL: cmp <= lead;
      INVERTED: cmp <= ~lead;
      ALTERNATE: cmp <= pattern[0];
      NINE_OF_SIXTEEN: cmp <= (pattern % 16) < 9;
    endcase
  end

  // code 0 and unknown codes, checked every cycle
  bit zero_seen = 0;
  bit unknown_seen = 0;

  always @(negedge clk) begin
    if (code === 6'd0 && !zero_seen) begin
      fail("code reads 0");
      zero_seen = 1;
    end
    if ($isunknown(code) && !unknown_seen) begin
      fail($sformatf("code reads %b", code));
      unknown_seen = 1;
    end
  end

  // expected results
  // Beyond three sigma from balance a majority of 16 votes can no longer flip, so a trial
  // code that close to balance may settle either side of it.
  function automatic bit near_balance(input int trial, input real target);
    real f0;
    f0 = f0_of(trial, target);
    return (f0 > CLOCK_HZ ? f0 - CLOCK_HZ : CLOCK_HZ - f0) < 3.0 * SIGMA * f0;
  endfunction

  function automatic int clamped(input int value);
    return value < 1 ? 1 : (value > 63 ? 63 : value);
  endfunction

  function automatic bit acceptable(input int result, input real target);
    if (result == clamped($rtoi($floor(target)))) return 1;
    for (int trial = 1; trial <= 63; trial++)
      if (near_balance(trial, target) && (result == trial || result == clamped(trial - 1))) return 1;
    return 0;
  endfunction

  // held in reset
  task automatic check_held(input string when);
    if (code !== 6'd32) fail($sformatf("code is %0d, not 32, %s", code, when));
    if (done !== 1'b0) fail($sformatf("done is %b %s", done, when));
    if (cal !== 1'b0) fail($sformatf("cal is %b %s", cal, when));
    if (sat !== 1'b0) fail($sformatf("sat is %b %s", sat, when));
  endtask

  task automatic hold(input bit drop_en);
    if (drop_en) en = 1'b0;
    else ready = 1'b0;
    #1 check_held("just after the drop");
    repeat (HOLD) begin
      @(posedge clk);
      #1 check_held("while held");
    end
  endtask

  task automatic arm(input real target, input detector_t kind);
    @(negedge clk);
    #(PERIOD_NS / 4);
    ideal = target;
    detector = kind;
    en = 1'b1;
    ready = 1'b1;
  endtask

  // cal, done and sat during the search
  task automatic step(inout int edges, inout bit cal_seen, inout bit sat_seen);
    @(posedge clk);
    edges++;
    #1;
    if (edges >= 2 && !done && cal !== 1'b1 && !cal_seen) begin
      fail($sformatf("cal is %b during the search, %0d edges after arming", cal, edges));
      cal_seen = 1;
    end
    if (!done && sat !== 1'b0 && !sat_seen) begin
      fail($sformatf("sat is %b during the search", sat));
      sat_seen = 1;
    end
  endtask

  task automatic await_done(output bit finished);
    int edges = 0;
    bit cal_seen = 0;
    bit sat_seen = 0;
    while (done !== 1'b1 && edges < LIMIT) step(edges, cal_seen, sat_seen);
    finished = done === 1'b1;
    if (!finished) fail($sformatf("done still low %0d edges after arming", LIMIT));
    else if (edges > BOUND) fail($sformatf("done rose %0d edges after arming, past %0d", edges, BOUND));
  endtask

  // after done
  task automatic check_frozen;
    logic [5:0] final_code = code;
    logic final_sat = sat;
    bit moved = 0;
    if (cal !== 1'b0) fail($sformatf("cal is %b once done", cal));
    repeat (FROZEN) begin
      @(posedge clk);
      #1;
      if ((code !== final_code || sat !== final_sat || done !== 1'b1 || cal !== 1'b0) && !moved) begin
        fail($sformatf("after done, code %0d sat %b done %b cal %b, was code %0d sat %b", code, sat, done, cal,
                       final_code, final_sat));
        moved = 1;
      end
    end
  endtask

  task automatic begin_case(input string name, input bit drop_en);
    case_name = name;
    zero_seen = 0;
    unknown_seen = 0;
    hold(drop_en);
  endtask

  task automatic check_result(input real target);
    if (target < 1.0) begin
      if (code !== 6'd1 || sat !== 1'b1) fail($sformatf("ended at code %0d sat %b, not code 1 with sat", code, sat));
    end else if (target > 63.0) begin
      if (code !== 6'd63 || sat !== 1'b1) fail($sformatf("ended at code %0d sat %b, not code 63 with sat", code, sat));
    end else begin
      if (!acceptable(code, target))
        fail($sformatf("ended at code %0d, expected %0d", code, clamped($rtoi($floor(target)))));
      if (sat !== (code == 6'd1 || code == 6'd63)) fail($sformatf("sat is %b at code %0d", sat, code));
    end
  endtask

  task automatic finish_case(input real target);
    bit finished;
    await_done(finished);
    if (finished) begin
      check_result(target);
      check_frozen;
    end
  endtask

  // cases
  task automatic search(input real target);
    begin_case($sformatf("ideal code %.2f", target), 1);
    arm(target, NORMAL);
    finish_case(target);
  endtask

  task automatic inverted(input real target);
    bit finished;
    int wrong_end;
    wrong_end = target < 32.0 ? 63 : 1;
    begin_case($sformatf("inverted detector, ideal code %.2f", target), 1);
    arm(target, INVERTED);
    await_done(finished);
    if (finished && (code !== wrong_end || sat !== 1'b1))
      fail($sformatf("ended at code %0d sat %b, not at code %0d with sat", code, sat, wrong_end));
  endtask

  task automatic pattern_case(input string name, input detector_t kind, input int expected);
    bit finished;
    begin_case(name, 1);
    arm(32.0, kind);
    await_done(finished);
    if (finished && (code !== expected || sat !== 1'b1))
      fail($sformatf("ended at code %0d sat %b, not code %0d with sat", code, sat, expected));
  endtask

  task automatic interrupted(input bit drop_en, input int at_edge, input real target, input real retarget);
    int edges = 0;
    bit cal_seen = 0;
    bit sat_seen = 0;
    string input_name;
    input_name = drop_en ? "en" : "ready";
    begin_case($sformatf("%s falls at edge %0d, ideal code %.2f then %.2f", input_name, at_edge, target, retarget), 1);
    arm(target, NORMAL);
    while (edges < at_edge) step(edges, cal_seen, sat_seen);
    if (code === 6'd32) fail("code is already 32 before the drop");
    if (done !== 1'b0) fail("done is high before the drop");
    #(PERIOD_NS / 4);
    hold(drop_en);
    arm(retarget, NORMAL);
    finish_case(retarget);
  endtask

  initial begin
    // An async reset that is low from time zero is seen only at the first clock edge, so
    // the bench powers up armed and takes the logic into reset by a falling en.
    #(PERIOD_NS / 4);

    // every code region, leading and lagging
    search(1.0);
    search(1.4);
    search(2.6);
    search(3.5);
    search(5.5);
    search(9.3);
    search(12.0);
    search(17.5);
    search(24.0);
    search(31.7);
    search(32.0);
    search(32.3);
    search(40.8);
    search(48.7);
    search(55.4);
    search(58.2);
    search(61.5);
    search(62.6);
    search(63.0);

    // beyond the ends
    search(0.3);
    search(0.6);
    search(0.95);
    search(64.5);
    search(80.0);

    // comparator sign
    inverted(5.5);
    inverted(17.5);
    inverted(32.3);
    inverted(48.7);

    // vote threshold at exact balance and one vote over it
    pattern_case("alternating detector, 8 of 16 votes high", ALTERNATE, 63);
    pattern_case("9 of 16 votes high", NINE_OF_SIXTEEN, 1);

    // en and ready falling mid-search
    interrupted(1, 60, 17.5, 40.8);
    interrupted(0, 90, 48.7, 9.3);
    interrupted(1, 122, 58.2, 58.2);
    interrupted(0, 30, 5.5, 62.6);

    $display("failures = %0d", failures);
    foreach (messages[i]) $display("%s", messages[i]);
    $finish;
  end

endmodule
