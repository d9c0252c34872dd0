// Trim search logic

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trim_start,
    input  logic       comp_out,
    input  logic [4:0] fuse_code,
    input  logic       fuse_valid,
    output logic       trim_en,
    output logic       replica_reset,
    output logic       comp_az,
    output logic       comp_strobe,
    output logic       trim_done,
    output logic [4:0] trim_code,
    output logic [4:0] filter_code
);

  localparam logic [4:0] NOMINAL_CODE = 5'd12;
  localparam logic [3:0] SETTLE_CYCLES = 4'd15;
  localparam logic [3:0] HOLD_CYCLES = 4'd3;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    HOLD,
    WINDOW
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic       az_request;
  logic [1:0] reset_sync;
  logic       reset_request_n;
  logic       reset_n;
  logic [2:0] start_sync;
  logic       start;

  // Power-down resets the search like rst_n, so it never runs with the trim blocks unbiased
  assign reset_request_n = rst_n & en;

  // Synchronise reset release
  always_ff @(posedge clk or negedge reset_request_n) begin
    if (!reset_request_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Synchronise start and detect its rising edge
  // The register resets high, so a trim_start held through a reset or a power-down starts nothing:
  // a search waits for an edge that the tester makes after the analog blocks have woken.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) start_sync <= '1;
    else start_sync <= {start_sync[1:0], trim_start};
  end

  assign start = start_sync[1] & ~start_sync[2];

  // Search sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= IDLE;
      count         <= '0;
      bit_index     <= '0;
      trim_code     <= NOMINAL_CODE;
      trim_en       <= 1'b0;
      trim_done     <= 1'b0;
      replica_reset <= 1'b1;
      az_request    <= 1'b1;
      comp_strobe   <= 1'b0;
    end else if (start) begin
      state         <= SETTLE;
      count         <= SETTLE_CYCLES;
      bit_index     <= 3'd4;
      trim_code     <= '0;
      trim_en       <= 1'b1;
      trim_done     <= 1'b0;
      replica_reset <= 1'b1;
      az_request    <= 1'b1;
      comp_strobe   <= 1'b0;
    end else begin
      case (state)
        IDLE: ;

        SETTLE: begin
          if (count == 0) begin
            state                <= HOLD;
            count                <= HOLD_CYCLES;
            trim_code[bit_index] <= 1'b1;
          end else begin
            count <= count - 1'b1;
          end
        end

        HOLD: begin
          if (count == 0) begin
            state         <= WINDOW;
            replica_reset <= 1'b0;
          end else begin
            count <= count - 1'b1;
          end
        end

        // Integrate for exactly two cycles, then decide the bit
        WINDOW: begin
          count <= count + 1'b1;
          case (count)
            4'd0: az_request <= 1'b0;
            4'd1: comp_strobe <= 1'b1;
            default: begin
              comp_strobe          <= 1'b0;
              replica_reset        <= 1'b1;
              az_request           <= 1'b1;
              trim_code[bit_index] <= comp_out;
              if (bit_index == 0) begin
                state     <= IDLE;
                trim_en   <= 1'b0;
                trim_done <= 1'b1;
              end else begin
                state                    <= HOLD;
                count                    <= HOLD_CYCLES;
                bit_index                <= bit_index - 1'b1;
                trim_code[bit_index - 1] <= 1'b1;
              end
            end
          endcase
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Move the comparator off the reference half a cycle after the request.
  // This falling-edge flop is a deliberate half-cycle timing exception, so
  // the comparator switches 1.5 cycles after the replica leaves reset.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) comp_az <= 1'b1;
    else comp_az <= az_request;
  end

  // Fuse multiplexer for the filter's arrays
  assign filter_code = fuse_valid ? fuse_code : trim_code;

endmodule
