`timescale 1ps / 1ps

// The sequencer as the whole-circuit benches run it through d_cosim: at depth 4 (SSC 1) one step each 6
// CLKDIV clocks (about 50 ns), and READY 8 clocks out of reset. The time scale sets d_cosim's time step,
// since trimseq has none.
module trimseq_cosim (
  input  logic        CLKDIV,
  input  logic        EN,
  input  logic        NOCLK,
  input  logic [3:0]  FTRIM,
  input  logic [1:0]  SSC,
  output logic [29:0] T,
  output logic        READY
);

  trimseq #(.DWELL(2), .READY_COUNT(8)) sequencer (.*);

endmodule
