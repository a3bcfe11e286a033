`timescale 1ns / 1ps

// Runs the sequencer at its product parameters and writes its fine code at every CLKDIV edge from READY
// on, one line a clock. Plusargs: +ftrim=N +ssc=N +clocks=N +out=FILE.
module trimseq_codes;

  logic        CLKDIV, EN, NOCLK, READY;
  logic [3:0]  FTRIM;
  logic [1:0]  SSC;
  logic [29:0] T;

  trimseq dut (.CLKDIV(CLKDIV), .EN(EN), .NOCLK(NOCLK), .FTRIM(FTRIM), .SSC(SSC), .T(T), .READY(READY));

  int    ftrim, ssc, clocks, fd;
  string out;

  initial begin
    CLKDIV = 0;
    forever #4 CLKDIV = !CLKDIV;
  end

  initial begin
    if (!$value$plusargs("ftrim=%d", ftrim) || !$value$plusargs("ssc=%d", ssc) ||
        !$value$plusargs("clocks=%d", clocks) || !$value$plusargs("out=%s", out))
      $fatal(1, "trimseq_codes needs +ftrim, +ssc, +clocks and +out");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);
    FTRIM = 4'(ftrim);
    SSC = 2'(ssc);
    NOCLK = 0;
    EN = 0;
    #21 EN = 1;
    wait (READY === 1'b1);
    repeat (clocks) begin
      @(negedge CLKDIV);
      if ($isunknown(T)) $fatal(1, "T unknown");
      $fdisplay(fd, "%0d", $countones(T));
    end
    $fclose(fd);
    $finish;
  end

endmodule
