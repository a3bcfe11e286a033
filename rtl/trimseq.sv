// Spread-spectrum sequencer: drives the fine bank's 30 thermometer units from CLKDIV.
module trimseq #(
  parameter int DWELL = 126,        // clocks a level at depth 15: 32 levels of dwell make 4032 clocks, 31.0 kHz at 2 GHz
  parameter int READY_COUNT = 32
) (
  input  logic        CLKDIV,
  input  logic        EN,
  input  logic        NOCLK,
  input  logic [3:0]  FTRIM,
  input  logic [1:0]  SSC,
  output logic [29:0] T,
  output logic        READY
);

  // shallower triangles dwell longer, so that every depth keeps the same period
  localparam int DWELL_4 = (32 * DWELL + 5) / 10;
  localparam int DWELL_8 = (32 * DWELL + 9) / 18;
  localparam int COUNT_BITS = $clog2(DWELL_4 + 1);
  localparam int READY_BITS = $clog2(READY_COUNT + 1);

  // reset, asserted at once and released through two flops
  logic       clear, reset;
  logic [1:0] release_sync;

  assign clear = !EN || NOCLK;

  always_ff @(posedge CLKDIV or posedge clear)
    if (clear) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign reset = !release_sync[1];

  // FTRIM and SSC: two flops each, then a word is taken only when two successive samples agree
  logic [3:0] ftrim_meta, ftrim_sync, ftrim_last, ftrim_word;
  logic [1:0] ssc_meta, ssc_sync, ssc_last, ssc_word;

  always_ff @(posedge CLKDIV or posedge reset)
    if (reset) begin
      ftrim_meta <= '0;
      ftrim_sync <= '0;
      ftrim_last <= '0;
      ftrim_word <= '0;
      ssc_meta <= '0;
      ssc_sync <= '0;
      ssc_last <= '0;
      ssc_word <= '0;
    end else begin
      ftrim_meta <= FTRIM;
      ftrim_sync <= ftrim_meta;
      ftrim_last <= ftrim_sync;
      if (ftrim_sync == ftrim_last) ftrim_word <= ftrim_last;
      ssc_meta <= SSC;
      ssc_sync <= ssc_meta;
      ssc_last <= ssc_sync;
      if (ssc_sync == ssc_last) ssc_word <= ssc_last;
    end

  // triangle from 0 to the depth and back, the ends dwelling as long as every other level
  logic [3:0]            depth, level;
  logic [COUNT_BITS-1:0] dwell, count;
  logic                  rising;

  always_comb
    case (ssc_word)
      2'd0: begin depth = 4'd0;  dwell = COUNT_BITS'(DWELL); end
      2'd1: begin depth = 4'd4;  dwell = COUNT_BITS'(DWELL_4); end
      2'd2: begin depth = 4'd8;  dwell = COUNT_BITS'(DWELL_8); end
      default: begin depth = 4'd15; dwell = COUNT_BITS'(DWELL); end
    endcase

  always_ff @(posedge CLKDIV or posedge reset)
    if (reset) begin
      level <= '0;
      rising <= 1'b1;
      count <= '0;
    end else if (level > depth) begin
      // depth lowered mid-triangle: come down from the new top
      level <= depth;
      rising <= 1'b0;
      count <= '0;
    end else if (count >= dwell - 1'b1) begin
      count <= '0;
      if (rising) begin
        if (level == depth) rising <= 1'b0;
        else level <= level + 1'b1;
      end else begin
        if (level == 4'd0) rising <= 1'b1;
        else level <= level - 1'b1;
      end
    end else begin
      count <= count + 1'b1;
    end

  // slew limiter: one unit a clock toward the target, in every mode
  logic [4:0] target, code;

  assign target = {1'b0, ftrim_word} + {1'b0, level};

  always_ff @(posedge CLKDIV or posedge reset)
    if (reset) begin
      code <= '0;
      T <= '0;
    end else if (code < target) begin
      code <= code + 1'b1;
      T <= {T[28:0], 1'b1};
    end else if (code > target) begin
      code <= code - 1'b1;
      T <= {1'b0, T[29:1]};
    end

  // READY after READY_COUNT clocks out of reset
  logic [READY_BITS-1:0] ready_count;

  always_ff @(posedge CLKDIV or posedge reset)
    if (reset) begin
      ready_count <= '0;
      READY <= 1'b0;
    end else if (!READY) begin
      ready_count <= ready_count + 1'b1;
      READY <= (ready_count == READY_BITS'(READY_COUNT - 1));
    end

endmodule
