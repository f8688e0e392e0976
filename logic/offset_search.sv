`timescale 1ns / 1ns

module offset_search #(
    parameter int SETTLE_CYCLES = 16,
    parameter int VOTES = 9
) (
    input  logic clk,
    input  logic rst_n,
    input  logic dec,
    output logic b7,
    output logic b6,
    output logic b5,
    output logic b4,
    output logic b3,
    output logic b2,
    output logic b1,
    output logic b0,
    output logic rnd,
    output logic cal,
    output logic comp_en,
    output logic ready
);

  typedef enum logic [1:0] {
    SETTLE,
    SEARCH,
    DONE
  } state_t;

  // the state registers start in their reset state, as the power-on reset holds them there while
  // the supply rises; a simulator would otherwise leave them unknown when no clock edge falls in
  // that reset. The outputs take theirs at the first edge, because the analog side sees changes only.
  logic [1:0] reset_sync = 2'b00;
  logic       reset_n;
  state_t     state = SETTLE;
  logic [4:0] wait_count = '0;
  logic [2:0] bit_index = 3'd7;
  logic [3:0] phase = '0;
  logic [3:0] votes_high = '0;
  logic [7:0] code;
  logic       decision = 1'b0;

  // reset synchroniser, asserted at once and released on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // the latch resolves on the rising edge, so its decision is taken on the falling edge
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) decision <= 1'b0;
    else decision <= dec;
  end

  // phase 0 lets the chain settle on a new trial code, and each later phase takes one vote
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= SETTLE;
      wait_count <= '0;
      bit_index  <= 3'd7;
      phase      <= '0;
      votes_high <= '0;
      code       <= 8'h80;
      rnd        <= 1'b0;
      cal        <= 1'b1;
      comp_en    <= 1'b1;
      ready      <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (wait_count == 5'(SETTLE_CYCLES)) state <= SEARCH;
          wait_count <= wait_count + 5'd1;
        end

        SEARCH: begin
          if (phase == 4'(VOTES)) begin
            // a high output means the trial code overcorrects, so the bit is cleared
            if (2 * (votes_high + 4'(decision)) > VOTES) code[bit_index] <= 1'b0;
            phase      <= '0;
            votes_high <= '0;
            if (bit_index == 3'd0) begin
              state   <= DONE;
              rnd     <= 1'b1;
              cal     <= 1'b0;
              comp_en <= 1'b0;
              ready   <= 1'b1;
            end else begin
              code[bit_index-3'd1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            if (phase != 4'd0) votes_high <= votes_high + 4'(decision);
            phase <= phase + 4'd1;
          end
        end

        default: ;
      endcase
    end
  end

  assign {b7, b6, b5, b4, b3, b2, b1, b0} = code;

endmodule
