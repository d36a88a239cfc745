// ============================================================================
// cfg_tb.sv  --  self-checking testbench of ilot_cfg
// ============================================================================
`timescale 1ns / 100ps

module cfg_tb;

  localparam int         SEED          = 7;
  localparam int         RANDOM_LOADS  = 1500;
  localparam int         HISTORY       = 65536;
  localparam logic [7:0] RESET_CODE    = {5'd16, 3'd4};
  localparam int         EDGE_AT       = 9;   // rising edge of CFG_SCK within a 20 ns cycle
  localparam int         FALL_AT       = 19;
  localparam int         RELEASE_AT    = 4;   // RST_N rises 5 ns before an edge
  localparam int         REPORTED      = 10;

  logic       rst_n;
  logic       sck;
  logic       sdi;
  logic       le;
  logic [4:0] bal;
  logic [2:0] band;

  ilot_cfg dut (
      .RST_N  (rst_n),
      .CFG_SCK(sck),
      .CFG_SDI(sdi),
      .CFG_LE (le),
      .BAL    (bal),
      .BAND   (band)
  );

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  // Kept as the list of every bit shifted since the last reset. A load takes
  // the last eight of them, with the reset code in front where fewer than
  // eight were shifted, and the first two edges after release do nothing.
  bit         history[HISTORY];
  int         shifted;
  int         ignored;
  logic [7:0] expected;
  int         loads;

  function automatic logic [7:0] model_frame();
    logic [7:0] frame;
    for (int i = 0; i < 8; i++)
      frame[i] = (i < shifted) ? history[shifted - 1 - i] : RESET_CODE[i - shifted];
    return frame;
  endfunction

  task automatic model_reset();
    shifted  = 0;
    ignored  = 0;
    expected = RESET_CODE;
  endtask

  task automatic model_edge();
    if (rst_n !== 1'b1) return;
    if (ignored < 2) begin
      ignored++;
      return;
    end
    if (le) begin
      expected = model_frame();
      loads++;
    end else begin
      if (shifted == HISTORY) $fatal(1, "cfg_tb history full");
      history[shifted] = sdi;
      shifted++;
    end
  endtask

  // --------------------------------------------------------------------------
  // Checker, every nanosecond between driver events
  // --------------------------------------------------------------------------
  bit         checking;
  bit         reset_test;
  logic [7:0] outputs;
  logic [7:0] unknown_bits;
  int         checks;
  int         failures;

  initial begin
    checking     = 0;
    reset_test   = 0;
    unknown_bits = '0;
    checks       = 0;
    failures     = 0;
    #0.5;
    forever begin
      if (checking) begin
        checks++;
        outputs = {bal, band};
        if (reset_test)
          for (int i = 0; i < 8; i++)
            if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
        if (outputs !== expected) begin
          failures++;
          if (failures <= REPORTED)
            $display("cfg_tb mismatch at %0.1f ns: BAL %b BAND %b, model BAL %b BAND %b",
                     $realtime, bal, band, expected[7:3], expected[2:0]);
        end
      end
      #1;
    end
  end

  // --------------------------------------------------------------------------
  // Driver
  // --------------------------------------------------------------------------
  int seed = SEED;
  int assert_at;
  int release_at;
  int glitch_at;

  function automatic int pick(input int count);
    return ($random(seed) & 32'h7fff_ffff) % count;
  endfunction

  // One 20 ns CFG_SCK cycle. SDI and LE change 1 ns after the falling edge,
  // and a scheduled reset edge or LE glitch is placed in the same cycle.
  task automatic cycle(input logic data, input logic latch);
    sdi = data;
    le  = latch;
    for (int t = 1; t < 20; t++) begin
      #1;
      if (t == EDGE_AT) begin
        sck = 1'b1;
        model_edge();
      end
      if (t == FALL_AT) sck = 1'b0;
      if (t == assert_at) begin
        rst_n = 1'b0;
        model_reset();
      end
      if (t == release_at) rst_n = 1'b1;
      if (t == glitch_at) le = ~latch;
      if (t == glitch_at + 2) le = latch;
    end
    #1;
    assert_at  = -1;
    release_at = -1;
    glitch_at  = -1;
  endtask

  // LE glitch of 2 ns that spans no rising edge, in either phase
  task automatic schedule_glitch();
    glitch_at = pick(2) ? 2 + pick(5) : 11 + pick(5);
  endtask

  // reset asserted at any time except on an edge, held over a few cycles in
  // which the host keeps clocking, with SDI and LE sometimes unknown
  task automatic reset_inside_load();
    int hold;
    logic wild;
    assert_at = 1 + pick(17);
    if (assert_at >= EDGE_AT) assert_at++;
    cycle(pick(2), pick(2));
    hold = pick(4);
    wild = pick(2);
    for (int i = 0; i < hold; i++) cycle(wild ? 1'bx : pick(2), wild ? 1'bx : pick(2));
    release_at = RELEASE_AT;
    cycle(pick(2), 1'b0);
  endtask

  task automatic load(input logic [7:0] code, input int leading, input int latches);
    for (int i = 0; i < leading; i++) cycle(pick(2), 1'b0);
    for (int i = 7; i >= 0; i--) cycle(code[i], 1'b0);
    for (int i = 0; i < latches; i++) cycle(pick(2), 1'b1);
  endtask

  task automatic random_load();
    int bits;
    int latches;
    int reset_bit;
    logic [7:0] code;
    case (pick(10))
      0, 1:    bits = 1 + pick(7);
      2, 3, 4: bits = 9 + pick(12);
      default: bits = 8;
    endcase
    latches   = 1 + pick(3);
    reset_bit = (pick(20) == 0) ? pick(bits + latches) : -1;
    code      = pick(256);
    for (int i = 0; i < bits + latches; i++) begin
      if (i == reset_bit) reset_inside_load();
      if (pick(8) == 0) schedule_glitch();
      if (i < bits) cycle(i < bits - 8 ? pick(2) : code[bits - 1 - i], 1'b0);
      else          cycle(pick(2), 1'b1);
    end
    for (int i = pick(3); i > 0; i--) begin
      if (pick(4) == 0) schedule_glitch();
      cycle(pick(2), 1'b0);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    assert_at  = -1;
    release_at = -1;
    glitch_at  = -1;
    loads      = 0;
    expected   = 'x;

    // reset from unknown inputs and state
    rst_n = 1'bx;
    sck   = 1'bx;
    sdi   = 1'bx;
    le    = 1'bx;
    #3 rst_n = 1'b0;
    model_reset();
    checking   = 1;
    reset_test = 1;
    #3 sck = 1'b1;
    #5 sck = 1'bx;
    #5 sck = 1'b0;
    #5 sck = 1'b1;
    #4 sck = 1'b0;
    reset_test = 0;
    #3;

    // release, then a frame without leading clocks
    release_at = RELEASE_AT;
    cycle(1'b0, 1'b0);
    load(8'b10101_011, 0, 1);
    load(8'b01110_010, 2, 1);

    // every code once, with a repeated load
    for (int code = 0; code < 256; code++) load(code[7:0], code % 3, 1 + code % 2);

    // random frames, short and long, with glitches and resets
    for (int i = 0; i < RANDOM_LOADS; i++) random_load();

    $display("cfg_tb loads %0d", loads);
    $display("cfg_tb checks %0d", checks);
    $display("cfg_tb failures %0d", failures);
    $display("cfg_tb unknown_outputs %0d", $countones(unknown_bits));
    $display("cfg_tb done");
    $finish;
  end

  // watchdog
  initial begin
    #5ms;
    $display("cfg_tb timeout");
    $finish;
  end

endmodule
