// Self-check of nentsd_model with its default (typical) parameters.

module tb_nentsd;

  localparam real VDD  = 1.8;
  localparam real IREF = 10.0e-6;
  localparam real STEP = 0.1;     // C
  localparam real TMIN = -40.0;
  localparam real TMAX = 150.0;

  real temp_c = 27.0, vdd = VDD, iref = IREF, range_v = VDD;
  real iled, otp;

  nentsd_model dut (.temp_c(temp_c), .vdd(vdd), .iref(iref), .range_v(range_v),
                    .iled(iled), .otp(otp));

  integer failures = 0;
  integer bad_samples = 0;
  integer samples = 0;
  string  first_bad = "";

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL: %s", what);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) fail(what);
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
    if (!valid(iled) || !valid(otp)) begin
      if (bad_samples == 0)
        first_bad = $sformatf("T = %.1f C: iled = %g, otp = %g", temp_c, iled, otp);
      bad_samples = bad_samples + 1;
    end
  endtask

  function automatic bit high(input real v);
    return v > 0.5 * vdd;
  endfunction

  function automatic bit near(input real x, input real target, input real tol);
    return (x >= target * (1.0 - tol)) && (x <= target * (1.0 + tol));
  endfunction

  real    t_trip, t_release, prev_otp, i27, i60, i110;
  integer n_pts, k, rise_up, fall_up, rise_down, fall_down, lit_while_off;
  real    i_hi, i_lo, i_back;

  initial begin
    n_pts = $rtoi((TMAX - TMIN) / STEP + 0.5) + 1;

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

    // -- IREF absent: dark, and the state frozen both ways (no trip taken, none cleared)
    iref = 0.0; temp_c = 27.0; sample();
    check(iled == 0.0 && otp == 0.0,
          $sformatf("IREF absent at 27 C: iled %g A, otp %g V, expected 0 and 0", iled, otp));
    temp_c = 140.0; sample();
    check(iled == 0.0 && otp == 0.0,
          $sformatf("IREF absent at 140 C: iled %g A, otp %g V, expected 0 and 0", iled, otp));
    iref = IREF; sample();
    check(high(otp) && iled == 0.0,
          $sformatf("IREF back at 140 C: otp %g V, iled %g A, expected tripped", otp, iled));
    iref = 0.0; sample();
    check(high(otp) && iled == 0.0,
          $sformatf("IREF removed while tripped at 140 C: otp %g V, iled %g A, expected tripped",
                    otp, iled));
    // cooled into the hysteresis band during the gap: the trip is kept when IREF returns
    temp_c = 110.0; sample();
    iref = IREF; sample();
    check(high(otp) && iled == 0.0,
          $sformatf("IREF back at 110 C after a trip: otp %g V, iled %g A, expected tripped", otp, iled));
    temp_c = 80.0; sample();
    check(!high(otp) && iled > 0.0,
          $sformatf("cooled to 80 C: otp %g V, iled %g A, expected lit", otp, iled));

    // -- every sample was a number
    check(bad_samples == 0,
          $sformatf("valid: %0d of %0d samples with X, Z, NaN or infinity, first at %s",
                    bad_samples, samples, first_bad));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
