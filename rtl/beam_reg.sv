`timescale 1ns / 1ps

module beam_reg #(
    parameter int BREAK_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] state,
    input  logic       fine,
    input  logic       standby,
    input  logic       strobe,
    output logic [8:0] off_i,
    output logic [8:0] off_q,
    output logic       pd
);

  // group bits {d, n, p} for one group; a 1 turns that unit off
  function automatic logic [2:0] group_off(input logic signed [3:0] units, input logic signed_group);
    if (!signed_group) return 3'b011;
    if (units > 0) return 3'b110;
    return 3'b101;
  endfunction

  // a signs 2 units, b 2 and c 1, so an odd count takes c and four or more take b
  function automatic logic [8:0] side_off(input logic signed [3:0] units);
    logic [3:0] magnitude;
    magnitude = (units < 0) ? -units : units;
    return {group_off(units, magnitude[0]), group_off(units, magnitude >= 4), group_off(units, magnitude >= 2)};
  endfunction

  // first-quadrant units nearest 5 cos and 5 sin of 11.25 degrees a step, turned 90 degrees a quadrant
  function automatic logic [17:0] decode(input logic [4:0] code);
    logic signed [3:0] first_i, first_q, units_i, units_q;
    case (code[2:0])
      3'd0:    begin first_i = 5; first_q = 0; end
      3'd1:    begin first_i = 5; first_q = 1; end
      3'd2:    begin first_i = 5; first_q = 2; end
      3'd3:    begin first_i = 4; first_q = 3; end
      3'd4:    begin first_i = 4; first_q = 4; end
      3'd5:    begin first_i = 3; first_q = 4; end
      3'd6:    begin first_i = 2; first_q = 5; end
      default: begin first_i = 1; first_q = 5; end
    endcase
    case (code[4:3])
      2'd0:    begin units_i = first_i;  units_q = first_q;  end
      2'd1:    begin units_i = -first_q; units_q = first_i;  end
      2'd2:    begin units_i = -first_i; units_q = -first_q; end
      default: begin units_i = first_q;  units_q = -first_i; end
    endcase
    return {side_off(units_q), side_off(units_i)};
  endfunction

  localparam logic [17:0] RESET_OFF = 18'b011011011_110110110;
  localparam int COUNT_WIDTH = $clog2(BREAK_CYCLES + 1);

  logic [17:0] shadow;
  logic        shadow_pd;
  logic [17:0] target;
  logic [17:0] active;
  logic [COUNT_WIDTH-1:0] break_count;

  // decode ahead of the shadow register, so every off line comes from a flip-flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shadow <= RESET_OFF;
      shadow_pd <= 1'b0;
    end else if (load) begin
      shadow <= decode({state, fine});
      shadow_pd <= standby;
    end
  end

  // standby moves on the strobe's edge in either direction; the units' sequence below does not
  // depend on it, so a strobe that wakes the stacks still makes before it breaks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pd <= 1'b0;
    else if (strobe) pd <= shadow_pd;
  end

  // make before break: a strobe turns the new units on and keeps the old ones,
  // and the old ones go off BREAK_CYCLES later, once the new bases have charged
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= RESET_OFF;
      target <= RESET_OFF;
      break_count <= '0;
    end else if (strobe) begin
      active <= active & shadow;
      target <= shadow;
      break_count <= COUNT_WIDTH'(BREAK_CYCLES);
    end else if (break_count == COUNT_WIDTH'(1)) begin
      active <= target;
      break_count <= '0;
    end else if (break_count != '0) begin
      break_count <= break_count - 1'b1;
    end
  end

  assign off_i = active[8:0];
  assign off_q = active[17:9];

endmodule
