`timescale 1ns / 1ps

module beam_reg_tb;

  localparam int BREAK_CYCLES = 2;
  localparam real PERIOD = 10.0;
  localparam int STATES = 32;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b0;
  logic strobe = 1'b0;
  logic [3:0] state = 4'd0;
  logic fine = 1'b0;
  logic standby = 1'b0;
  logic [8:0] off_i, off_q;
  logic pd;
  logic [18:0] outputs;

  assign outputs = {pd, off_q, off_i};

  int failures = 0;
  int unknown_after_reset = 0;
  bit checked_load_first[STATES];
  bit checked_same_cycle[STATES];
  bit checked_standby[STATES];

  beam_reg #(.BREAK_CYCLES(BREAK_CYCLES)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // reference decode of the 32 states, signed units (I, Q) from the decode table
  int table_i[STATES];
  int table_q[STATES];

  // groups signed for 0 to 5 units, as {c, b, a}
  function automatic logic [2:0] groups_for(input int magnitude);
    case (magnitude)
      0: return 3'b000;
      1: return 3'b100;
      2: return 3'b001;
      3: return 3'b101;
      4: return 3'b011;
      5: return 3'b111;
      default: return 3'bxxx;
    endcase
  endfunction

  function automatic logic [8:0] side_units(input int units);
    logic [8:0] word;
    logic [2:0] groups;
    groups = groups_for((units < 0) ? -units : units);
    for (int group = 0; group < 3; group++) begin
      word[3*group + 0] = !(groups[group] && units > 0);
      word[3*group + 1] = !(groups[group] && units < 0);
      word[3*group + 2] = groups[group];
    end
    return word;
  endfunction

  function automatic logic [17:0] reference(input int code);
    return {side_units(table_q[code]), side_units(table_i[code])};
  endfunction

  // the 4-bit decode from its ideal vector, which the even states must repeat bit for bit
  function automatic int level_of(input int code, input bit quadrature);
    real angle, value;
    angle = 22.5 * code * 3.14159265358979 / 180.0;
    value = quadrature ? 3.0 * $sin(angle) : 3.0 * $cos(angle);
    return (value < 0.0) ? -$rtoi(-value + 0.5) : $rtoi(value + 0.5);
  endfunction

  function automatic logic [8:0] side_levels(input int level);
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

  function automatic logic [17:0] coarse_reference(input int code);
    return {side_levels(level_of(code, 1'b1)), side_levels(level_of(code, 1'b0))};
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

  // the off lines move only at a strobe edge (units on) or BREAK_CYCLES later (units off),
  // and pd only at a strobe edge
  logic [17:0] previous;
  logic previous_pd;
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
        if (pd !== previous_pd) fail($sformatf("pd moved %0d cycles after a strobe: %b -> %b", since_strobe, previous_pd, pd));
        if (since_strobe == BREAK_CYCLES) begin
          if ((previous & ~now) != 0) fail($sformatf("the break turned units on: %b -> %b", previous, now));
        end else if (now != previous) begin
          fail($sformatf("off lines moved %0d cycles after a strobe: %b -> %b", since_strobe, previous, now));
        end
      end
      previous = now;
      previous_pd = pd;
    end
  end

  task automatic cycle(input bit load_value, input bit strobe_value, input int code, input bit standby_value);
    @(negedge clk);
    load = load_value;
    strobe = strobe_value;
    state = code[4:1];
    fine = code[0];
    standby = standby_value;
  endtask

  task automatic settle();
    @(negedge clk);
    load = 1'b0;
    strobe = 1'b0;
    repeat (BREAK_CYCLES + 2) @(negedge clk);
  endtask

  task automatic expect_state(input int code, input bit pd_value, input string order);
    if (outputs !== {pd_value, reference(code)})
      fail($sformatf("%s: state %0d with pd %b gives pd %b and %b, reference %b", order, code, pd_value,
                     pd, {off_q, off_i}, reference(code)));
  endtask

  int current;

  initial begin
    table_i = '{5, 5, 5, 4, 4, 3, 2, 1, 0, -1, -2, -3, -4, -4, -5, -5,
                -5, -5, -5, -4, -4, -3, -2, -1, 0, 1, 2, 3, 4, 4, 5, 5};
    table_q = '{0, 1, 2, 3, 4, 4, 5, 5, 5, 5, 5, 4, 4, 3, 2, 1,
                0, -1, -2, -3, -4, -4, -5, -5, -5, -5, -5, -4, -4, -3, -2, -1};
    for (int code = 0; code < 16; code++)
      if (reference(2 * code) !== coarse_reference(code))
        fail($sformatf("fine state %0d is %b, not 4-bit state %0d's %b", 2 * code, reference(2 * code), code,
                       coarse_reference(code)));

    // reset test with every input unknown
    load = 1'bx;
    strobe = 1'bx;
    state = 4'bx;
    fine = 1'bx;
    standby = 1'bx;
    #3 rst_n = 1'b0;
    #(2 * PERIOD);
    for (int bit_index = 0; bit_index < 19; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_after_reset++;
    expect_state(0, 1'b0, "reset");
    load = 1'b0;
    strobe = 1'b0;
    state = 4'd0;
    fine = 1'b0;
    standby = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    previous = {off_q, off_i};
    previous_pd = pd;
    repeat (2) @(negedge clk);
    for (int bit_index = 0; bit_index < 19; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_after_reset++;

    // load a state and strobe it on a later cycle
    current = 0;
    for (int code = 0; code < STATES; code++) begin
      cycle(1'b1, 1'b0, code, 1'b0);
      cycle(1'b0, 1'b0, code, 1'b0);
      expect_state(current, 1'b0, "before its strobe");
      cycle(1'b0, 1'b1, code, 1'b0);
      settle();
      expect_state(code, 1'b0, "load then strobe");
      checked_load_first[code] = 1'b1;
      current = code;
    end

    // a load in the strobe's cycle: the strobe takes the shadow as it stood, the load waits
    for (int index = 0; index < STATES; index++) begin
      int code, next;
      code = (13 * index + 7) % STATES;
      next = (13 * index + 20) % STATES;
      cycle(1'b1, 1'b0, code, 1'b0);
      cycle(1'b1, 1'b1, next, 1'b0);
      settle();
      expect_state(code, 1'b0, "strobe with the next load");
      cycle(1'b0, 1'b1, next, 1'b0);
      settle();
      expect_state(next, 1'b0, "strobe after a load with strobe");
      checked_same_cycle[next] = 1'b1;
      current = next;
    end

    // standby into and out of every state, with and without a state change
    for (int index = 0; index < STATES; index++) begin
      int code, other, wake;
      code = (5 * index + 3) % STATES;
      other = (code + 9) % STATES;
      wake = (code + 16) % STATES;
      cycle(1'b1, 1'b0, code, 1'b1);
      cycle(1'b0, 1'b0, code, 1'b0);
      expect_state(current, 1'b0, "standby before its strobe");
      cycle(1'b0, 1'b1, code, 1'b0);
      settle();
      expect_state(code, 1'b1, "enter standby with a state change");
      cycle(1'b1, 1'b0, code, 1'b0);
      cycle(1'b0, 1'b0, code, 1'b0);
      expect_state(code, 1'b1, "wake before its strobe");
      cycle(1'b0, 1'b1, code, 1'b0);
      settle();
      expect_state(code, 1'b0, "leave standby in the same state");
      cycle(1'b1, 1'b0, code, 1'b1);
      cycle(1'b0, 1'b1, code, 1'b0);
      settle();
      expect_state(code, 1'b1, "enter standby in the same state");
      cycle(1'b1, 1'b0, other, 1'b1);
      cycle(1'b0, 1'b1, other, 1'b0);
      settle();
      expect_state(other, 1'b1, "state change in standby");
      cycle(1'b1, 1'b0, wake, 1'b0);
      cycle(1'b0, 1'b1, wake, 1'b0);
      settle();
      expect_state(wake, 1'b0, "leave standby with a state change");
      checked_standby[code] = 1'b1;
      current = wake;
    end

    // a strobe in the load's cycle carries the standby bit as it stood, as it does the state
    cycle(1'b1, 1'b0, 5, 1'b1);
    cycle(1'b1, 1'b1, 21, 1'b0);
    settle();
    expect_state(5, 1'b1, "standby strobed with the next load");
    cycle(1'b0, 1'b1, 21, 1'b0);
    settle();
    expect_state(21, 1'b0, "wake strobed after a load with strobe");

    // a second strobe inside the break window still leaves every group a path
    cycle(1'b1, 1'b0, 16, 1'b0);
    cycle(1'b0, 1'b1, 16, 1'b0);
    cycle(1'b1, 1'b0, 8, 1'b0);
    cycle(1'b0, 1'b1, 8, 1'b0);
    settle();
    expect_state(8, 1'b0, "strobe inside the break window");
    cycle(1'b1, 1'b0, 25, 1'b1);
    cycle(1'b0, 1'b1, 25, 1'b0);
    cycle(1'b1, 1'b0, 9, 1'b0);
    cycle(1'b0, 1'b1, 9, 1'b0);
    settle();
    expect_state(9, 1'b0, "wake inside the break window");

    begin
      int states_checked;
      states_checked = 0;
      for (int code = 0; code < STATES; code++)
        if (checked_load_first[code] && checked_same_cycle[code] && checked_standby[code]) states_checked++;
      $display("failures = %0d", failures);
      $display("states_checked = %0d", states_checked);
      $display("unknown_after_reset = %0d", unknown_after_reset);
    end
    $finish;
  end

endmodule
