# nentsd

nentsd is a constant-current LED sink for a microcontroller's GPIO bank on SKY130 (sky130A),
designed at transistor level as hand-written SPICE. It sinks 2 mA or 10 mA into its LED pin,
chosen by the RANGE pin, from a flat 10 uA bench reference. Above about 87 C it subtracts a
PTAT-derived current from its set point, so the LED current falls as the die heats; near 130 C
a hysteretic comparator shuts the output down and raises OTP, and the sink restarts once the die
has cooled by about 30 C. Every block runs from a 1.62-1.98 V control supply; the LED pin may sit
anywhere from 1.0 V to 3.6 V.

## Block diagram

```
 VDD ─┬──────────────────────────────────────────────────────────────────────┐
      │  ptat: Q1 (1) / Q2 (24) pnp, R1 and Rp in one array, PMOS pair,       │
      │        start-up leg, PTAT copies; VP = Ip Rp                          │
      │  clamp_amp: two-stage Miller, holds VA = VB                           │
      │        │VP    │IPH │IPL │IPT          │IPD          │IPE   │IPS      │
      │        v      v     v                  v             v      v         │
      │  otp_cmp: VP against Q3 + Ron ─ VON ─ Rth ladder (IPL in, Ix out) ─────┼──> OTP
      │           Ix: 5-bit trim DAC on ITR (TD[4:0]), Ih steered top/VON,     │
      │           5T pair, state latch (OK), trim latch (TM, TCLR), buffer     │
      │        │VP  │VON                                                       │
      │        v    v                                                          │
      │  derate: VON buffer, OTA + follower put VP on Rdeg:                     │
      │          Iex = max(0, (VP - VON) / Rdeg) ──> ISUB                       │
      │                                               │                         │
 IREF ──> mirror: NMOS input units (IREF/4 set chain, IREF/40 ITR to the DAC,   │
      │         PX diode, DET copies, IRP and IRS: IREF/20 each to err_amp)     │
      │         Iset (Iex subtracted at its PMOS diode) into Rset -> SET        │
      │  uvlo: VDD against VA + 1.35 VP, and a 1:24 pnp bandgap guard -> UVG    │
      │  supervisor: IREF present (DET), core running (RUN, RST), OK delay,     │
      │         output enable (OK for some time, no OTP, no TMH: EN), range     │
      │         selects SEL10 / SEL2, TL one-shot LDA, gate pull-down when off  │
      │  err_amp: PMOS pair, class-AB push-pull second stage in its Miller      │
      │         loop (IRP, IRS), SET against FB -> GATE; EN low parks it off    │
 LED <──  sink: nfet_g5v0d10v5 output under a cascode on VDD, range switches    │
      │         into 15 ohm / 75 ohm sense arrays, Kelvin FB mux, Rset and      │
      │         its return (PGND)                                               │
 VSS ─┴─────────────────────────────────────────────────────────────────────────┘

 TRIM[4:0], TLOAD ──> nentsd_trim: register (10000 at reset)  ──> TD[4:0], TM, TCLR, TL
 TMODE, TCLK      ──>             engine (SAR on OTP, OK)      <── OTP, OK, RUN (reset)
                                                               ──> TCODE[4:0], TDONE
```

