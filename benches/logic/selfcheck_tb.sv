// Self-checking bench of nentsd_trim around nentsd_model: offsets, IREF faults, a hot load, a reset.
`timescale 1ns / 1ps

module tb_trim_selfcheck;

  localparam real VDD  = 1.8;
  localparam real IREF = 10.0e-6;
  localparam real TEST_C = 130.0;       // C, the tester's hot test
  localparam real HOT_C  = 125.0;       // C, the part running hot when a code is loaded
  localparam int  OFFSETS = 41;
  localparam real OFFSET_MIN  = -0.030; // V of comparator offset, which moves the trip
  localparam real OFFSET_STEP = 0.00125;// V, about one LSB: the sweep runs past both ends of the DAC
  localparam int  END_NS = 400_000;

  integer failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL: %s", what);
  endtask

  // Icarus 13 gives $isunknown of a concatenation as 1 with every bit known: use the reduction XOR
  function automatic bit unknown(input logic [11:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // TESTER
  logic tclk = 1'b0;
  always #500 tclk = ~tclk;
  real vdd = VDD;

  // Icarus resets a flop only on an edge, and RUN is low from time zero: a 10 ns pulse at the
  // start gives the reset its falling edge, as in the whole circuit's benches
  logic kick = 1'b1;
  initial #10 kick = 1'b0;

  // OFFSET SWEEP
  // One part per offset at 130 C, trim mode from time zero, IREF present.
  integer found [OFFSETS];
  for (genvar k = 0; k < OFFSETS; k++) begin : sweep
    localparam real OFFSET = OFFSET_MIN + k * OFFSET_STEP;
    real iled, otp, oracle_iled, oracle_otp;
    logic ok, run, oracle_ok, oracle_run, tm, tclr, tl, tdone;
    logic [4:0] td, tcode;
    logic [4:0] oracle_td = 5'b10000;
    logic oracle_tclr = 1'b1;
    integer expected;

    nentsd_model #(.VOS_CMP(OFFSET)) part (
      .temp_c(TEST_C), .vdd(vdd), .iref(IREF), .range_v(vdd), .iled(iled), .otp(otp),
      .td(td), .tm(tm), .tclr(tclr), .ok(ok), .run(run));
    nentsd_trim trim (
      .rst_n(run | kick), .ok(ok), .otp(otp > 0.5 * VDD), .trim(5'b00000), .tload(1'b0), .tmode(1'b1),
      .tclk(tclk), .td(td), .tm(tm), .tclr(tclr), .tl(tl), .tcode(tcode), .tdone(tdone));
    nentsd_model #(.VOS_CMP(OFFSET)) oracle (
      .temp_c(TEST_C), .vdd(vdd), .iref(IREF), .range_v(vdd), .iled(oracle_iled), .otp(oracle_otp),
      .td(oracle_td), .tm(1'b1), .tclr(oracle_tclr), .ok(oracle_ok), .run(oracle_run));

    // EXPECTED CODE
    // The smallest code whose trim-mode decision trips, found code by code on a model of its own;
    // 11111 if none trips, as a search from the MSB leaves it.
    initial begin
      wait (oracle_ok === 1'b1);
      expected = 31;
      for (int c = 31; c >= 0; c--) begin
        oracle_td = 5'(c);
        oracle_tclr = 1'b1;
        #200 oracle_tclr = 1'b0;
        #200 if (oracle_otp > 0.5 * VDD) expected = c;
      end
      #150_000;
      found[k] = tdone === 1'b1 ? int'(tcode) : -1;
      if (tdone !== 1'b1)
        fail($sformatf("offset %.2f mV: no TDONE", 1e3 * OFFSET));
      else if (tcode !== 5'(expected))
        fail($sformatf("offset %.2f mV: code %0d, expected %0d", 1e3 * OFFSET, tcode, expected));
    end
  end

  // FAULT CASES
  // One part each at the middle offset: clean, IREF late, IREF absent, IREF interrupted at bit 2,
  // reset at bit 2. Each ends with the clean code or with TDONE low.
  localparam int CASES = 5;
  localparam int CLEAN = 0, LATE = 1, ABSENT = 2, GAP = 3, RESET = 4;
  real  case_iref [CASES];
  logic case_rst_n [CASES];
  logic [4:0] case_tcode [CASES];
  logic case_tdone [CASES];
  string names [CASES] = '{"clean", "IREF late", "IREF absent", "IREF gap at bit 2", "reset at bit 2"};

  for (genvar k = 0; k < CASES; k++) begin : fault
    real iled, otp;
    logic ok, run, tm, tclr, tl;
    logic [4:0] td;
    nentsd_model part (
      .temp_c(TEST_C), .vdd(vdd), .iref(case_iref[k]), .range_v(vdd), .iled(iled), .otp(otp),
      .td(td), .tm(tm), .tclr(tclr), .ok(ok), .run(run));
    nentsd_trim trim (
      .rst_n((run | kick) & case_rst_n[k]), .ok(ok), .otp(otp > 0.5 * VDD), .trim(5'b00000), .tload(1'b0),
      .tmode(1'b1), .tclk(tclk), .td(td), .tm(tm), .tclr(tclr), .tl(tl), .tcode(case_tcode[k]),
      .tdone(case_tdone[k]));
    always @(posedge case_tdone[k])
      if (k != CLEAN && fault[CLEAN].trim.tdone === 1'b1 && case_tcode[k] !== case_tcode[CLEAN])
        fail($sformatf("%s: TDONE with code %0d, clean %0d", names[k], case_tcode[k], case_tcode[CLEAN]));
  end

  initial begin
    foreach (case_iref[k]) begin
      case_iref[k] = IREF;
      case_rst_n[k] = 1'b1;
    end
    case_iref[LATE] = 0.0;
    case_iref[ABSENT] = 0.0;
    #60_000 case_iref[LATE] = IREF;
  end

  initial begin
    wait (fault[GAP].trim.state == fault[GAP].trim.SEARCH && fault[GAP].trim.bitn == 3'd2);
    #2_000 case_iref[GAP] = 0.0;
    #10_000 case_iref[GAP] = IREF;
  end

  initial begin
    wait (fault[RESET].trim.state == fault[RESET].trim.SEARCH && fault[RESET].trim.bitn == 3'd2);
    #2_000 case_rst_n[RESET] = 1'b0;
    #500 if (fault[RESET].td !== 5'b10000 || case_tdone[RESET] !== 1'b0
             || unknown({fault[RESET].td, fault[RESET].tm, fault[RESET].tclr, fault[RESET].tl,
                         case_tdone[RESET], 3'b000}))
      fail($sformatf("reset at bit 2: td %b tdone %b while reset", fault[RESET].td, case_tdone[RESET]));
    #500 case_rst_n[RESET] = 1'b1;
  end

  // LOAD WHILE HOT
  // The part runs at 125 C with the LED on; a load from 10000 to 01111 must leave it on.
  real hot_iled, hot_otp;
  logic hot_ok, hot_run, hot_tm, hot_tclr, hot_tl, hot_tdone;
  logic [4:0] hot_td, hot_tcode;
  logic [4:0] hot_trim = 5'b10000;
  logic hot_tload = 1'b0;
  nentsd_model hot (
    .temp_c(HOT_C), .vdd(vdd), .iref(IREF), .range_v(vdd), .iled(hot_iled), .otp(hot_otp),
    .td(hot_td), .tm(hot_tm), .tclr(hot_tclr), .ok(hot_ok), .run(hot_run));
  nentsd_trim hot_trim_logic (
    .rst_n(hot_run | kick), .ok(hot_ok), .otp(hot_otp > 0.5 * VDD), .trim(hot_trim), .tload(hot_tload),
    .tmode(1'b0), .tclk(1'b0), .td(hot_td), .tm(hot_tm), .tclr(hot_tclr), .tl(hot_tl),
    .tcode(hot_tcode), .tdone(hot_tdone));

  real hot_before;
  initial begin
    #40_000 hot_before = hot_iled;
    if (!(hot_before > 0.0)) fail($sformatf("hot part: LED current %g A before the load", hot_before));
    hot_trim = 5'b01111;
    #100 hot_tload = 1'b1;
    #1_000 hot_tload = 1'b0;
    #10 if (hot_td !== 5'b01111) fail($sformatf("hot part: DAC at %b after the load, not 01111", hot_td));
  end

  always @(hot_iled, hot_otp)
    if ($time > 40_000 && (!(hot_iled > 0.0) || hot_otp > 0.5 * VDD))
      fail($sformatf("hot part: LED %g A, OTP %g V at %0t after a load", hot_iled, hot_otp, $time));

  // END
  initial begin
    integer low, high;
    #END_NS;
    low = 31;
    high = 0;
    foreach (found[k]) begin
      if (found[k] >= 0 && found[k] < low) low = found[k];
      if (found[k] > high) high = found[k];
    end
    if (low != 0 || high != 31)
      fail($sformatf("the offsets gave codes %0d-%0d, not the DAC's whole range", low, high));
    if (case_tdone[CLEAN] !== 1'b1) fail("clean: no TDONE");
    if (case_tdone[LATE] !== 1'b1 || case_tcode[LATE] !== case_tcode[CLEAN])
      fail($sformatf("IREF late: code %0d TDONE %b, clean %0d", case_tcode[LATE], case_tdone[LATE],
                     case_tcode[CLEAN]));
    if (case_tdone[ABSENT] !== 1'b0) fail("IREF absent: TDONE high");
    for (int k = GAP; k <= RESET; k++)
      if (case_tdone[k] === 1'b1 && case_tcode[k] !== case_tcode[CLEAN])
        fail($sformatf("%s: code %0d, clean %0d", names[k], case_tcode[k], case_tcode[CLEAN]));
      else if (case_tdone[k] !== 1'b1)
        $display("note: %s ended with TDONE low", names[k]);
    $display("clean code = %0d", case_tcode[CLEAN]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
