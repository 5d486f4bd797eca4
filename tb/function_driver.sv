`timescale 1ns / 1ps

module function_driver #(
    parameter int START_CYCLES = 14,
    parameter int DWELL_CYCLES = 6,
    parameter int STEPS = 16,
    parameter logic [159:0] SEQUENCE = {5'd30, 5'd28, 5'd26, 5'd24, 5'd22, 5'd20, 5'd18, 5'd16,
                                        5'd14, 5'd12, 5'd10, 5'd8, 5'd6, 5'd4, 5'd2, 5'd0}
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [8:0] off_i,
    output logic [8:0] off_q,
    output logic       pd
);

  logic load;
  logic strobe;
  logic [3:0] state;
  logic fine;
  logic standby;
  logic [7:0] cycle_count;

  beam_reg dut (.*);

  assign standby = 1'b0;

  // step k loads the 5-bit state {state, fine} = SEQUENCE[5k +: 5] on cycle START + k DWELL
  // and strobes it on the next one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle_count <= '0;
      load <= 1'b0;
      strobe <= 1'b0;
      state <= 4'd0;
      fine <= 1'b0;
    end else begin
      cycle_count <= (cycle_count == 8'hff) ? cycle_count : cycle_count + 1'b1;
      load <= 1'b0;
      strobe <= 1'b0;
      if (cycle_count >= START_CYCLES && cycle_count < START_CYCLES + STEPS * DWELL_CYCLES) begin
        if ((cycle_count - START_CYCLES) % DWELL_CYCLES == 0) begin
          load <= 1'b1;
          {state, fine} <= SEQUENCE[5 * ((cycle_count - START_CYCLES) / DWELL_CYCLES) +: 5];
        end
        if ((cycle_count - START_CYCLES) % DWELL_CYCLES == 1) strobe <= 1'b1;
      end
    end
  end

endmodule
