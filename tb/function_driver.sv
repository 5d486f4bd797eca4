`timescale 1ns / 1ps

module function_driver #(
    parameter int START_CYCLES = 14,
    parameter int DWELL_CYCLES = 6,
    parameter int STEPS = 16,
    parameter logic [63:0] SEQUENCE = 64'hfedcba9876543210
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [8:0] off_i,
    output logic [8:0] off_q
);

  logic load;
  logic strobe;
  logic [3:0] state;
  logic [7:0] cycle_count;

  beam_reg dut (.*);

  // step k loads SEQUENCE[4k +: 4] on cycle START + k DWELL and strobes it on the next one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle_count <= '0;
      load <= 1'b0;
      strobe <= 1'b0;
      state <= 4'd0;
    end else begin
      cycle_count <= (cycle_count == 8'hff) ? cycle_count : cycle_count + 1'b1;
      load <= 1'b0;
      strobe <= 1'b0;
      if (cycle_count >= START_CYCLES && cycle_count < START_CYCLES + STEPS * DWELL_CYCLES) begin
        if ((cycle_count - START_CYCLES) % DWELL_CYCLES == 0) begin
          load <= 1'b1;
          state <= SEQUENCE[4 * ((cycle_count - START_CYCLES) / DWELL_CYCLES) +: 4];
        end
        if ((cycle_count - START_CYCLES) % DWELL_CYCLES == 1) strobe <= 1'b1;
      end
    end
  end

endmodule
