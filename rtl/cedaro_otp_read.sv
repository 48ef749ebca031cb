// ----------------------------------------------------------------------------
// cedaro_otp_read.sv: reads and checks the trim word at power-up
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module cedaro_otp_read (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pin_mode,
  input  logic [5:0] s_pin,
  input  logic [5:0] l_pin,
  output logic       otp_rd,
  output logic       otp_addr,
  input  logic [7:0] otp_data,
  output logic [5:0] s,
  output logic [5:0] l,
  output logic       fault,
  output logic       done
);

  localparam logic [5:0] SLOPE_FALLBACK = 6'd31;
  localparam logic [5:0] LEVEL_FALLBACK = 6'd32;
  localparam logic [3:0] CHECK_SEED     = 4'b0111;

  typedef enum logic [2:0] {IDLE, READ0, WAIT0, READ1, WAIT1, FINISHED} state_t;

  logic [1:0]  sync;
  logic        rst_sync_n;
  state_t      state;
  logic [7:0]  byte0;
  logic [15:0] word;
  logic        word_ok;
  logic [5:0]  s_otp;
  logic [5:0]  l_otp;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // Word check
  // The middle and high nibbles are rotated, so a word read with its bytes
  // swapped fails; the seed makes a blank and an all-ones array fail.
  function automatic logic [3:0] rol(input logic [3:0] x);
    return {x[2:0], x[3]};
  endfunction

  assign word    = {otp_data, byte0};
  assign word_ok = word[15:12] == (word[3:0] ^ rol(word[7:4]) ^ rol(word[11:8]) ^ CHECK_SEED);

  // Read sequence
  // Byte 0 is sampled at the end of WAIT0, byte 1 at the end of WAIT1: the
  // OTP drives each byte in the cycle after its strobe.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state    <= IDLE;
      otp_rd   <= 1'b0;
      otp_addr <= 1'b0;
      byte0    <= 8'h00;
      s_otp    <= SLOPE_FALLBACK;
      l_otp    <= LEVEL_FALLBACK;
      fault    <= 1'b0;
      done     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state  <= READ0;
          otp_rd <= 1'b1;
        end
        READ0: begin
          state  <= WAIT0;
          otp_rd <= 1'b0;
        end
        WAIT0: begin
          state    <= READ1;
          otp_rd   <= 1'b1;
          otp_addr <= 1'b1;
          byte0    <= otp_data;
        end
        READ1: begin
          state  <= WAIT1;
          otp_rd <= 1'b0;
        end
        WAIT1: begin
          state    <= FINISHED;
          otp_addr <= 1'b0;
          done     <= 1'b1;
          if (word_ok) begin
            s_otp <= word[5:0];
            l_otp <= word[11:6];
          end else begin
            fault <= 1'b1;
          end
        end
        default: state <= FINISHED;
      endcase
    end

  // Code outputs
  assign s = pin_mode ? s_pin : s_otp;
  assign l = pin_mode ? l_pin : l_otp;

endmodule