The LED current is Iset Rset / Rsense with Iset = 4 (IREF/4 - Iex), where Iex is the derating current, so sheet
resistance and its temperature coefficient cancel in the ratio. The trip and the derating knee
stand on the VBE of one pnp unit, and VP is a ratio of poly units drawn in one interdigitated row,
so neither moves far with the res corner. The ladder carries two PTAT copies (IPL) less a copy of
the bench reference (Ix), so a short or missing IREF raises the threshold: a reference that rises
slowly or arrives late can only delay a trip. Ix is a 5-bit current DAC of binary-weighted units
fed with IREF/40 (ITR), 31.25 nA a unit; mid-scale (10000) takes 0.5 uA, the untrimmed part, and a
larger code lowers the trip by about 0.43 C a step (typical). The comparator's state is a latch that
follows the comparator while OK is high and holds while OK is low. OK rises 9-12 us after IREF
is present, the core runs and VDD is above the under-voltage lockout (UVG), and falls at once when
any of them goes, so a trip is never set on an unsettled VP or by a comparator short of supply,
whatever the supply's ramp, and never cleared by an IREF gap; the output is enabled only after OK,
and a comparator starved of supply reads hot. The lockout (`cells/uvlo.spice`) takes two
comparisons: VDD against VA + 1.35 VP (the core's VBE and PTAT voltage, through 18 core resistor
units and 12 IS units), which rises from 1.41 V at -40 C to 1.46 V at 27 C and 1.54 V at 150 C, as
the comparator's own need does, and falls 19-32 mV lower (blk_uvlo at the slow, typical and fast
corners; 11-12 mV sigma in 30 samples at slow and at fast); and a bandgap comparison of its own
(1:24 pnp, no reference to settle) at about 1.3 V, which covers the supply range where the core is
only partly started and the first would read early.

In trim mode (TM high) the output is off, OTP shows a trim latch that TCLR clears, and the Ih
steering follows that latch, so a trim decision is the comparator's normal regenerative trip at
the code on TD[4:0], with half an LSB more Ix, so a search whose decisions are all right ends
within half an LSB of VP. A trial that follows a tripped one can be taken as tripped, because
TCLR's single cycle is shorter than the comparator's recovery, so a search can end above the
nearest code (`doc/datasheet.md`, How it works). The
state latch is frozen meanwhile and for 0.5-1.7 us after, so leaving trim mode gives back the state
found on entry, and the output waits for it (TMH).

The trim logic (`rtl/nentsd_trim.sv`) holds the code. Its register resets to 10000 and takes
TRIM[4:0] only at the falling edge of TLOAD, and each load holds off the comparator's set for about
3 us (a one-shot in the supervisor), so a code that reaches the DAC bit by bit never latches a trip. In
trim mode its engine searches from the MSB on the comparator's decision, on TCLK at 1 MHz, once OK
has been high for 32 cycles, and raises TDONE with the code on TCODE only if OK stayed high. The
tester holds the die at 130 C and 1.8 V, raises TMODE, clocks TCLK and stores TCODE. The logic
runs in the benches through d_cosim (Icarus) and drives the analog top through a kit inverter a bit
(`benches/trimlogic.inc`); the benches with no logic drive the same inverters from params
(`benches/trimpins.inc`), at 10000 and trim mode off unless they say otherwise.

The sink is sensed on four terminals: FB at the sense array's top bus and the Rset return at its
bottom bus, so the strap to the VSS pad lies outside the loop.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VDD | supply | 1.62-1.98 V | control supply |
| VSS | supply | 0 V | ground, substrate, pnp collectors |
| LED | input | 1.0-3.6 V | sink output (LED cathode), 20 pF load |
| IREF | input | 10 uA | bench reference pushed into the pin |
| RANGE | input | CMOS at VDD | 1 selects 10 mA, 0 selects 2 mA; may change while running |
| OTP | output | CMOS at VDD | 1 while shut down by over-temperature, also through an IREF gap taken while tripped; 0 from power-up until the comparator's first decision, 9-12 us after IREF is present, the core runs and VDD is above the lockout; in trim mode, the trim decision (1: trips at this code) |
| TRIM[4:0] | input | CMOS at VDD | trim code from the SoC's non-volatile store, taken into the trim register at the falling edge of TLOAD; the register resets to 10000, the untrimmed part |
| TLOAD | input | CMOS at VDD | load strobe; it also holds off the comparator's set (never its clear) while high and for 2.8-4.0 us after |
| TMODE | input | CMOS at VDD | 1: trim mode; the output is off and the trim engine owns the DAC |
| TCLK | input | CMOS at VDD | trim engine clock, 1 MHz in trim mode; held low otherwise |
| TCODE[4:0] | output | CMOS at VDD | code found by the trim engine, held after trim mode until the next search or a reset |
| TDONE | output | CMOS at VDD | 1: the search ended with OK high throughout, so TCODE is valid |

