// Phase and gain state decoder of the phaser.

module decoder (
  input  logic       load,
  input  logic       rst_n,
  input  logic [5:0] phase,
  input  logic [2:0] gain,
  output logic [6:0] idac,
  output logic       mi,
  output logic       mq,
  output logic       ai,
  output logic       aq,
  output logic [6:0] gsw
);

  `include "decoder_rom.svh"

  // RESET STATE
  localparam logic [10:0] RESET_PHASE_WORD = phase_word(6'd0);
  localparam logic [6:0]  RESET_GAIN_WORD  = gain_word(3'd0);  // maximum gain

  // OUTPUT REGISTERS
  // The table is looked up ahead of the registers so that the level shifters see
  // one clean edge per load and never a decoder glitch.
  always_ff @(posedge load or negedge rst_n) begin
    if (!rst_n) begin
      {idac, mi, mq, ai, aq} <= RESET_PHASE_WORD;
      gsw <= RESET_GAIN_WORD;
    end else begin
      {idac, mi, mq, ai, aq} <= phase_word(phase);
      gsw <= gain_word(gain);
    end
  end

endmodule
