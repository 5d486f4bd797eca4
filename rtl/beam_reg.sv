`timescale 1ns / 1ps

module beam_reg #(
    parameter int BREAK_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] state,
    input  logic       strobe,
    output logic [8:0] off_i,
    output logic [8:0] off_q
);

  // group bits {d, n, p} for one group; a 1 turns that unit off
  function automatic logic [2:0] group_off(input logic signed [2:0] level, input int rank);
    if (level >= rank) return 3'b110;
    if (-level >= rank) return 3'b101;
    return 3'b011;
  endfunction

  function automatic logic [8:0] side_off(input logic signed [2:0] level);
    return {group_off(level, 3), group_off(level, 2), group_off(level, 1)};
  endfunction

  function automatic logic [17:0] decode(input logic [3:0] code);
    logic signed [2:0] level_i, level_q;
    case (code)
      4'd0:  begin level_i = 3;  level_q = 0;  end
      4'd1:  begin level_i = 3;  level_q = 1;  end
      4'd2:  begin level_i = 2;  level_q = 2;  end
      4'd3:  begin level_i = 1;  level_q = 3;  end
      4'd4:  begin level_i = 0;  level_q = 3;  end
      4'd5:  begin level_i = -1; level_q = 3;  end
      4'd6:  begin level_i = -2; level_q = 2;  end
      4'd7:  begin level_i = -3; level_q = 1;  end
      4'd8:  begin level_i = -3; level_q = 0;  end
      4'd9:  begin level_i = -3; level_q = -1; end
      4'd10: begin level_i = -2; level_q = -2; end
      4'd11: begin level_i = -1; level_q = -3; end
      4'd12: begin level_i = 0;  level_q = -3; end
      4'd13: begin level_i = 1;  level_q = -3; end
      4'd14: begin level_i = 2;  level_q = -2; end
      default: begin level_i = 3; level_q = -1; end
    endcase
    return {side_off(level_q), side_off(level_i)};
  endfunction

  localparam logic [17:0] RESET_OFF = 18'b011011011_110110110;
  localparam int COUNT_WIDTH = $clog2(BREAK_CYCLES + 1);

  logic [17:0] shadow;
  logic [17:0] target;
  logic [17:0] active;
  logic [COUNT_WIDTH-1:0] break_count;

  // decode ahead of the shadow register, so every off line comes from a flip-flop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) shadow <= RESET_OFF;
    else if (load) shadow <= decode(state);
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