The IP is the analog top `cells/nentsd.spice` and the trim logic `rtl/nentsd_trim.sv` between the
trim pins and the analog top. The analog top has the ports VDD VSS LED IREF RANGE OTP TD4 TD3 TD2
TD1 TD0 TM TCLR TL OK RUN, in that order; the logic drives the first six trim ports through its
output stage and reads the last two.

| analog top port | direction | function |
|---|---|---|
| TD4-TD0 | input | code on the DAC: the trim register's, or the engine's in trim mode; each step up lowers the trip by one LSB |
| TM | input | 1: trim mode, output off, OTP shows the trim latch |
| TCLR | input | in trim mode, 1 clears the trim latch before a decision; no effect outside trim mode |
| TL | input | TLOAD from the logic: starts the supervisor's hold-off one-shot |
| OK | output | IREF present, the core settled and VDD above the lockout (1.41-1.54 V rising), 9-12 us after all three; the engine's qualifier |
| RUN | output | VDD up and the core running; the logic's active-low reset |

The comparator cell carries the trim as follows.

| otp_cmp port | direction | function |
|---|---|---|
| ITR | input | DAC feed, IREF/40 (0.25 uA) from the mirror into a diode of 8 units |
| TD4-TD0 | input | code bits; bit k steers 2^k units between the ladder top (IX) and VDD |
| TM, TCLR | input | trim mode and trim latch clear, as at the top |
| TMH | output | trim mode held: high in trim mode and 0.5-1.7 us after; holds the supervisor's enable off |
| LDA | input | from the supervisor's one-shot: low during a trim load and 2.8-4.0 us after, holding off the state latch's set |

## Results

Every figure below comes from one whole `signoff run signoff/nentsd.toml` (clean-clone `.ci/run` of
5f6a57e) with the drawn core
(ptat, clamp_amp, otp_cmp) simulated from its extraction (capacitance) and derate, err_amp, mirror,
supervisor, uvlo and sink from their schematics with the wiring estimates of `doc/floorplan.md`. The typical column is
the typical corner (tt, 1.8 V, 27 C unless the row sets another temperature, LED at 2.0 V); the
worst column is the worst of the typical, slow and fast corners. The limits are the
specification's, in `signoff/nentsd.limits.toml`; rows marked (project) are the project's own,
in `signoff/nentsd.toml`. The drawn cells' own rows, DRC and LVS are in `doc/layout.md`.

