// Real-number model of the nentsd LED sink's derating and over-temperature shutdown.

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
  // set chain: Ix, the ladder's copy of IREF
  parameter real KX       = 0.04998,
  // otp_cmp ladder: pedestal pnp Q3 at Il + Ih - Ix, Ron, Rth
  parameter real VBE0     = 0.5349,      // V at T0
  parameter real SBE      = 0.00183,     // V/K, VBE falls as the die heats
  parameter real RON0     = 1.025e+04,   // ohm
  parameter real RON1     = 9.692,       // ohm/K
  parameter real RTH0     = 2.734e+04,   // ohm
  parameter real RTH1     = 25.84,       // ohm/K
  parameter real VOS_CMP  = -2.501e-05,  // V, comparator offset (VP side)
  parameter real IREF_OK  = 5.0e-6,      // A, OK detector: IREF/10 against 0.5 uA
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
  input  var real temp_c,   // die temperature, C
  input  var real vdd,      // control supply, V
  input  var real iref,     // current pushed into IREF, A
  input  var real range_v,  // RANGE pin, V: 10 mA range above vdd/2
  output var real iled,     // LED sink current, A
  output var real otp       // OTP pin, V: vdd while shut down
);

  localparam real T_SINK = 27.0;  // C, centre of the sink fit

  // circuit nodes and currents, visible for probing
  real vp, ih, il, ix, ladder, vbe3, ron, rth, von, vtrip, vrel, rdeg, iex, n, iset;
  logic range_hi, iref_ok;
  logic tripped = 1'b0;  // comparator latch: the die starts cold

  // max(0, x) that passes a NaN on rather than hiding it as 0
  function automatic real max0(input real x);
    return (x < 0.0) ? 0.0 : x;
  endfunction

  // One block, in circuit order, so the latch never sees a ladder threshold of a temperature
  // other than VP's. With all inputs at 0.0 (IREF absent) the outputs are 0.0, which is the
  // value they hold before the block first runs.
  always @* begin
    // ptat
    vp   = AP * (temp_c + TK0) + BP;             // Ip Rp, PTAT
    ih   = AH * (temp_c + TK0) + BH;             // IPH, PTAT hysteresis current
    il   = AL * (temp_c + TK0) + BL;             // IPL, PTAT standing current of the ladder
    // set chain
    ix   = KX * iref;                            // Ix, ladder bias copy of IREF
    iref_ok = (iref > IREF_OK);                  // OK: IREF/10 against 0.5 uA

    // otp_cmp ladder: Ix leaves the top where Il enters, so a short IREF raises the threshold;
    // Q3 and Ron always carry Il + Ih - Ix; Ih leaves the top for the VON tap once tripped
    ladder = il + ih - ix;
    vbe3  = VBE0 - SBE * (temp_c - T0);          // pnp Q3 pedestal at the ladder current
    ron   = RON0 + RON1 * (temp_c - T0);         // Ron, Q3 to VON
    rth   = RTH0 + RTH1 * (temp_c - T0);         // Rth, VON to the ladder top
    von   = vbe3 + ladder * ron;                 // VON, the derating knee
    vtrip = von + ladder * rth;                  // ladder top with Ih steered there (OTP = 0)
    vrel  = von + (il - ix) * rth;               // ladder top with Ih steered to VON (OTP = 1)

    // otp_cmp comparator and state latch: set above VTRIP, cleared below VREL, held between;
    // frozen both ways while IREF is absent, so an IREF gap neither sets nor clears a trip
    if (iref_ok) begin
      if (vp - vtrip >= VOS_CMP)     tripped = 1'b1;
      else if (vp - vrel <= VOS_CMP) tripped = 1'b0;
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

    // output: gate pulled down on OTP or IREF absent
    iled = (tripped || !iref_ok) ? 0.0 : n * max0(iset - iex);
    otp  = tripped ? vdd : 0.0;                  // OTP buffer swings to VDD
  end

endmodule
