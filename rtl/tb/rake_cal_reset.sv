`timescale 1ns / 1ps

module rake_cal_reset;

  localparam real PERIOD_NS = 1000.0;
  localparam int CASES = 3;
  localparam int RUN = 140;
  localparam int HOLD = 5;

  logic clk = 1'b0;
  always #(PERIOD_NS / 2) clk = ~clk;

  // one logic for each reset case, outputs packed as {sat, done, code, cal}
  logic [CASES-1:0] en;
  logic [CASES-1:0] ready;
  logic cmp = 1'b0;
  wire [9*CASES-1:0] outputs;
  string case_names[CASES] = '{"en low", "ready low with en high", "power-up with en high"};

  for (genvar index = 0; index < CASES; index++) begin : logic_case
    rake_cal dut (
        .clk  (clk),
        .en   (en[index]),
        .ready(ready[index]),
        .cmp  (cmp),
        .cal  (outputs[9*index]),
        .code (outputs[9*index+1+:6]),
        .done (outputs[9*index+7]),
        .sat  (outputs[9*index+8])
    );
  end

  integer seed = 7;
  always @(posedge clk) cmp <= $random(seed) & 1;

  // unknown bits, each counted once for each case
  int unknown_outputs = 0;
  logic [9*CASES-1:0] seen = '0;
  string messages[$];

  function automatic string bit_name(input int position);
    if (position == 0) return "cal";
    if (position == 7) return "done";
    if (position == 8) return "sat";
    return $sformatf("code[%0d]", position - 1);
  endfunction

  function automatic logic [8:0] unknown_mask(input logic [8:0] value);
    logic [8:0] mask;
    for (int position = 0; position < 9; position++) mask[position] = $isunknown(value[position]);
    return mask;
  endfunction

  task automatic check(input int index, input string when);
    logic [8:0] value;
    logic [8:0] mask;
    value = outputs[9*index+:9];
    mask  = unknown_mask(value);
    for (int position = 0; position < 9; position++)
      if (mask[position] && !seen[9*index+position]) begin
        seen[9*index+position] = 1'b1;
        unknown_outputs++;
        messages.push_back($sformatf("UNKNOWN %s: %s is %b %s at %0.0f ns", case_names[index], bit_name(position),
                                     value[position], when, $realtime));
      end
  endtask

  task automatic watch(input int index, input int cycles, input string when);
    repeat (cycles) begin
      @(negedge clk);
      check(index, when);
    end
  endtask

  task automatic change(input int index, input logic en_level, input logic ready_level);
    @(posedge clk);
    #(PERIOD_NS / 4);
    en[index] = en_level;
    ready[index] = ready_level;
    #1 check(index, "just after en or ready changed");
  endtask

  // reset cases
  task automatic en_low;
    watch(0, HOLD, "while en is low after power-up");
    change(0, 1'b1, 1'b1);
    watch(0, RUN, "after release");
    change(0, 1'b0, 1'b1);
    watch(0, HOLD, "while en is low after done");
    change(0, 1'b1, 1'b1);
    watch(0, 60, "after release");
    change(0, 1'b0, 1'b1);
    watch(0, HOLD, "while en is low mid-search");
    change(0, 1'b1, 1'b1);
    watch(0, RUN, "after release");
  endtask

  task automatic ready_low;
    watch(1, HOLD, "while en and ready are low after power-up");
    change(1, 1'b1, 1'b0);
    watch(1, 6, "while ready is low with en high");
    change(1, 1'b1, 1'b1);
    watch(1, 60, "after release");
    change(1, 1'b1, 1'b0);
    watch(1, HOLD, "while ready is low mid-search");
    change(1, 1'b1, 1'b1);
    watch(1, RUN, "after release");
  endtask

  // Ready stays low at power-up until the bias currents settle, so en high from time zero
  // still gives the logic a reset.
  task automatic powered_up;
    watch(2, 6, "while ready is low after power-up with en high");
    change(2, 1'b1, 1'b1);
    watch(2, RUN, "after release");
    change(2, 1'b1, 1'b0);
    watch(2, HOLD, "while ready is low after done");
    change(2, 1'b1, 1'b1);
    watch(2, RUN, "after release");
  endtask

  initial begin
    en = 3'b100;
    ready = 3'b001;

    // the count must see both X and Z
    if (unknown_mask(9'bx) !== 9'h1ff || unknown_mask(9'bz) !== 9'h1ff || unknown_mask(9'b0_1010_1101) !== 9'h000
        || unknown_mask(9'b1_01x0_z011) !== 9'b0_0010_1000) begin
      $display("reset test: $isunknown does not count X and Z bits");
      $finish;
    end

    @(posedge clk);
    fork
      en_low;
      ready_low;
      powered_up;
    join

    $display("unknown_outputs = %0d", unknown_outputs);
    foreach (messages[i]) $display("%s", messages[i]);
    $finish;
  end

endmodule