| row | limit | typical | worst of three corners | bench |
|---|---|---|---|---|
| sink_typical / sink_corners | error <= 2 % / 5 % | 0.79 % (2 mA), 0.95 % (10 mA) | 1.11 % (slow, 10 mA) | sink |
| sink_flat | <= 3 % from -40 to 80 C | 0.18 % | 0.35 % (fast) | tempco |
| derate_onset_min/max | 80-100 C | 87 C | 86 C (fast), 88 C (slow) | derate |
| derate_120 | <= 70 % | 46.7 % | 55.3 % (slow) | derate |
| derate_monotonic | 0 rising steps | 0 | 0 | derate |
| trip | 115-145 C | 131.5 C (release 101 C) | 129.5 C (slow), 133 C (fast) | otp |
| trip_mismatch | 115-145 C, 30 samples | slow only | 126-134 C (slow, 1.62 V) | otp |
| hysteresis | 20-40 C | 30.5 C | 30 C (slow), 30.5 C (fast) | otp |
| edges_rising / edges_falling | exactly 1 | 1 / 1 | 1 / 1 | otp |
| error_loop_pm | >= 50 deg | 71.6 deg (2 mA, 27 C) | 65.4 deg (fast, 2 mA, -40 C) | loop |
| clamp_loop_pm | >= 45 deg | 61.6 deg (27 C) | 53.8 deg (fast, 27 C) | clamp |
| ptat_startup | <= 20 us | 9.7 us (-40 C, 1.62 V) | 11.1 us (slow) | startup |
| iq | <= 90 uA | 72.4 uA | typical only | iq |
| trip_spread (stretch) | sigma <= 2 C | 1.60 C (30 samples) | typical only | otp |
| model_trip, model_sink | <= 2 C, <= 2 % | 0 C, 0.32 % | 0.5 C (slow), 1.35 % (fast) | model |
| trim_trip (project, code found by the trim logic at 130 C and 1.8 V) | 128.5-131.5 C | 130.75 C (code 10001) | 129.75 C (slow, 01111), 130.25 C (fast, 10111) | trim |
| trim_trip_mismatch (project, 30 samples, slow, 1.62 V) | 128.5-131.5 C | slow only | 129.5-130.5 C (untrimmed 126-134 C) | trim |
| trim_code / _mismatch (project) | 2-29 | 17 | 15-23 (corners), 8-24 (slow samples) | trim |
| trim_hysteresis / trim_onset (project, found code) | 20-40 C / 80-100 C | 29.75 C / 86.75 C | 29.75 C (slow) / 85 C (fast), 88 C (slow) | trim |
| trim_step_min / _max / trim_dnl (project, 31 steps at 130 C) | 0.3-0.9 C, DNL <= 0.5 LSB | 0.423-0.432 C, DNL 0.012 LSB | typical only | trim_steps |
| trim_exit_off / _trip (project, tripped at 120 C, trim mode entered and left) | <= 10 uA / OTP high | 0.17 uA / high | 0.17 uA / high | trim_exit |
| trim_gap_code (project, IREF absent 10 us from 1 us into the search's second bit) | 0 codes from the clean search's, or TDONE low | 0 (code 17 again, TDONE high) | 0 (slow 15, fast 23, TDONE high) | trim_gap |
| trim_load_led (project, load 10000 to 01111 at 125 C, falling bits 1 us late) | <= 5 % | 3.26 % | 3.55 % (fast) | trim_load |
| trim_load_off / _trip (project, load 10000 to 11111 at 128.5 C) | <= 10 uA / OTP high | 0.12 uA / high | 0.12 uA (fast) / high | trim_load |
| logic_reset / logic_selfcheck (project, Icarus) | 0 failed checks | 0 / 0 | typical only | logic_reset, logic_selfcheck |
| flow_drc_violations / flow_setup_slack_ss / flow_hold_slack_ff (project, stock OpenROAD flow, 5 % derate) | 0 / >= 0 / >= 0 | 0 / 296.98 ns at ss_100C_1v60 / 0.156 ns at ff_n40C_1v95 | the kit's libraries, which stop at 100 C and 1.95 V | flow |
| model_i120 (project) | <= 70 % | 46.6 % | 55.4 % (slow) | model |
| model_trim_trip (project, codes 01000, 10000, 11000) | <= 2 C | 0.1 C | 0.3 C (slow) | model |
| model_selfcheck (project) | 0 failed checks | 0 | no corners (Icarus) | model_tb |
| shutdown_off (project) | <= 10 uA | 0.64 uA | 0.65 uA (fast) | derate |
| startup_final (project) | <= 1 % | 0.0002 % | 0.0002 % | startup |
| restart_off / overshoot / final (project, 85 C) | 10 uA / 10 % / 5 % | 0.008 uA / 0 % / 1.16 % | 0.008 uA / 0.0001 % / 1.63 % (fast) | restart |
| range overshoot / settle, up (project, 27 C) | 10 % / 20 us | 0 % / 0.45 us | 0 % / 0.72 us (slow) | range |
| range overshoot / settle, down (project, 27 C) | 10 % / 20 us | 0.79 % / 0.28 us | 1.72 % (fast) / 0.41 us (slow) | range |
| pin_step_peak / _fast (project, LED pin 1.0 V to 3.6 V and back in 100 ns, output device current; fast at 27 C) | <= 1.2 x the set current | 1.05 x (2 mA), 1.02 x (10 mA) | 1.12 x (fast, 2 mA, 27 C) | pin_step |
| iref_off (project) | <= 1 uA | 0.004 uA | 0.65 uA (fast, 150 C) | iref_off |
| derate_buffer_pm / follower_pm (project, 95 C and 120 C) | >= 45 deg | 74.2 / 79.3 deg | 73.1 / 76.1 deg (fast) | derate_loop |
| iref_late / iref_gap (project, 120 C) | <= 5 % | below 0.001 % | below 0.001 % | iref_late |
| ground_return (project, 0.3 ohm strap) | <= 5 % | 0.95 % | 1.11 % (slow) | ground |
| sink_mismatch (project, 30 samples, typical) | <= 5 % | 3.56 % worst sample | typical only | sink |
| onset_mismatch_min/max (project, 30 samples, 10 mA) | 80-100 C | 84-90.5 C | typical only | derate |
| iref_ramp_settled / _clear (project, power-up with IREF absent, then an IREF ramp over 100 us, 124 C) | <= 5 % / OTP low | below 0.01 % / low | below 0.01 % / low | iref_ramp |
| iref_ramp_off / _trip (project, the same ramp, 135 C) | <= 10 uA / OTP high | 0.20 uA / high | 0.21 uA (fast) / high | iref_ramp |
| gap_hold_off / _trip (project, tripped, 10 us IREF gap, 120 C) | <= 10 uA / OTP high | 0.06 uA / high | 0.06 uA / high | trip_hold |
| gap_hold_low_off / _trip (project, the same gap at 103 C) | <= 10 uA / OTP high | 0.014 uA / high | 0.016 uA (slow) / high | trip_hold |
| powerup_hot_peak / _trip (project, 10 us VDD ramp, 140 C) | <= 10 uA / OTP high | 0.78 uA / high | 0.82 uA (fast) / high | powerup_hot |
| powerup_slow_peak / _trip (project, 200 us VDD ramp, 140 C) | <= 10 uA / OTP high | 0.48 uA / high | 0.57 uA (fast) / high | powerup_slow |
| powerup_ramp_band_led / _clear (project, 1 ms VDD ramp, 110 C, against a 10 us ramp) | <= 5 % / OTP low | 0.009 % / low | 0.013 % (fast) / low | powerup_ramp |
| powerup_ramp_hot_peak / _trip (project, 1 ms VDD ramp, 140 C) | <= 10 uA / OTP high | 0.39 uA / high | 0.55 uA (fast) / high | powerup_ramp |
| powerup_ramp_cool_otp (project, 1 ms VDD ramp, 27 C) | OTP high 0 us | 0 us | 0 us | powerup_ramp |
| powerup_ramp_ok_v (project, VDD at OK's rise, 27, 110, 140 C) | 1.40-1.60 V | 1.47-1.56 V | 1.47-1.56 V (slow, fast) | powerup_ramp |
| supply_step_settled / _clear (project, VDD step, 126 C and 128 C) | <= 5 % / OTP low | 0.01 % / low | 0.01 % (fast) / low | supply_step |

At the crossing of `signoff/nentsd_crossing.toml` (fast transistors, high resistors and capacitors,
1.98 V; same run) a part powered up at 145 C and at 150 C stays dark, 1.00 and 1.25 uA at most, with
OTP high at the end (powerup_hot_peak / _trip, limits 10 uA and high), and the supervisor alone ends
its load hold-off 3.80 us after TL (supervisor_holdoff, 2-5 us).

The electrical characteristics, typical curves, the model and how to use the IP are in
`doc/datasheet.md`, with its figures drawn from the same run. The model (`model/nentsd.sv`) is fitted
at each corner by the model bench from block sweeps of that corner, and held against the whole
circuit simulated in the same bench. Anything still open is listed in `signoff/pending`, which CI
prints after every run: the ladder's contact heads, the supply ripple at 1 MHz, which no row
of the specification reads but which the class-AB stage and the cascode made worse (5.6 % p-p of
the LED current for 0.1 V p-p at typical, against 1.5 %; `doc/failures.md`), and the LED's
overshoot when a slow supply ramp enables the output at the lockout's threshold (12.9 % at ff,
-40 C). The gap_hold_low rows, open before, rested
on the bench's time step, not on the circuit (`doc/failures.md`, and the time-step study in
`doc/datasheet.md`). A mismatch sample reads only what its rows need: an otp sample and a trimmed
sample sweep up from 115 C and stop on their trip, and a derate sample takes its current at 27 C
and its onset from a sweep up from 75 C that stops 2.5 % under that current, just past the onset
(`benches/otp.sp`, `benches/trim.py`, `benches/derate.sp`; `measure.py` checks that a sample has
neither tripped nor begun to derate where its sweep starts, and that a sweep ending short of its
range ends on its trip or past its onset).
The corners of otp sweep the whole range both ways; those of derate take 27 C, then 75-150 C.

