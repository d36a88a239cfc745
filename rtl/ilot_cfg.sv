// ============================================================================
// ilot_cfg.sv  --  serial load of the balance and band codes
// ============================================================================
module ilot_cfg (
    input  logic       RST_N,
    input  logic       CFG_SCK,
    input  logic       CFG_SDI,
    input  logic       CFG_LE,
    output logic [4:0] BAL,
    output logic [2:0] BAND
);

  localparam logic [4:0] BAL_RESET  = 5'd16;
  localparam logic [2:0] BAND_RESET = 3'd4;

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------
  // RST_N clears every register at once, but its release is passed through
  // two CFG_SCK stages, so no register leaves reset close to a clock edge.
  // The first two CFG_SCK rising edges after release are therefore ignored.
  logic [1:0] release_stages;
  logic       run_n;

  always_ff @(posedge CFG_SCK or negedge RST_N)
    if (!RST_N) release_stages <= 2'b00;
    else        release_stages <= {release_stages[0], 1'b1};

  assign run_n = release_stages[1];

  // --------------------------------------------------------------------------
  // Shift register, MSB first
  // --------------------------------------------------------------------------
  logic [7:0] frame;

  always_ff @(posedge CFG_SCK or negedge run_n)
    if (!run_n)       frame <= {BAL_RESET, BAND_RESET};
    else if (!CFG_LE) frame <= {frame[6:0], CFG_SDI};

  // --------------------------------------------------------------------------
  // Output register
  // --------------------------------------------------------------------------
  always_ff @(posedge CFG_SCK or negedge run_n)
    if (!run_n) begin
      BAL  <= BAL_RESET;
      BAND <= BAND_RESET;
    end else if (CFG_LE) begin
      BAL  <= frame[7:3];
      BAND <= frame[2:0];
    end

endmodule
