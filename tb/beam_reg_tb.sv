`timescale 1ns / 1ps

module beam_reg_tb;

  localparam int BREAK_CYCLES = 2;
  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b0;
  logic strobe = 1'b0;
  logic [3:0] state = 4'd0;
  logic [8:0] off_i, off_q;
  logic [17:0] outputs;

  assign outputs = {off_q, off_i};

  int failures = 0;
  int unknown_after_reset = 0;
  bit checked_load_first[16];
  bit checked_same_cycle[16];

  beam_reg #(.BREAK_CYCLES(BREAK_CYCLES)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // reference decode, from the ideal vector rather than a table
  function automatic int level_of(input int code, input bit quadrature);
    real angle, value;
    angle = 22.5 * code * 3.14159265358979 / 180.0;
    value = quadrature ? 3.0 * $sin(angle) : 3.0 * $cos(angle);
    return (value < 0.0) ? -$rtoi(-value + 0.5) : $rtoi(value + 0.5);
  endfunction

  function automatic logic [8:0] side_reference(input int level);
    logic [8:0] word;
    int magnitude;
    magnitude = (level < 0) ? -level : level;
    for (int group = 0; group < 3; group++) begin
      logic signed_group;
      signed_group = (magnitude > group);
      word[3*group + 0] = !(signed_group && level > 0);
      word[3*group + 1] = !(signed_group && level < 0);
      word[3*group + 2] = signed_group;
    end
    return word;
  endfunction

  function automatic logic [17:0] reference(input int code);
    return {side_reference(level_of(code, 1'b1)), side_reference(level_of(code, 1'b0))};
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // every group keeps at least one conducting unit, so the CE pair always has a path
  always @(off_i or off_q) begin
    for (int group = 0; group < 3; group++) begin
      if (rst_n === 1'b1 && (&off_i[3*group +: 3] === 1'b1 || &off_q[3*group +: 3] === 1'b1))
        fail($sformatf("group %0d has every unit off (off_i %b, off_q %b)", group, off_i, off_q));
    end
  end

  // the off lines move only at a strobe edge (units on) or BREAK_CYCLES later (units off)
  logic [17:0] previous;
  int since_strobe = 1000;
  always @(posedge clk) begin
    bit strobe_edge;
    strobe_edge = (strobe === 1'b1);
    #1;
    if (rst_n === 1'b1) begin
      logic [17:0] now;
      now = {off_q, off_i};
      if (strobe_edge) begin
        if ((~previous & now) != 0) fail($sformatf("a strobe turned units off: %b -> %b", previous, now));
        since_strobe = 0;
      end else begin
        since_strobe++;
        if (since_strobe == BREAK_CYCLES) begin
          if ((previous & ~now) != 0) fail($sformatf("the break turned units on: %b -> %b", previous, now));
        end else if (now != previous) begin
          fail($sformatf("off lines moved %0d cycles after a strobe: %b -> %b", since_strobe, previous, now));
        end
      end
      previous = now;
    end
  end

  task automatic cycle(input bit load_value, input bit strobe_value, input int code);
    @(negedge clk);
    load = load_value;
    strobe = strobe_value;
    state = code[3:0];
  endtask

  task automatic settle();
    @(negedge clk);
    load = 1'b0;
    strobe = 1'b0;
    repeat (BREAK_CYCLES + 2) @(negedge clk);
  endtask

  task automatic expect_state(input int code, input string order);
    if ({off_q, off_i} !== reference(code))
      fail($sformatf("%s: state %0d gives %b, reference %b", order, code, {off_q, off_i}, reference(code)));
  endtask

  int order_two[16];
  int previous_code;

  initial begin
    order_two = '{9, 3, 14, 0, 7, 12, 5, 10, 1, 15, 6, 8, 2, 11, 4, 13};

    // reset test with every input unknown
    load = 1'bx;
    strobe = 1'bx;
    state = 4'bx;
    #3 rst_n = 1'b0;
    #(2 * PERIOD);
    for (int bit_index = 0; bit_index < 18; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_after_reset++;
    if ({off_q, off_i} !== reference(0)) fail($sformatf("reset gives %b, not state 0", {off_q, off_i}));
    load = 1'b0;
    strobe = 1'b0;
    state = 4'd0;
    @(negedge clk);
    rst_n = 1'b1;
    previous = {off_q, off_i};
    repeat (2) @(negedge clk);
    for (int bit_index = 0; bit_index < 18; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_after_reset++;

    // load a state and strobe it on a later cycle
    for (int code = 0; code < 16; code++) begin
      cycle(1'b1, 1'b0, code);
      cycle(1'b0, 1'b0, code);
      if ({off_q, off_i} === reference(code) && code != 0 && reference(code) != reference(code - 1))
        fail($sformatf("state %0d reached the outputs before its strobe", code));
      cycle(1'b0, 1'b1, code);
      settle();
      expect_state(code, "load then strobe");
      checked_load_first[code] = 1'b1;
    end

    // strobe in the same cycle as a load: the strobe takes the shadow as it stood
    previous_code = 15;
    foreach (order_two[index]) begin
      int code;
      code = order_two[index];
      cycle(1'b1, 1'b1, code);
      settle();
      expect_state(previous_code, "load with strobe");
      cycle(1'b0, 1'b1, code);
      settle();
      expect_state(code, "strobe after load with strobe");
      checked_same_cycle[code] = 1'b1;
      previous_code = code;
    end

    // a second strobe inside the break window still leaves every group a path
    cycle(1'b1, 1'b0, 8);
    cycle(1'b0, 1'b1, 8);
    cycle(1'b1, 1'b0, 4);
    cycle(1'b0, 1'b1, 4);
    settle();
    expect_state(4, "strobe inside the break window");

    begin
      int states_checked;
      states_checked = 0;
      for (int code = 0; code < 16; code++)
        if (checked_load_first[code] && checked_same_cycle[code]) states_checked++;
      $display("failures = %0d", failures);
      $display("states_checked = %0d", states_checked);
      $display("unknown_after_reset = %0d", unknown_after_reset);
    end
    $finish;
  end

endmodule
