// Self-check of nentsd_model with its default (typical) parameters.
`timescale 1ns / 1ps

module tb_nentsd;

  localparam real VDD  = 1.8;
  localparam real IREF = 10.0e-6;
  localparam real STEP = 0.1;     // C
  localparam real TMIN = -40.0;
  localparam real TMAX = 150.0;
  localparam logic [4:0] MID = 5'b10000;

  real temp_c = 27.0, vdd = VDD, iref = IREF, range_v = VDD;
  real iled, otp;
  logic [4:0] td = MID;
  logic tm = 1'b0, tclr = 1'b0;
  logic ok, run;

  nentsd_model dut (.temp_c(temp_c), .vdd(vdd), .iref(iref), .range_v(range_v),
                    .iled(iled), .otp(otp), .td(td), .tm(tm), .tclr(tclr), .ok(ok), .run(run));

  integer failures = 0;
  integer bad_samples = 0;
  integer samples = 0;
  string  first_bad = "";
  realtime t_ok, t_run;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL: %s", what);
  endtask

  task automatic check(input bit pass, input string what);
    if (!pass) fail(what);
  endtask

  // a real holds no X or Z of its own; one can still arrive as NaN (0/0, inf - inf) or as
  // unknown bits through a conversion, so test both, and the value against infinity
  function automatic bit valid(input real x);
    return (x == x) && !$isunknown($realtobits(x)) && (x < 1.0e30) && (x > -1.0e30);
  endfunction

  // apply the inputs and check the outputs once they have followed
  task automatic sample();
    #1;
    samples = samples + 1;
    if (!valid(iled) || !valid(otp) || $isunknown(ok) || $isunknown(run)) begin
      if (bad_samples == 0)
        first_bad = $sformatf("T = %.1f C: iled = %g, otp = %g, ok = %b, run = %b",
                              temp_c, iled, otp, ok, run);
      bad_samples = bad_samples + 1;
    end
  endtask

  // IREF back: wait out OK's delay
  task automatic settle();
    #(t_ok + 100ns);
    sample();
  endtask

  function automatic bit high(input real v);
    return v > 0.5 * vdd;
  endfunction

  function automatic bit near(input real x, input real target, input real tol);
    return (x >= target * (1.0 - tol)) && (x <= target * (1.0 + tol));
  endfunction

  // first point of a rising sweep from 100 C where OTP is high, after a cool-down that clears the
  // state latch; in trim mode with the trim latch cleared first
  task automatic trip_at(input logic [4:0] code, input logic trim, output real trip);
    integer k;
    temp_c = 80.0; tm = 1'b0; tclr = 1'b0; td = code; sample();
    temp_c = 100.0; sample();
    if (trim) begin
      tm = 1'b1; tclr = 1'b1; sample();
      tclr = 1'b0; sample();
    end
    trip = 1.0e9;
    for (k = 0; k <= 1000 && trip > 1.0e8; k = k + 1) begin
      temp_c = 100.0 + 0.05 * k;
      sample();
      if (high(otp)) trip = temp_c;
    end
    tm = 1'b0; tclr = 1'b0; td = MID; temp_c = 80.0; sample();
  endtask

  real    t_trip, t_release, prev_otp, i27, i60, i110;
  integer n_pts, k, rise_up, fall_up, rise_down, fall_down, lit_while_off;
  real    i_hi, i_lo, i_back, i_trim;
  real    trip_01000, trip_10000, trip_10001, trip_11000, trip_trim, lsb;
  bit     ok_rose;

  initial begin
    n_pts = $rtoi((TMAX - TMIN) / STEP + 0.5) + 1;
    t_ok  = dut.T_OK * 1s;
    t_run = dut.T_RUN * 1s;

    // -- power-up with IREF present: RUN after the core's start, OK after its delay, then lit
    #(t_run - 100ns);
    sample();
    check(!run && !ok && iled == 0.0,
          $sformatf("power-up: run %b, ok %b, iled %g A just before the core runs, expected 0, 0, 0",
                    run, ok, iled));
    #200ns;
    sample();
    check(run && !ok, $sformatf("power-up: run %b, ok %b once the core runs, expected 1 and 0", run, ok));
    #(t_ok - 300ns);
    sample();
    check(!ok && iled == 0.0,
          $sformatf("power-up: ok %b, iled %g A just before OK's delay, expected 0 and 0", ok, iled));
    #200ns;
    sample();
    check(ok && iled > 0.0,
          $sformatf("power-up: ok %b, iled %g A after OK's delay, expected 1 and lit", ok, iled));

    // -- rising sweep, 10 mA range: trip, one edge, dark while shut down, derating
    t_trip = 1.0e9; rise_up = 0; fall_up = 0; lit_while_off = 0;
    i27 = -1.0; i60 = -1.0; i110 = -1.0;
    temp_c = TMIN; sample(); prev_otp = otp;
    for (k = 0; k < n_pts; k = k + 1) begin
      temp_c = TMIN + k * STEP;
      sample();
      if (high(otp) && !high(prev_otp)) begin
        rise_up = rise_up + 1;
        if (rise_up == 1) t_trip = temp_c;
      end
      if (!high(otp) && high(prev_otp)) fall_up = fall_up + 1;
      if (high(otp) && iled != 0.0) lit_while_off = lit_while_off + 1;
      if (k == $rtoi((27.0 - TMIN) / STEP + 0.5))  i27  = iled;
      if (k == $rtoi((60.0 - TMIN) / STEP + 0.5))  i60  = iled;
      if (k == $rtoi((110.0 - TMIN) / STEP + 0.5)) i110 = iled;
      prev_otp = otp;
    end
    check(t_trip >= 115.0 && t_trip <= 145.0,
          $sformatf("trip: %.1f C on the rising sweep, expected 115-145 C", t_trip));
    check(rise_up == 1 && fall_up == 0,
          $sformatf("edges rising sweep: %0d rising, %0d falling OTP edges, expected 1 and 0",
                    rise_up, fall_up));
    check(lit_while_off == 0,
          $sformatf("shutdown: iled nonzero at %0d points with OTP high", lit_while_off));
    check(near(i60, i27, 0.01),
          $sformatf("flat: iled %.4g mA at 60 C against %.4g mA at 27 C", i60 * 1e3, i27 * 1e3));
    // 110 C: past the knee (80-100 C) and below the lowest trip allowed
    check(i110 > 0.0 && i110 < 0.8 * i60,
          $sformatf("derating: iled %.4g mA at 110 C, expected lit and below 80 %% of %.4g mA at 60 C",
                    i110 * 1e3, i60 * 1e3));

    // -- falling sweep back, same state: release, one edge
    t_release = -1.0e9; rise_down = 0; fall_down = 0;
    for (k = 0; k < n_pts; k = k + 1) begin
      temp_c = TMAX - k * STEP;
      sample();
      if (!high(otp) && high(prev_otp)) begin
        fall_down = fall_down + 1;
        if (fall_down == 1) t_release = temp_c;
      end
      if (high(otp) && !high(prev_otp)) rise_down = rise_down + 1;
      prev_otp = otp;
    end
    check(fall_down == 1 && rise_down == 0,
          $sformatf("edges falling sweep: %0d falling, %0d rising OTP edges, expected 1 and 0",
                    fall_down, rise_down));
    check(t_release < t_trip,
          $sformatf("release: %.1f C, not below the trip at %.1f C", t_release, t_trip));
    check(t_trip - t_release >= 20.0 && t_trip - t_release <= 40.0,
          $sformatf("hysteresis: %.1f C (trip %.1f C, release %.1f C), expected 20-40 C",
                    t_trip - t_release, t_trip, t_release));
    $display("trip %.1f C, release %.1f C", t_trip, t_release);

    // -- ranges at 27 C, and RANGE switched while running
    temp_c = 27.0; iref = IREF;
    range_v = vdd; sample(); i_hi = iled;
    check(near(i_hi, 10.0e-3, 0.05),
          $sformatf("range 10 mA: %.4g mA at 27 C, expected within 5 %%", i_hi * 1e3));
    range_v = 0.0; sample(); i_lo = iled;
    check(near(i_lo, 2.0e-3, 0.05),
          $sformatf("range 2 mA: %.4g mA at 27 C after switching down, expected within 5 %%",
                    i_lo * 1e3));
    range_v = vdd; sample(); i_back = iled;
    check(near(i_back, i_hi, 1.0e-9),
          $sformatf("range switched back up: %.4g mA, expected %.4g mA", i_back * 1e3, i_hi * 1e3));
    check(!high(otp), "range: OTP high at 27 C");

    // -- IREF absent: OK falls at once, dark, and the state frozen both ways until OK is back
    iref = 0.0; temp_c = 27.0; sample();
    check(!ok && iled == 0.0 && otp == 0.0,
          $sformatf("IREF absent at 27 C: ok %b, iled %g A, otp %g V, expected 0, 0 and 0", ok, iled, otp));
    temp_c = 140.0; sample();
    check(iled == 0.0 && otp == 0.0,
          $sformatf("IREF absent at 140 C: iled %g A, otp %g V, expected 0 and 0", iled, otp));
    iref = IREF; sample();
    check(!ok && otp == 0.0,
          $sformatf("IREF back at 140 C, within OK's delay: ok %b, otp %g V, expected 0 and 0", ok, otp));
    settle();
    check(ok && high(otp) && iled == 0.0,
          $sformatf("IREF back at 140 C after OK's delay: ok %b, otp %g V, iled %g A, expected tripped",
                    ok, otp, iled));
    iref = 0.0; sample();
    check(!ok && high(otp) && iled == 0.0,
          $sformatf("IREF removed while tripped at 140 C: ok %b, otp %g V, iled %g A, expected tripped",
                    ok, otp, iled));
    // cooled into the hysteresis band during the gap: the trip is kept when IREF returns
    temp_c = 110.0; sample();
    iref = IREF; settle();
    check(high(otp) && iled == 0.0,
          $sformatf("IREF back at 110 C after a trip: otp %g V, iled %g A, expected tripped", otp, iled));
    temp_c = 80.0; sample();
    check(!high(otp) && iled > 0.0,
          $sformatf("cooled to 80 C: otp %g V, iled %g A, expected lit", otp, iled));

    // -- an IREF pulse shorter than OK's delay never raises OK
    iref = 0.0; sample();
    iref = IREF; sample();
    ok_rose = 1'b0;
    for (k = 0; k < 10; k = k + 1) begin
      #(0.09 * t_ok);
      if (ok) ok_rose = 1'b1;
    end
    iref = 0.0; sample();
    #(t_ok);
    if (ok) ok_rose = 1'b1;
    check(!ok_rose, "short IREF: OK rose on a pulse 0.9 of its delay long");
    iref = IREF; settle();
    check(ok && iled > 0.0, $sformatf("IREF back at 80 C: ok %b, iled %g A, expected lit", ok, iled));

    // -- trim mode: output off, OTP shows the trim latch, which TCLR clears and heat sets
    temp_c = 27.0; sample();
    tm = 1'b1; tclr = 1'b1; sample(); i_trim = iled;
    check(i_trim == 0.0 && otp == 0.0,
          $sformatf("trim mode at 27 C, TCLR high: iled %g A, otp %g V, expected 0 and 0", i_trim, otp));
    tclr = 1'b0; sample();
    check(otp == 0.0 && iled == 0.0,
          $sformatf("trim mode at 27 C, TCLR low: otp %g V, iled %g A, expected 0 and 0", otp, iled));
    temp_c = 140.0; sample();
    check(high(otp) && iled == 0.0,
          $sformatf("trim mode at 140 C: otp %g V, iled %g A, expected the trim latch set and dark", otp, iled));
    tclr = 1'b1; sample();
    check(otp == 0.0, $sformatf("trim mode at 140 C, TCLR high: otp %g V, expected cleared", otp));
    tclr = 1'b0; sample();
    check(high(otp), $sformatf("trim mode at 140 C, TCLR low again: otp %g V, expected set", otp));
    // the state latch kept the state found on entry (clear) through 140 C
    temp_c = 110.0; sample();
    tm = 1'b0; sample();
    check(!high(otp) && iled > 0.0,
          $sformatf("trim mode left at 110 C, entered clear: otp %g V, iled %g A, expected lit", otp, iled));
    // and a trip through a cool-down below the release
    temp_c = 140.0; sample();
    temp_c = 110.0; sample();
    tm = 1'b1; tclr = 1'b1; sample();
    tclr = 1'b0; temp_c = 80.0; sample();
    check(otp == 0.0 && iled == 0.0,
          $sformatf("trim mode at 80 C, entered tripped: otp %g V, iled %g A, expected 0 and 0", otp, iled));
    temp_c = 110.0; sample();
    tm = 1'b0; sample();
    check(high(otp) && iled == 0.0,
          $sformatf("trim mode left at 110 C, entered tripped: otp %g V, iled %g A, expected tripped",
                    otp, iled));
    temp_c = 80.0; sample();
    check(!high(otp) && iled > 0.0,
          $sformatf("cooled to 80 C after trim mode: otp %g V, iled %g A, expected lit", otp, iled));

    // -- codes: a larger code trips earlier, by about an LSB a step; trim mode half an LSB lower
    trip_at(5'b01000, 1'b0, trip_01000);
    trip_at(5'b10000, 1'b0, trip_10000);
    trip_at(5'b10001, 1'b0, trip_10001);
    trip_at(5'b11000, 1'b0, trip_11000);
    trip_at(5'b10000, 1'b1, trip_trim);
    lsb = (trip_01000 - trip_11000) / 16.0;
    check(trip_11000 < trip_10000 && trip_10000 < trip_01000,
          $sformatf("codes: trips %.2f, %.2f, %.2f C at 11000, 10000, 01000, expected rising",
                    trip_11000, trip_10000, trip_01000));
    check(lsb >= 0.3 && lsb <= 0.6, $sformatf("codes: LSB %.3f C, expected 0.3-0.6 C", lsb));
    check(trip_trim < trip_10000 && trip_trim > trip_10001,
          $sformatf("trim mode: trip %.2f C at 10000, expected between 10001's %.2f C and 10000's %.2f C",
                    trip_trim, trip_10001, trip_10000));
    $display("trips at 11000, 10000, 01000: %.2f, %.2f, %.2f C; LSB %.3f C; trim mode at 10000 %.2f C",
             trip_11000, trip_10000, trip_01000, lsb, trip_trim);

    // -- an unknown code shows as NaN, never as a plausible current
    temp_c = 27.0; td = 5'b1x000;
    #1;
    check(!valid(iled) && !valid(otp) && !$isunknown(ok) && !$isunknown(run),
          $sformatf("unknown code: iled %g A, otp %g V, ok %b, run %b, expected NaN, NaN and known bits",
                    iled, otp, ok, run));
    td = MID; sample();
    check(ok && iled > 0.0, $sformatf("code known again: ok %b, iled %g A, expected lit", ok, iled));

    // -- supply lost while tripped: RUN and OK fall at once, and RST clears the trip
    temp_c = 140.0; sample();
    vdd = 0.0; sample();
    check(!run && !ok && iled == 0.0 && otp == 0.0,
          $sformatf("VDD off: run %b, ok %b, iled %g A, otp %g V, expected all 0", run, ok, iled, otp));
    temp_c = 110.0; vdd = VDD; sample();
    #(t_run + t_ok + 100ns);
    sample();
    check(run && ok && !high(otp) && iled > 0.0,
          $sformatf("VDD back at 110 C: run %b, ok %b, otp %g V, iled %g A, expected the trip cleared and lit",
                    run, ok, otp, iled));

    // -- every sample was a number
    check(bad_samples == 0,
          $sformatf("valid: %0d of %0d samples with X, Z, NaN or infinity, first at %s",
                    bad_samples, samples, first_bad));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