The trim logic added a search of 120 us from power-up to every trim run, a second search to
trim_gap and the flow (about 2 minutes) to CI. Every transient that starts unpowered starts with
uic (`doc/failures.md`). What no row reads stays outside CI: the trimmed trip at three supplies and
the DAC's reach are `make trim-records`, and the 200 us power-up ramp is a bench of its own
(powerup_slow). signoff starts a bench's runs in the order of its rows, so the rows of the longest
benches come first, and the flow and logic rows are read at the typical corner only.

CI time. On a clean clone of 8acce53 with 8 cores and an empty HOME, `.ci/run` took 28.7 minutes
(bash's `time`: real 28m39s, user 182m58s, sys 3m09s, so 11,167 CPU-s), with SIGNOFF PASS on all
three configurations (81 of 81 rows and 10 of 10 faults in `signoff/nentsd.toml`). The three clean
clones before it, with the same benches (5f6a57e, a842b20 and 402f98b), took 32.6-32.8 minutes and
12,665-13,041 CPU-s, over the 12,000 CPU-s budget (on 2 cores about 106-109 minutes, inside the
120-minute limit but without the budget's margin), all with SIGNOFF PASS on all three. One run
under the budget out of four is not a margin, so it stays listed in `signoff/pending` (ci_cpu).
The clean clones of 4ce2444 and
4196bf2, with the same benches but the samples' sweeps run to their ends, took 13,781 and 12,987
CPU-s; stopping the samples' sweeps on their trip or past their onset saves about 8 s an otp sample
and 9 s a derate sample in single runs, but on this machine the same otp sample deck alone took
20-28 CPU-s from one run to the next during the day, so one CI run's total moves by several
hundred CPU-s either way. Against the run of 414648e (10,969 CPU-s) the slow power-up ramp at a
100 ns step (9 runs of about 95 CPU-s, and its fault's 3) and `signoff/nentsd_crossing.toml`
(about 60 CPU-s) were added. What is left is mostly fixed cost: each of the about 380 ngspice runs
spends 5-8 CPU-s on its transient operating point, the trim search at a 20 ns step about 45 CPU-s
(39 searches), and the 180 mismatch samples of the rows (otp 60, sink 60, derate 30, trim 30)
about 5,000 CPU-s.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
runs every bench at the typical, slow and fast corners and holds each figure to its limit. There
are three configurations: `signoff/nentsd.toml` (kind models) holds the whole circuit's rows, with
the drawn cells simulated from their extraction; `signoff/nentsd_core.toml` (kind analog) holds the
drawn ptat, clamp_amp and otp_cmp to zero DRC errors in both decks, an LVS match and one row on
each cell alone; and `signoff/nentsd_crossing.toml` (kind models) holds rows at a crossing of the
ranges that those corners miss (fast transistors, high resistors and capacitors, 1.98 V, hot): the
whole circuit powered up at 145 and 150 C, and the supervisor's load hold-off. Only a
last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`. `signoff/nentsd.limits.toml` is the specification's locked copy and is not
edited here.

## Use

Two commands do everything from a fresh clone (ngspice, Magic, Netgen, Icarus Verilog, Yosys,
OpenROAD, KLayout's Python module in $PYTHON_EXE, signoff, sky130A under PDK_ROOT and the OpenROAD
flow under FLOW_HOME, by default /opt/orfs/flow, must be on the machine; `.ci/run` installs Icarus
Verilog from apt where it is missing, and pytest and matplotlib):

- `make` runs the whole circuit's typical temperature sweep and prints the LED current against
  temperature in both ranges, then the trip and release.
- `make test` runs the measurement tests, draws the core (`make layout`), compiles the trim logic
  for d_cosim (`make logic`) and runs `signoff run` on every configuration in `signoff/`, then
  prints `signoff/pending`. This is what CI runs.

`make sim BENCH=derate CORNER=slow` runs one bench at one corner while designing, `make flow`
the trim logic's OpenROAD flow alone (into build/flow), `make blocks`
each block's own bench, and `make crossings` each block's bench at the crossings of the
specification's ranges (outside CI; results in `doc/crossings.md`). After a sign-off run,
`make model-records` prints the model's trip and release on a 0.1 C grid with each corner's fit,
`make datasheet-runs` runs the datasheet's benches at the three corners, `make trim-records` the
trimmed trip at three supplies and the trim DAC's reach, and `make plots` and
`make datasheet-table` redraw the datasheet's plots and characteristics from those runs (outside
CI; `doc/datasheet.md` names the runs).

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a file: ptat, clamp_amp, otp_cmp, derate, err_amp, mirror, supervisor, uvlo, sink, and the top nentsd |
| model/ | the real-number SystemVerilog model (`nentsd.sv`), its self-checking testbench and the sweep driver of the model bench |
| benches/ | the ngspice decks, their shared surroundings (`*.inc`: the trim logic's output stage in `trimstage.inc`, driven by the logic in `trimlogic.inc` or from params in `trimpins.inc`) and `measure.py`, which turns their tables into figures |
| benches/model/, benches/model.py | the model bench: block sweeps that fit the model at each corner, the whole-circuit reference, the comparison |
| rtl/ | the trim logic, `nentsd_trim.sv` (register, engine, outputs to the analog top) |
| flow/ | the logic's OpenROAD flow: `config.mk`, `constraint.sdc`, `post_cts.tcl` and `run.sh` (`make flow`), and `sta.tcl`, the flow bench's timing at one corner's library at a time |
| benches/trim.py | the trim bench: the logic's search at 130 C and 1.8 V, then the found code's sweeps (`trim`), the threshold at every code (`trim_steps`) and a search with an IREF gap (`trim_gap`) |
| benches/logic/, benches/icarus.sh | the logic's Icarus benches, the reset test and the self-check around the model; `icarus.sh` compiles and runs them and the model's own self-check |
| benches/flow.py | the flow bench: runs `flow/run.sh`, then reads the router's DRC report and each corner's slack |
| benches/datasheet/ | the datasheet's own benches (LED pin voltage and steps, supply ripple, power-up order), run by `make datasheet-runs` |
| benches/blocks/ | short benches of each block alone with its next stage as its load (`make blocks`), used while designing and at the crossings |
| benches/core/ | the benches of the drawn cells alone, for `signoff/nentsd_core.toml` |
| layout/ | one klayout.db script a drawn cell (ptat.py, clamp_amp.py, otp_cmp.py) with the shared shapes in shapes.py; each writes build/gds/CELL.gds and prints every matched group's distance to the nearest n-well edge and its via counts |
| scripts/ | the typical sweep printout, the layout pictures (`layout_png.py`, run with $PYTHON_EXE), the datasheet's plots and characteristics table, and `split_lvs.sh` (`make split-lvs`: netgen LVS of the sink before its split against mirror, supervisor and sink as split) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code; planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (generated by scripts/datasheet_plots.py), design review, failures, floorplan and wiring estimates, crossings, the drawn core and its pictures (generated by scripts/layout_png.py) |
