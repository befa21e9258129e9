// Temperature sweep of nentsd_model for the model bench, one table line a point.
`timescale 1ns / 1ps

module nentsd_sweep #(
  parameter real T0 = 130.0, parameter real TK0 = 273.15,
  parameter real AP = 0.001808, parameter real BP = 0.01205,
  parameter real AH = 5.814e-09, parameter real BH = 1.286e-06,
  parameter real AL = 3.879e-09, parameter real BL = 8.567e-07,
  parameter real KX = 0.04998,
  parameter real VBE0 = 0.5349, parameter real SBE = 0.00183, parameter real RE3 = 6430.0,
  parameter real RON0 = 1.025e+04, parameter real RON1 = 9.692,
  parameter real RTH0 = 2.734e+04, parameter real RTH1 = 25.84,
  parameter real VOS_CMP = -2.501e-05, parameter real IREF_OK = 5.0e-6,
  parameter real VOS_DER = -0.004814, parameter real RDEG0 = 9.133e+04, parameter real RDEG1 = 81.41,
  parameter real I0_HI = 0.009957, parameter real C1_HI = -1.204e-05, parameter real C2_HI = 1.279e-08,
  parameter real N_HI = 3987.0, parameter real D1_HI = -9.602e-06,
  parameter real I0_LO = 0.001995, parameter real C1_LO = -7.943e-06, parameter real C2_LO = 1.348e-08,
  parameter real N_LO = 798.7, parameter real D1_LO = -5.81e-06,
  parameter real IREF_FIT = 1e-05
);

  real temp_c = 27.0, vdd = 1.8, iref = 0.0, range_v = 0.0;
  real iled, otp;
  logic [4:0] td = 5'b10000;
  logic ok, run;

  nentsd_model #(
    .T0(T0), .TK0(TK0), .AP(AP), .BP(BP), .AH(AH), .BH(BH), .AL(AL), .BL(BL), .KX(KX),
    .VBE0(VBE0), .SBE(SBE), .RE3(RE3), .RON0(RON0), .RON1(RON1), .RTH0(RTH0), .RTH1(RTH1),
    .VOS_CMP(VOS_CMP), .IREF_OK(IREF_OK), .VOS_DER(VOS_DER), .RDEG0(RDEG0), .RDEG1(RDEG1),
    .I0_HI(I0_HI), .C1_HI(C1_HI), .C2_HI(C2_HI), .N_HI(N_HI), .D1_HI(D1_HI),
    .I0_LO(I0_LO), .C1_LO(C1_LO), .C2_LO(C2_LO), .N_LO(N_LO), .D1_LO(D1_LO),
    .IREF_FIT(IREF_FIT)
  ) dut (.temp_c(temp_c), .vdd(vdd), .iref(iref), .range_v(range_v), .iled(iled), .otp(otp),
         .td(td), .tm(1'b0), .tclr(1'b0), .ok(ok), .run(run));

  string  out;
  integer fd, range_hi, code;
  real    t_from, t_to, t_step, t_from2, t_to2, iref_a, vdd_v;
  bit     second;

  function automatic bit finite(input real x);
    return (x == x) && (x < 1.0e30) && (x > -1.0e30);
  endfunction

  // one sweep from a to b; the point count is fixed first so that no step accumulates
  task automatic sweep(input real a, input real b);
    integer n, k;
    real dir;
    dir = (b > a) ? 1.0 : -1.0;
    n = $rtoi(((b > a) ? b - a : a - b) / t_step + 0.5) + 1;
    for (k = 0; k < n; k = k + 1) begin
      temp_c = a + dir * k * t_step;
      #1;
      if (!finite(iled) || !finite(otp)) begin
        $fdisplay(fd, "# error: iled %g, otp %g at %.4f C", iled, otp, temp_c);
        $fclose(fd);
        $fatal(1, "nentsd_sweep: iled %g A, otp %g V at %.4f C", iled, otp, temp_c);
      end
      $fdisplay(fd, "%.4f %.9e %.6f", temp_c, iled, otp);
    end
  endtask

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "nentsd_sweep: +out=FILE is required");
    if (!$value$plusargs("range=%d", range_hi)) range_hi = 1;
    if (!$value$plusargs("iref=%f", iref_a)) iref_a = 10.0e-6;
    if (!$value$plusargs("vdd=%f", vdd_v)) vdd_v = 1.8;
    if (!$value$plusargs("from=%f", t_from)) t_from = -40.0;
    if (!$value$plusargs("to=%f", t_to)) t_to = 150.0;
    if (!$value$plusargs("step=%f", t_step)) t_step = 0.1;
    if (!$value$plusargs("code=%d", code)) code = 16;
    second = $value$plusargs("from2=%f", t_from2);
    if (second != $value$plusargs("to2=%f", t_to2))
      $fatal(1, "nentsd_sweep: +from2 and +to2 go together");
    if (!(t_step > 0.0)) $fatal(1, "nentsd_sweep: +step must be positive, got %g", t_step);
    if (range_hi != 0 && range_hi != 1) $fatal(1, "nentsd_sweep: +range is 0 or 1, got %0d", range_hi);
    if (code < 0 || code > 31) $fatal(1, "nentsd_sweep: +code is 0 to 31, got %0d", code);

    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "nentsd_sweep: cannot write %s", out);
    $fdisplay(fd, "temp iled otp");

    // supply, range, code and reference first, at the first temperature, then RUN and OK
    temp_c  = t_from;
    vdd     = vdd_v;
    range_v = range_hi ? vdd_v : 0.0;
    td      = code[4:0];
    iref    = iref_a;
    #100us;
    sweep(t_from, t_to);
    if (second) sweep(t_from2, t_to2);

    $fclose(fd);
    $finish;
  end

endmodule
