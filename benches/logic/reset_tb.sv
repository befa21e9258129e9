// Reset test of nentsd_trim: every output known and at its reset value while the reset is asserted.
`timescale 1ns / 1ps

module tb_trim_reset;

  logic       rst_n = 1'b1, ok = 1'b0, otp = 1'b0, tload = 1'b0, tmode = 1'b0, tclk = 1'b0;
  logic [4:0] trim = 5'b00000;
  logic [4:0] td, tcode;
  logic       tm, tclr, tl, tdone;

  nentsd_trim dut (.rst_n, .ok, .otp, .trim, .tload, .tmode, .tclk,
                   .td, .tm, .tclr, .tl, .tcode, .tdone);

  integer failures = 0;

  // CHECKS
  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the
  // reduction XOR stands in: it is X exactly when some bit is X or Z.
  function automatic bit unknown(input logic [13:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  task automatic expect_reset(input string when);
    if (unknown({td, tm, tclr, tl, tcode, tdone})) begin
      failures++;
      $display("FAIL %s: unknown or floating output td=%b tm=%b tclr=%b tl=%b tcode=%b tdone=%b",
               when, td, tm, tclr, tl, tcode, tdone);
    end else if (td !== 5'b10000 || tm !== 1'b0 || tclr !== 1'b0 || tl !== 1'b0
                 || tcode !== 5'b00000 || tdone !== 1'b0) begin
      failures++;
      $display("FAIL %s: td=%b tm=%b tclr=%b tl=%b tcode=%b tdone=%b, not the reset values",
               when, td, tm, tclr, tl, tcode, tdone);
    end
  endtask

  task automatic expect_known(input string when);
    if (unknown({td, tm, tclr, tl, tcode, tdone})) begin
      failures++;
      $display("FAIL %s: unknown or floating output after reset", when);
    end
  endtask

  task automatic clocks(input integer count);
    repeat (count) begin
      #500 tclk = 1'b1;
      #500 tclk = 1'b0;
    end
  endtask

  initial begin
    // POWER-UP: every flop unknown until the reset
    #10 rst_n = 1'b0;
    #10 expect_reset("power-up, trim mode off");
    tmode = 1'b1;
    ok = 1'b1;
    #10 expect_reset("power-up, trim mode on");
    tload = 1'b1;
    trim = 5'b01010;
    #10 expect_reset("power-up, load strobe high");
    tload = 1'b0;
    clocks(3);
    expect_reset("power-up, clocked");

    // RELEASED: the outputs stay known with no clock
    tmode = 1'b0;
    #10 rst_n = 1'b1;
    #10 expect_known("release, trim mode off");
    if (td !== 5'b10000) begin
      failures++;
      $display("FAIL release: td=%b, not 10000", td);
    end
    tmode = 1'b1;
    #10 expect_known("trim mode entered, no clock");

    // RESET IN THE MIDDLE OF A SEARCH
    otp = 1'b1;
    clocks(50);
    expect_known("mid-search");
    rst_n = 1'b0;
    #10 expect_reset("mid-search reset, trim mode on");
    clocks(2);
    expect_reset("mid-search reset, clocked");

    // RESET AFTER A FINISHED SEARCH AND A LOAD
    rst_n = 1'b1;
    clocks(100);
    if (tdone !== 1'b1) begin
      failures++;
      $display("FAIL: no TDONE before the last reset, so it tests nothing");
    end
    tmode = 1'b0;
    #10 tload = 1'b1;
    trim = 5'b00111;
    #100 tload = 1'b0;
    #10 rst_n = 1'b0;
    #10 expect_reset("reset after a search and a load");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
