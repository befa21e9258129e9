// Real-number model of the nentsd LED sink's derating, over-temperature shutdown and trim DAC.
`timescale 1ns / 1ps

module nentsd_model #(
  parameter real T0       = 130.0,       // C, centre of the fits around the trip
  parameter real TK0      = 273.15,      // K at 0 C
  // ptat: VP = Ip Rp
  parameter real AP       = 0.001808,    // V/K
  parameter real BP       = 0.01205,     // V
  // ptat copies IPH (hysteresis current Ih) and IPL (the ladder's standing current Il)
  parameter real AH       = 5.814e-09,   // A/K
  parameter real BH       = 1.286e-06,   // A
  parameter real AL       = 3.879e-09,   // A/K
  parameter real BL       = 8.567e-07,   // A
  // trim DAC: Ix, the ladder's copy of IREF, at code 10000
  parameter real KX       = 0.04998,
  // otp_cmp ladder: pedestal pnp Q3 at Il + Ih - Ix, Ron, Rth
  parameter real VBE0     = 0.5349,      // V at T0, code 10000 and IREF_FIT
  parameter real SBE      = 0.00183,     // V/K, VBE falls as the die heats
  parameter real RE3      = 6430.0,      // ohm, VBE3 per amp of ladder current
  parameter real RON0     = 1.025e+04,   // ohm
  parameter real RON1     = 9.692,       // ohm/K
  parameter real RTH0     = 2.734e+04,   // ohm
  parameter real RTH1     = 25.84,       // ohm/K
  parameter real VOS_CMP  = -2.501e-05,  // V, comparator offset (VP side)
  parameter real IREF_OK  = 5.0e-6,      // A, OK detector: IREF/10 against 0.5 uA
  parameter real T_OK     = 10.0e-6,     // s, OK after IREF arrives
  parameter real VDD_RUN  = 1.1,         // V, supply from which the core runs
  parameter real T_RUN    = 5.0e-6,      // s, core start once VDD is up
  // derate: VON buffer, OTA and follower on Rdeg
  parameter real VOS_DER  = -0.004814,   // V, knee offset
  parameter real RDEG0    = 9.133e+04,   // ohm
  parameter real RDEG1    = 81.41,       // ohm/K
  // sink, 10 mA range (RANGE high)
  parameter real I0_HI    = 0.009957,    // A at 27 C and IREF_FIT, no derating
  parameter real C1_HI    = -1.204e-05,  // 1/K
  parameter real C2_HI    = 1.279e-08,   // 1/K^2
  parameter real N_HI     = 3987.0,      // LED current per amp of set-chain current at 27 C
  parameter real D1_HI    = -9.602e-06,  // 1/K
  // sink, 2 mA range (RANGE low)
  parameter real I0_LO    = 0.001995,
  parameter real C1_LO    = -7.943e-06,
  parameter real C2_LO    = 1.348e-08,
  parameter real N_LO     = 798.7,
  parameter real D1_LO    = -5.81e-06,
  parameter real IREF_FIT = 10.0e-6    // A, IREF of the sink fit
) (
  input  var real    temp_c,   // die temperature, C
  input  var real    vdd,      // control supply, V
  input  var real    iref,     // current pushed into IREF, A
  input  var real    range_v,  // RANGE pin, V: 10 mA range above vdd/2
  output var real    iled,     // LED sink current, A
  output var real    otp,      // OTP pin, V: vdd while shut down, in trim mode while the trim latch is set
  input  logic [4:0] td,       // trim DAC code, 10000 untrimmed
  input  logic       tm,       // trim mode
  input  logic       tclr,     // trim latch clear
  output logic       ok,       // IREF present and the core settled
  output logic       run       // VDD up and the core running, the trim logic's active-low reset
);

  localparam real T_SINK = 27.0;  // C, centre of the sink fit
  localparam realtime OK_RISE  = T_OK * 1s;
  localparam realtime RUN_RISE = T_RUN * 1s;

  // circuit nodes and currents, visible for probing
  real vp, ih, il, units, ix, ladder, vbe3, ron, rth, von, vtrip, vrel, rdeg, iex, n, iset;
  logic range_hi, iref_ok, known, run_late, ok_late;
  logic tripped  = 1'b0;  // state latch: the die starts cold
  logic trim_set = 1'b0;  // trim latch

  // max(0, x) that passes a NaN on rather than hiding it as 0
  function automatic real max0(input real x);
    return (x < 0.0) ? 0.0 : x;
  endfunction

  // quiet NaN, made at run time because Icarus folds no $bitstoreal into a parameter
  function automatic real nan();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  // RUN AND OK
  // Inertial delays: each rises once its condition has held for the delay and falls with it at
  // once, so a shorter pulse never gets through. Both read 0, not X, before their first rise.
  assign #(RUN_RISE, 0) run_late = (vdd > VDD_RUN);
  assign run = (run_late === 1'b1);
  assign iref_ok = (iref > IREF_OK);                        // IREF/10 against 0.5 uA
  assign #(OK_RISE, 0) ok_late = run && iref_ok;
  assign ok = (ok_late === 1'b1);

  // One block, in circuit order, so the latches never see a ladder threshold of a temperature or
  // code other than VP's. With all inputs at 0.0 (IREF absent) the outputs are 0.0, which is the
  // value they hold before the block first runs.
  always @* begin
    // ptat
    vp   = AP * (temp_c + TK0) + BP;             // Ip Rp, PTAT
    ih   = AH * (temp_c + TK0) + BH;             // IPH, PTAT hysteresis current
    il   = AL * (temp_c + TK0) + BL;             // IPL, PTAT standing current of the ladder

    // trim DAC: a unit is IREF/320, the code's units leave the ladder top, and trim mode adds half
    // a unit. An unknown code, mode or (in trim mode) clear makes both outputs NaN. Each input is
    // tested alone because Icarus 13 reads $isunknown of a concatenation as 1.
    known = !$isunknown(td) && !$isunknown(tm) && (!tm || !$isunknown(tclr));
    units = known ? td + (tm ? 0.5 : 0.0) : nan();
    ix    = KX * iref * units / 16.0;            // Ix, KX IREF at code 10000

    // otp_cmp ladder: Ix leaves the top where Il enters, so a short IREF raises the threshold;
    // Q3 and Ron always carry Il + Ih - Ix; Ih leaves the top for the VON tap once tripped
    ladder = il + ih - ix;
    vbe3  = VBE0 - SBE * (temp_c - T0)
                 - RE3 * (ix - KX * IREF_FIT);   // pnp Q3 pedestal, fitted at code 10000
    ron   = RON0 + RON1 * (temp_c - T0);         // Ron, Q3 to VON
    rth   = RTH0 + RTH1 * (temp_c - T0);         // Rth, VON to the ladder top
    von   = vbe3 + ladder * ron;                 // VON, the derating knee
    vtrip = von + ladder * rth;                  // ladder top with Ih steered there (OTP = 0)
    vrel  = von + (il - ix) * rth;               // ladder top with Ih steered to VON (OTP = 1)

    // otp_cmp latches. RUN low (RST) clears both. The state latch is set above VTRIP and cleared
    // below VREL while OK is high, so an IREF gap neither sets nor clears a trip, and neither does
    // IREF's return until OK has risen. Trim mode freezes it and hands the comparator to the trim
    // latch, which TCLR clears and a trip sets; it is held clear outside trim mode. A code change
    // acts at once here, so the circuit's hold-off of the set after a trim load is left out.
    if (!run) begin
      tripped  = 1'b0;
      trim_set = 1'b0;
    end else if (known) begin
      if (!tm || tclr)                         trim_set = 1'b0;
      else if (ok && vp - vtrip >= VOS_CMP)    trim_set = 1'b1;
      if (!tm && ok) begin
        if (vp - vtrip >= VOS_CMP)     tripped = 1'b1;
        else if (vp - vrel <= VOS_CMP) tripped = 1'b0;
      end
    end

    // derate: the follower puts VP on Rdeg against the buffered VON; one quadrant
    rdeg = RDEG0 + RDEG1 * (temp_c - T0);        // Rdeg, twelve R1 units
    iex  = max0((vp - von - VOS_DER) / rdeg);    // Iex, subtracted at the set chain's PMOS diode

    // sink: RANGE switches the sense arrays; N is the LED current per amp of set-chain current
    range_hi = (range_v > 0.5 * vdd);
    if (range_hi) begin
      n    = N_HI * (1.0 + D1_HI * (temp_c - T_SINK));                     // Rset / 15 ohm array
      iset = I0_HI * (1.0 + C1_HI * (temp_c - T_SINK)
                          + C2_HI * (temp_c - T_SINK) * (temp_c - T_SINK))
             / n * (iref / IREF_FIT);                                       // set chain, no derating
    end else begin
      n    = N_LO * (1.0 + D1_LO * (temp_c - T_SINK));                     // Rset / 75 ohm array
      iset = I0_LO * (1.0 + C1_LO * (temp_c - T_SINK)
                          + C2_LO * (temp_c - T_SINK) * (temp_c - T_SINK))
             / n * (iref / IREF_FIT);
    end

    // output: gate pulled down on OTP, OK low or trim mode; OTP shows the trim latch in trim mode
    if (!known) begin
      iled = nan();
      otp  = nan();
    end else begin
      iled = (tripped || !ok || tm) ? 0.0 : n * max0(iset - iex);
      otp  = (tm ? trim_set : tripped) ? vdd : 0.0;    // OTP buffer swings to VDD
    end
  end

endmodule
