# Design failures

Each entry is a failure met while building the first cut: what failed, its cause, and the fix.

## Derating block bias left open
The first derate bench showed no Iex at any VP. The bias diode had been drawn on an internal
net while the port was IB, so every tail and mirror in the block was off. The diode now sits on
the IB port.

## Standard PMOS has no headroom at 1.62 V
With pfet_01v8 loads and mirrors the derating follower saturated at 3 uA and the set chain's ISUB
node fell to 0.34 V. The cause is the kit's standard PMOS threshold: VSG is 1.0 V at 1 uA
(W 4, L 1) at 55 C and 1.15 V at -40 C, where pfet_01v8_lvt needs 0.46-0.63 V. Mirrors,
loads and switches that sit in a headroom path are lvt now. The error amplifier keeps its
standard input pair on purpose (its input sits near VSS).

## VON buffer offset from its NMOS output stage
A two-stage VON buffer with an NMOS common-source output put its first-stage output near 0.5 V
against a load diode near 1.3 V. The systematic offset was 8.5 mV, which moves the derating knee
by 2.3 C. The output stage is now a PMOS common source with a PTAT sink, so both first-stage
nodes sit one lvt VSG below VDD (0.4 mV left). Rdeg grew to 83 kohm with a 1:1 mirror so that
the sink only has to absorb 2.7 uA at 150 C.

## Start-up leg that pulls VG relaxes
A start-up leg that pulled the PMOS gates (VG) down made the core relax in a loop: the clamp's Miller
capacitor dragged its first-stage output down with VG, so after release the clamp pulled VG back up
and the core collapsed. The leg now feeds the clamp instead: it injects bias into IPB and about
0.65 uA into VA, and the clamp slews VG down itself.

## Clamp loop at 7 degrees
The first clamp had 7 degrees of phase margin. Its bias IPB is a copy of VG, so the second-stage
current followed the output (a local positive loop), and the load mirror added a pole. An RC filter
on the mirror gates and a 215 kohm zero resistor give 59-81 degrees over the corners.

## Clamp offset when hot
The clamp offset was 1.7 mV at 27 C and 13 mV at fast, 150 C: a W/L 48 output device pushed the
first-stage output to within 0.14 V of VDD. A 16/2 device gives 0.2-0.8 mV.

## Model bins without parameters
ngspice stopped with a BSIM4 fatal error (Pclm < 0) at the ss and ff corners for pfet 0.42/20 and
0.55/12, which fall in bins that are bad there. Narrow long devices use W = 1 now. Likewise
nfet_01v8 has no model above L = 20.2 um.

## PTAT copies with short L ran high
Bias copies with a shorter L than the core's PMOS ran 35 % high, since the threshold moves with L.
Every copy is built from the core's own 8/11 unit.

## Start-up detector released late
The detector released late and drew 0.5-0.7 uA: its long copy's gate kicked its drain node negative
as VG fell. A smaller copy with an 8:1 steal mirror and small gates releases at Ip of 0.7-2.3 uA and
draws 133-342 nA.

## Plain NMOS mirrors move with output voltage
In the sink a plain NMOS mirror at L 16 moved 2.5 % per volt of output voltage. Each mirror unit
is now a long bottom device with an lvt device stacked on top, which holds the bottom VDS and
leaves about 0.3 % from 0.45 V to 1.2 V.

## Error amplifier offset
The error amplifier's offset was 1.1 mV sigma with a W 4, L 8 load (0.7 % of the sink current).
A W 2, L 16 load gives 0.78 mV for about 4 degrees of phase margin.

## Hysteresis switches on standard PMOS
Standard pfet steering switches in the comparator put IPH at 1.32-1.35 V at -40 C, which left
the PTAT copy 0.3 V of headroom at 1.62 V. The switches are lvt, so IPH sits within 20 mV of the
ladder.

## Comparator bench on a flat Ip
The comparator's own bench first fed IPC from a formula that held Ip fixed while Rp moved with the
res corner, and missed the trip by 25 C at slow and fast (the R0 failure inside a bench). The bench
now makes Ip from a PTAT voltage across three kit R1 units, as the core does.

## Start-up reference taken from an operating point
The start-up deck first took its reference from `op`. Under `optran 0 0 0 100n 10u 0` the
operating point is itself a 10 us transient from zero with the PWL supply at its time-zero value,
so the reference came out at 0 V, and a Newton operating point of the whole circuit does not
converge even with gmin and source stepping. The reference is now a 40 us run at full supply with
the PMOS gates pulled down for the first 2 us, so it does not depend on the start-up leg.

## Restart bench held by .ic
Holding the comparator tripped with `.ic v(OTP)` did not survive the transient operating point:
the flag started low and the LED was on from the start. The bench now pulls 10 uA out of the
ladder top for 20 us, which trips the comparator through its own input, and then lets go.

## Output current collapses on a range change
The first sink had one output device for each range, with the unselected gate held at 0 V.
Switching RANGE from 2 mA to 10 mA connected the 5 pF gate of the large device to the amplifier
output: the gate voltage collapsed, the LED current dropped to zero for 0.2 us, the amplifier wound
up and the current peaked at 18 mA (typical). The sink now has one output device for both ranges
and switches the sense array instead, with the switch inside the Kelvin loop; a range change only
moves FB, and the step settles in 0.4 us with no overshoot (range bench, typical).

## Current spike at the trip step of the DC sweep
The derate sweep showed a rising step at the trip point (typical, 2 mA range) and up to 12 uA of
LED current at the first tripped point, although a transient showed the output off within 0.3 us.
Each DC point that Newton cannot reach is solved by a 10 us transient with 100 ns steps
(`optran 0 0 0 100n 10u 0`), and the trapezoidal rule rings on the LED pin's 1 ohm and 20 pF
(a 20 ps time constant) at those steps, so the current read at the trip step was ringing of the
pin capacitor. The configuration now sets Gear integration for every run; the first tripped
point then reads 0.48 uA.

## Comparator cell row set at the corner temperature
The first row on otp_cmp alone judged the hysteresis voltage at each corner's own temperature with
limits of 60-95 mV. At slow (-40 C, 1.62 V) the ladder top sits at 1.01 V, beyond the pair's input
range at that supply (the load diode holds D1 at 0.34 V and both inputs are in triode), so the cell
never tripped and the row had no figure; at slow and 27 C it read 101 mV. The limits had also left
out Rth's temperature coefficient (+9 % at 130 C). In the whole circuit the comparator only decides
near 130 C, where VP and the ladder sit at 0.6-0.75 V, so the row now runs the cell at 130 C, with
limits from Ih Rth over the res corners at that temperature (73-96 mV) and the pair's own
hysteresis.

## Dummy pnp units at 6.7 um pitch
Placing the kit's pnp cell at its own 6.7 um size left 0.26 um between neighbouring collector
rings, under the 0.27 um tap spacing in both decks, because the kit cell's ring sits 0.13 um from
its edge. The units now share collector rings at a 6.44 um pitch.

## PMOS array pitch from W
The first PMOS array of ptat overlapped its units (thousands of DRC errors): the pitch had been
computed from W instead of L. The pitch is now L + 2 x 0.29 + 1.0 um.

## pnp bases split from VSS
LVS found the bottom row of pnp bases on a net of their own: each base bar was joined only to the
collector bar of the unit below. Metal 1 risers at both sides of the array now join them.

## Comparator cell: well, via and grid faults
The first otp_cmp layout failed nwell.2a in both decks: its one well rectangle ended 0.1 um short
of the devices' own wells after the MOS primitive moved its taps; the well now takes its extent
from the tap boxes that the primitive returns. The m2 risers at the VON and IX ladder taps
started at a via's centre (m2.4_a, Magic's met2.5), and now start 0.16 um past it; a riser
placed at a midpoint fell off the 5 nm grid (via2.1a_b) and is now snapped to it.

## pnp base of Q3 open
LVS of otp_cmp found Q3's base on a net of its own: the VSS rail extension stopped at the
collector strap. The rail now reaches the base strap.

## Start-up drains off their nets
LVS of ptat put the drains of xsb and xsa off IPB and VA: the IPB and VA columns crossed the
start-up track band with no via2. The two vias were added.

## Clamp bench operating point through a 1 F capacitor
The open-loop bench of the clamp closes its DC loop through 1 Gohm and 1 F. Under the transient
operating point (`optran`) that capacitor stayed at 0 V, and the gain read -137 dB. The bench uses
a Newton operating point instead.

## Temperature sweeps seven minutes long on the extraction
With the drawn core extracted and the operating-point window lengthened to 20 us, one otp run
(762 DC points) took about 7.5 minutes, which put the 63 otp runs of a sign-off near an hour.
Every DC point is a transient operating point (`optran` skips Newton), and its 100 ns step cap
made even a settled point take 200 steps. With a 2 us cap the steps still shrink wherever the
circuit moves, the trip, release, onset and derating figures came out the same (otp at typical,
derate at slow, both on the extraction), and one otp run takes about 2 minutes. Every deck now
sets `optran 0 0 0 2u 20u 0`. Trying Newton first (`optran 1 ...`) was faster still but failed
at slow on a singular matrix at a dummy pnp's emitter and then in the transient fallback. The KLU
solver took 10 % off one otp run and was not adopted. ngspice holds each transient operating point
to at least 50 steps (the step is set to a fiftieth of the window), so a whole sign-off still
spends about 35 minutes of its 47 in the otp sweeps.

## A sign-off of 55 minutes: every DC point an operating point
CI took 55 minutes on 8 cores against its 30-minute aim, 35 of them in the otp sweeps. The
cause is not the circuit. signoff runs ngspice with `ngbehavior=hsa`, and in that mode a `.dc`
sweep solves every point with a full operating point (a deck of one resistor and one diode
showed it: one transient operating point per point with `hsa`, one in all without it). With
`optran 0 0 0 2u 20u 0` each point is thus a 20 us pseudo-transient of at least 50 steps. On the
otp deck at typical with the extracted core, alone on the machine, a point took about 0.25 s, and
a third of that was the temperature update of the models (the same deck swept over the LED
voltage instead). Newton first does not help. It starts each point from the junction guesses, not
from the previous point, so it would lose the comparator's state, and in a 21-point sweep of that
deck every point fell back to the transient anyway. A loose truncation tolerance (`trtol=1000`)
cut the iterations of a point in that sweep from 232 to 130, but full otp runs at the three
corners (extracted core, three at once) only by 5 % in time, and it was not adopted.

The fix is in the benches. The 60 mismatch samples of otp were full sweeps both ways although
their rows read only the trip. A sample now sweeps up from 85 C, below every release met at the
corners, and measure.py checks that its flag is still low there. A derate sample takes its room
current from one point at 27 C and its onset from a 75-110 C sweep, and measure.py checks that it
has not begun to derate at 75 C. On `signoff sim` at typical (extracted core) the trip, 130 C,
the spread, sigma 1.12 C, and the onsets, 87.5-93.5 C, came out as before. Transients that only
settle now cap their step at 100-200 ns instead of their 10-20 ns print step, which ngspice had
taken as the cap. `.ci/run` on a clean clone then took 24 and 21 minutes in two runs, and every
sample's trip and onset came out as in the full sweeps of the whole run before.

## The model's comparator offset read from O1 at half the supply
The first model bench took the comparator's decision from the core sweep with OK held low, where
O1 crossed half the supply (130.46 C at typical), and the model tripped at 130.5 C against the
whole circuit's 130.0 C. The cause: with OK high the decision snaps through the Ih steering long
before O1 is half-way, since a small rise of OTP already moves Ih towards the VON tap and lowers
the ladder top; O1 was only at 0.74 V at the whole circuit's trip. Fix: `benches/model/core.sp`
now also sweeps 110-150 C on a 0.2 C grid with OK high, and the offset is VP - V(IX) half-way
between the last point below the trip and the first above it. The model then tripped at 130.0 C
(`signoff sim`, model bench, typical, extracted core).

## Two sink sweeps ten times slower after a reset
The sink fit first changed range with `alterparam` and `reset`. The two 2 mA sweeps then took 50 s
each against 4 s for the 10 mA ones (model bench, typical). The cause was not pinned down: `reset`
re-reads the circuit, and whether the `optran` setting survives it was not checked. Fix: `alter`
the range and Iex sources instead; all four sweeps take 3-4 s.

## Model defaults from the plan's numbers tripped at 118.6 C
The model's first parameter defaults came from the plan's numbers (VBE3 0.52 V at 130 C, Rth
15.3 kohm). Its self-check tripped at 118.6 C, released at 91.9 C. The fit at typical gives VBE3
0.548 V at 130 C, and Rth 17.09 kohm: the heads' contacts and the poly's temperature coefficient
at 130 C add 12 %. Fix: the defaults are the typical corner's fit, rounded to four digits; the
self-check then trips at 129.9 C and releases at 100.1 C.

## OTP pulses and LED overshoot at power-up
The power-up bench (`benches/datasheet/powerup.sp`, `signoff sim` with the extracted core) showed OTP high two or three times about
2.7 us after the VDD ramp, even with IREF absent, and with IREF present before VDD an LED overshoot
of 25-33 % (typical) and 50-61 % (fast, 27 C). Before the core ran, DET had neither pull-down
(a copy of IS) nor pull-up (IREF/10), floated up with VDD and started the OK delay; with IREF
present it rose at once. OK then came high while VP overshot to 1.2 V as the core started, and the
comparator tripped. The overshoot was the error amplifier's: GATE, held low in shutdown, was released
onto a settled SET. Fix: a 4 IS copy against a weak always-on pull-up (NRUN) holds DET low until the
core's bias flows, and a PMOS holds the set chain's gates at VDD in shutdown, so that on enable SET
ramps over 2-3 us. OTP now stays below 0.13 V in all three orders at typical, slow and fast (27 C),
and the overshoot is below 0.001 %; the LED current settles 1.1-3.4 us later than before.

## The OK delay was 1.0-2.3 us, not 2-8 us
The sink's comment and the README gave the OK delay as 2-8 us. A probe deck (IREF stepping in
20 us after VDD, 10 mA range, `signoff sim` with the extracted core) measured DET to OK at 1.33,
1.51 and 1.74 us at typical, 2.06-2.26 us at slow and 0.95-1.42 us at fast, over -40, 27 and 150 C.
The delay only has to outlast the settling of Ix and of the comparator's own decision, and the
iref_late and iref_gap rows hold with it at every corner. Fix: the comment and the README now give
what was measured; the circuit is unchanged.

## Datasheet runs that emptied one another
The first `make datasheet-runs` gave each corner one `--out` folder for all four benches. signoff
empties the `--out` folder before each run, so only the last bench of each corner (powerup) kept
its records, and the characteristics generator stopped on the missing ledv folders. Fix: one
`--out` folder a corner and a bench (`build/signoff/datasheet.CORNER.BENCH`); all twelve runs then
kept their records.

## Ix of 1 uA over-compensated the res corners
With Ix taken out of the ladder top, the first cut used 1 uA (two IREF units). Ix Rth then moved
against VBE3 by more than VBE3 moves with the res corner, and the trip turned over: 126.0 C at slow
and 131.6 C at fast against 129.2 C typical (cleared-state crossing of VP and the ladder top,
schematic, `dc temp` with the latch held clear). At 126 C, where the supply-step row sits, the slow
corner was already tripped. Fix: Ix is 0.5 uA (one unit) and Ron is three units, Rth eight; the
same estimate gives 129.0, 130.7 and 132.0 C, and the otp bench reads 131 C at typical.

## A slow power-up read cool at 140 C
With EN waiting for OK, a 200 us VDD ramp at 140 C still lit the LED at 4.7 mA from 135 us on
(VDD 1.22-1.35 V, typical, schematic), then tripped at 1.44 V. The comparator had VP on the diode
side of its pair: below about 1.4 V the load diode leaves the side with the higher gate no drain
headroom, and O1 read "cool" however hot the die was. Fix: the ladder top drives the diode side and
VP the output side, and O1 low is now the trip, so a starved pair reads "hot" on either side. The
same ramp now trips when OK rises at VDD 1.18 V and the LED stays below 0.6 uA at every corner.

## An OK delay from one PMOS at full VDS
The OK delay's charging current came first from one lvt PMOS, W 1, L 20, on the gate of the
IREF/10 diode. Its drain sees nearly VDD where the diode unit's bottom device sits at a fraction of
a volt, so it gave about 0.6 uA, not the 0.25 uA intended, and OK rose 4 us after DET. Fix: two such
devices in series into four MOS capacitors (3.6 pF); OK now rises 9.1-11.6 us after DET at the three corners (27 C, extracted core).

## First point of a second DC sweep taken before OK
The model bench's whole-circuit sweep read 2.67 mA at 110.5 C between 6.16 and 6.01 mA, and
isink_err_pct came out at 34 % (typical, schematic). Each `dc` starts from a fresh operating
point, which under `optran` is a power-up of the window's length. With OK 12 us after the core
runs and the LED's soft start after it, 20 us was too short at that first point. Fix: every deck
sets `optran 0 0 0 2u 40u 0`. The otp bench took 80 s against 78 s with the 20 us window (typical,
schematic, alone), since ngspice takes 50 steps a window either way; model_sink then reads 0.26 %.

## Contact heads in the drawn comparator's netlist
The ladder's contact heads were written into otp_cmp.spice as the kit's contact resistor (mrcp1),
as sink.spice carries them. LVS of the drawn cell then failed: the layout has no such device, and
netgen reported the nets between each head and its unit as unmatched. A capacitance extraction
carries no head resistance either. Magic's resistance extraction (parasitics "rc") does carry the
contacts, about 19 ohm an end on this ladder, but on the old drawing it also put 2.25 kohm between
the IX port and the ladder's end, which was not pinned down, so it was not adopted. The heads stay
out of the netlist and are listed in signoff/pending.

## OK stuck high no longer caught where it was
The planted fault ok_stuck_high (OK always high) had been caught by iref_late. With the ladder that
errs the safe way, a late IREF no longer trips the comparator, and with the fault the iref_late,
trip_hold and powerup_hot rows all held, as did the supply step at 126 C, at every corner. The fault
does show at 128 C, 1 C under the slow corner's trip: the step then latches a trip at slow
(schematic). The supply-step rows now also run at 128 C, and the fault targets supply_step_clear.

## A run label that ran CI
`make datasheet-table RUN=...` with a label holding backquotes (the name of `.ci/run`) started a
whole `.ci/run` in the work tree, because the Makefile passed RUN to the shell in double quotes;
it was stopped and the sign-off run's records were copied back. The plots and table recipes now
quote RUN in single quotes.

## No model for an L 40 nfet
The trim DAC's units were first drawn W 1 L 40 for 40 um2 in moderate inversion. ngspice stopped
with "could not find a valid modelname": the kit's continuous nfet_01v8 models end at L 20.2 um.
The units are W 2 L 20 (40 um2, about 2 % sigma a unit), and the half LSB is two of them in series.

## A DAC node named like the comparator's
The comparator tripped at 79 C and released at 47 C in the block bench (typical), 51 C early. The
DAC's bit-1 drain was named D1, the net of the comparator's PMOS diode, so bit 1's units and
switches loaded that diode. The DAC nodes are DA0-DA4. The same first cut also left the 8-unit
diode on a net of its own, not the ITR port, so the DAC took no current at all.

## Leaving trim mode cleared a trip in the band
trim_exit (typical, 120 C, 10 mA) first read 4.7 mA and OTP low after trim mode was left. In trim
mode Ih follows the trim latch, which the search clears, so the ladder top stood high. The state
latch became transparent the moment TM fell, while the comparator still read that threshold, and
cleared the restored trip before the restored steering had moved Ih back. The latch now stays
frozen after trim mode (TMR), and the sink's enable waits for that hold (TMH) and then its usual
0.6-0.8 us, so the restored state reaches OTP before the output may conduct. OTP then stays high and
the LED at 0.04 uA. The hold was first one weak PMOS (W 0.42 L 8) into 0.2 pF, which we expected to
give 1-2 us; measured, it was 0.06-0.15 us (three corners at -40, 27 and 150 C). Two W 0.42 L 20
devices in series into 0.45 pF give 0.54-1.68 us.

## The trim search's sweeps fell back on gmin stepping
With the trim bench's first deck, each point of the sweeps after the search took about 3 s and the
log filled with gmin and source stepping (typical, schematic). `reset`, which the bench uses to
apply each `alterparam` and keep the sample's mismatch, also drops the `optran` setting, so every
point was a Newton solution from scratch. The deck sets `optran` again after each `reset`, and a
point takes about 0.15 s.

## Two trimmed samples tripped at 125 C
In the trim bench's first run of the 30 slow samples, samples 18 and 21 read OTP high from the first
point of their 125-136 C sweep (1.62 V, schematic), although their trip lay near 130 C. That first
point is a power-up with VDD stepped on. The state latch's two nodes start equal, so mismatch picks
its first state, and a latch that powered up set inside the hysteresis band stayed set once OK rose
unless the RST pulse came after it. With a 10 ns step in a fine transient RST did clear it 0.5 us
later, but OTP pulsed high meanwhile. A 30 fF MOS capacitor from QB to VDD and one from Q to VSS now
bias the latch to power up cleared, and both samples started low. The next run had sample 29 set
at 125 C instead, while a 10 ns supply step in a fine transient at 125 C ended clear in sample 18
(without the caps, after the OTP pulse) and in sample 29 (with them). The transient operating point takes 2 us steps, too coarse for the RST pulse. The caps stay,
and every rising sweep of the trim bench now starts below the release (95 C for the samples), so
its first point cannot start inside the band.

## Two tap rows in one VSS rail
The redrawn otp_cmp puts the trim tier's NMOS row on the VSS rail that already holds the logic
tier's mirrored NMOS row, so both rows' p-taps lie in the rail, 0.3 um apart (diff/tap spacing is
0.27 um). KLayout's deck still reported 38 psdm.1 errors along the rail: each tap's psdm reaches
0.125 um beyond it, which left 0.05 um between the two rows' implants against the 0.38 um rule.
Fix: one psdm strip covers both tap rows along the whole rail.

## OK stuck high no longer caught by a supply step
With the trim DAC, the planted fault ok_stuck_high passed supply_step_clear at every corner
(extracted core): the latch's power-up bias and the hold after trim mode, which also holds the
first microsecond after power-up, left it clear through the step at 128 C. On the schematic
iref_late caught it, but only because the reference run's operating point came up tripped, and on
the extracted core (clean-clone run of a3d53b9) it did not, so that was no catch. The state's
freeze matters where an IREF gap moves the threshold: the missing Ix lifts the release level by
about 4 C, so a trip held at 103 C, just above the release, is cleared by a gap unless the latch
holds. On the schematic the design held at 103 C at every corner and the fault cleared it at every
corner (OTP low, LED at 6.7-7.7 mA), so the fault targets a new row at 103 C, gap_hold_low_trip.

## An IREF gap clears a trip held just above the release
On the extracted core the 103 C rows (gap_hold_low_off, _trip) failed at typical: OTP fell during
the 10 us IREF gap and the LED came back on at 7.27 mA (clean-clone runs of 5d7fa77 and b49dbab;
fast failed too before the trim logic). We had supposed that OK fell too late, once half of Ix was
gone. A probe of the typical run with the latch's nodes saved showed otherwise: OK fell at
41.39 us, 1.4 us into the gap, and the state latch flipped at 43.78 us, with OK at 0 V and both its
stacks off, inside one 81 ns step on the decision's falling edge (Q from 1.80 V to 0.04 V in that
step). The cause is the bench's 200 ns maximum time step, not the circuit: within one implicit step
much longer than the latch's regeneration time both states satisfy the step's equations, and the
solver can land in the other one. Which step lands on the edge depends on the run's history, so a
step that holds at 103 C can flip 0.5 C away. At typical, 100 ns flipped at 102.5 C and 105 C and
50 ns at 105 C; at fast, 50 ns flipped at 103.5 C and 104.5 C. With 20 ns and 10 ns the latch held
at every temperature tried (typical 101.5-106 C, slow 100-104 C, fast 103.5-107 C). A smaller
charge tolerance (chgtol 1e-16) at 200 ns held at 103 C but still flipped at 102.5 C. trim_exit
showed the same at the end of the hold after trim mode: at 200 ns the trip was cleared at 115 C
(typical, 5.46 mA), and at 50 ns Q fell and came back within one step at 115 C and 128 C.

Fix: every bench whose rows read a latched state now runs at a maximum step at which its figures
stay the same when the step is halved, at the rows' temperatures and, for trip_hold and trim_exit,
at the temperatures around them. trip_hold and trim_exit run at 20 ns, powerup_hot at 100 ns; the
study is in doc/datasheet.md (Time-step study). With it the four gap_hold rows are met at the three
corners (0.0072-0.0073 uA at 103 C and 0.030-0.031 uA at 120 C, OTP high; `signoff sim` of
028e05e), and the planted fault ok_stuck_high clears the trip at 103 C at every corner (OTP low,
LED at 6.7-7.7 mA), so gap_hold_low_trip catches it again.

## The trim logic's flops stayed unknown in the whole circuit
In the first transient with the logic in d_cosim the trim register stayed unknown, and the
bridges showed it as 00000. RUN, the logic's reset, is low from time zero, and Icarus resets a
flop only on an edge of the reset, so no reset ever happened. Fix: the benches pulse the reset
input high for the first 10 ns (benches/trimlogic.inc, and the Icarus self-check likewise), so
it gets a falling edge while RUN is still low. The RTL keeps its plain asynchronous reset.

## Icarus reads $isunknown of a concatenation as 1
The first reset test failed every check with every output known: Icarus 13 returns 1 for
`$isunknown({a, b})` even when both are known. Fix: the benches test a reduction XOR of the
outputs against X instead, which is X exactly when some bit is X or Z.

## A second transient with the logic ran without it
The first trim_gap deck ran the clean search and the search with the gap as two transients in
one ngspice session. The second one printed "This VVP simulation has already run and can not be
reused", and its outputs stayed at 0, so TDONE read low and the row passed with nothing judged.
Fix: trim_gap is a command bench (`benches/trim.py gap`) that runs each search in an ngspice
run of its own.

## The load bench's slow bits did not slow down
The first trim_load deck slowed the DAC bits with the DAC bridges' t_rise and t_fall, and the
code still changed at once: this ngspice honours neither on a dac_bridge. A d_buffer's delay
does work, so the falling bits now go through one (code_delay). The first version also delayed
the wrong bits: it passed the code through 00000, which raises the threshold here, because the
DAC's units sink Ix from the ladder top. A load from 10000 to 01111 is dangerous where it passes
through 11111, the lowest threshold, so the falling bits are the late ones. At 125 C with the
hold-off the LED moves 2.9-3.3 % (the 1 us at 11111 moves the derating knee); without its
capacitor the hold-off ends some ns after the load and the part trips at the slow corner. At
typical and fast the threshold at 11111 stays just above VP at 125 C (their untrimmed trips are
131.5 C and 133 C), so there the load is harmless even with no hold-off.

## The trim bench stalled at the fast corner
The first trim bench with the logic ran the search and then the found code's sweeps in one
ngspice session, with the spent d_cosim still in the circuit (after a `reset` it prints "This
VVP simulation has already run"). In the clean-clone run of 8dce058 the fast corner's falling
sweep never left the transient operating point of its first point, at 140 C, and the bench timed
out after 30 minutes; typical, slow and every sample passed. Fix: the search and the sweeps are
two ngspice runs, the sweeps with no logic in the circuit (benches/harness.inc), which took 3.9
minutes at the fast corner. A mismatch sample keeps its draw across the two runs because both
have the same header and the same instance order: in slow sample 3, VP at 130 C read 0.743900 V
in both harnesses (operating point, trim mode off, code 10000), and over the 30 samples the
codes the logic found follow the untrimmed trips of the otp bench.

## Power-up benches spent minutes on an operating point at VDD = 0
In the clean-clone run of b50ef6f the power-up runs at 140 C took 5-6 minutes each at typical and
fast (11-18 s at slow), and the trim search at the fast corner 3 minutes against half a minute at
the others: almost all of it the operating point at time zero, with VDD at 0 V, which ngspice
solved through gmin and source stepping. Fix: those transients start with uic, every node at 0 V
with VDD, which is the unpowered state the operating point stood for. powerup_hot at typical then
takes 17 s and reads 0.25 uA (0.27 uA before), and the planted fault enable_before_ok still reads
2.8 mA.

## The class-AB stage alone did not hold the current through an LED-pin step
With err_amp's class-AB output stage and no other change, the output device's current peaked at
1.36 times the set current (2 mA) and 1.33 times (10 mA) on the rising LED-pin step (`signoff sim`
of pin_step at typical, extracted core, 1 ns step). Two paths add up there. The output device
(nfet_g5v0d10v5, L 0.5) has a large DIBL: at a held gate of 1.145 V with 18 ohm under its source,
its current rises from 10.8 mA to 13.0 mA as its drain goes from 1.0 V to 3.6 V (a DC run of the
device alone, typical), so even a perfectly held gate leaves about 1.3 times; the loop, with a
1 MHz crossover, cannot lower the gate by the 63 mV needed within a 100 ns edge. And its 1.2 pF
drain-gate capacitance puts 31 uA into the gate during the edge, which the stage answers only
after its NMOS side's gate X has risen by about nVT ln(31 uA / its idle current): the gate rose
70 mV. A capacitor from the LED pin to X (30, 60 and 100 fF, typical, 10 mA) lowered the rising
peak to 1.28, 1.24 and 1.21 times but raised the falling one to 1.21, 1.37 and 1.60 times, since
it acts after the drain-gate kick and its size follows neither path. Fix: a cascode of the same
size with its gate on VDD holds the output device's drain near VDD less its VGS, so the pin step
reaches neither path; the peak is 1.02-1.05 times at typical and slow and 1.04-1.12 times at fast,
27 C (`signoff sim` of pin_step, extracted core), and sink_corners and sink_flat at slow
(1.62 V, -40 C, LED 1.0 V) hold: there the output device's drain sits at 0.48 V and its gate at
1.31 V (10 mA, -40 C, `signoff sim` of sink with the two voltages saved). The cascode's
source and the output device's drain add their junctions to the LED pin's leakage when off: at
fast, 150 C, iref_off and shutdown_off read 0.65 uA (limit 1 uA and 10 uA) against 0.34 uA before
(clean-clone runs of 6824988 and b49dbab). Drawn as one stack of fingers, the two devices would
share that diffusion and halve it; the netlist carries both areas.

## The class-AB control current starved when hot
With every device of the class-AB stage lvt, `make crossings` read 10.62 mA and 2.13 mA at the
crossing ff, 1.62 V, 150 C (the class-A stage read 9.95 mA there): err_amp had a 12.7 mV offset.
The control current source xpca sits across the output PMOS's VSG, which at idle was only 0.13 V
at ff and 150 C, so xpca left saturation and gave 0.29 uA into A against the 0.5 uA that its twin
put into the load diode; the difference reached the pair. Regular-VT output PMOS devices (and
their replica) put A one regular VSG under VDD, but then X, one lvt VGS of the W/L 10 NMOS side
over VSS, sat at 0.35 V, where the load mirror (L 16, strong inversion) was barely saturated, and
the crossing read 9.66 mA. Making both sides regular-VT left the floating pair 22 mV at slow,
-40 C (its stacks do not fit in 1.62 V), with 1.1 uA in the output pair. Fix: regular-VT PMOS side,
lvt NMOS side of W/L 2 (w 2, l 1), which lifts X, and xpen at L 0.5 for less leakage into A: the
crossing reads 9.83 mA and 1.97 mA, the error loop keeps 63 deg at ss, -40 C, low resistors, and
the NMOS side still gives 0.39 mA at fast. W/L 0.5 (w 1, l 2) read 9.90 mA but only 0.1 mA in and
50 deg. The cost is a larger systematic offset than the class-A stage's: in the clean-clone run of 6824988
sink_typical reads 0.79 % and 0.95 % (against 0.27 % and 0.43 % in that of b49dbab), the worst of
the 60 sink_mismatch samples 3.02 % (1.57 %) and restart_final 1.63 % at fast (0.64 %), all inside
their limits. X still sits a few hundred millivolts under the load diode, whose L 16 devices carry
1.5 uA and see that difference in VDS; a load that keeps its VDS equal is the next mend.

## Supply ripple reaches the LED current through the class-AB stage
The datasheet's ripple bench (0.1 V p-p on VDD, 10 mA) on the circuit of 6824988 reads 5.6 % p-p of
the LED current at 1 MHz at typical, against 1.5 % with the class-A stage (a3d53b9; 11.4 % and
2.6 % at slow; `make datasheet-runs` on both circuits). Two paths: the cascode's gate on VDD moves the output device's drain with the
ripple, and the class-AB stage's PMOS gate A is held by its floating control from X, so at high
frequency it stays put against VSS while VDD moves, and the PMOS side's current follows VSG; the
class-A stage's PMOS current source had its gate on a diode to VDD. Tried (`signoff sim` of the
ripple bench, typical, 10 mA): VDD through 214 kohm into 20 pF on the cascode's gate, 4.4 %
(pin_step_peak rose to 1.09 and 1.13 times at typical and fast); with 1 pF from A to VDD as well,
2.6 % at typical and 4.6 % at slow, but error_loop_pm fell from 65.4 to 55.8 deg at fast. Neither
is in the circuit: the control needs A referenced to VDD at high frequency without slowing the PMOS
side, which is the next mend of err_amp, due with the DIM work that changes it. The row stands in
signoff/pending as supply_ripple; no row of the specification reads the ripple.

## A slow VDD ramp powered the part up shut down between the release and the trip
OK rose a fixed 9-12 us after DET and RUN, which come at about 0.9 V, so on a ramp of 200 us or
slower it rose at VDD 1.0-1.24 V. Near 1.0 V VP was far from settled and the comparator read
cool (at 140 C a 1 ms ramp lit the LED at 4.1-7.3 mA for tens of microseconds); from about 1.1 V
its pair had no headroom and read hot, the latch set, Ih moved to VON, and between the release and
the trip that state held once VDD was up (typical, 110 C, 1 ms ramp: 0.04 uA and OTP high, against
6.1 mA after a 10 us ramp). The benches ramped VDD slowly only at 140 C, where a hot first
decision is right. Fix: an under-voltage lockout in OK's condition (`cells/uvlo.spice`). What was
tried on the way, each by `signoff sim` or a scratch copy of a bench's run folder on the working
tree:
- The comparator's own need, read from slow ramps with OK held low: it reads a die 1.5 C under
  its trip as hot up to 1.47 V (typical, 130 C), 5 C under up to 1.41 V, and VP settles by
  1.16-1.35 V. So the lockout must release between about 1.42 V hot and 1.62 V, the lowest supply.
- A bandgap comparison alone (two pnp branches from VDD, VBE1 + (R1/R3) dVBE, 1:24): safe at any
  supply, but its current ratio moves only about 10 % a volt, so the mismatch of its resistor units
  (res_generic_po, 1.2 % a unit of 100 um2) gave 26 mV sigma (30 samples at fast, 150 C) and a
  worst sample at 1.59 V; four times the area for half of that was out of proportion.
- VDD against the core (VA + 1.35 VP, through Rs and IS copies) reads VDD one to one and gave
  11-12 mV sigma, but it released at 1.0 V hot and 1.14-1.16 V at 27 C while the core was only
  partly started (powerup_ramp deck with the guard removed). The lockout now takes both: this
  level sets the threshold, and the bandgap comparison at about 1.3 V guards the part-started range.
- Regular-VT L 4 PMOS loads need about 1.1 V of VSG at -40 C and starved the comparators, which
  then read "good" through an undriven inverter: the loads and the first inverters' PMOS are lvt.
- A hysteresis resistor of 2 units in a bandgap branch (5 %) gave 190 mV of hysteresis; in the
  level, 0.6 of an Rs unit behind a W 1, L 0.5 switch gave 8 mV, and 19-32 mV with a W 4 switch.
- An nfet_01v8 of W 0.42, L 20 (a pull-down on a comparator's output) made every bench fail at the
  slow corner with NaN at the first time point (singular matrix reported at the core's pnps); it
  was removed, as DET holds OK low whenever the core, and with it the comparators' tails, is off.
- Costs: 9.8 uA of supply (iq 72.4 uA at typical against 62.6 uA), 0.2 pF on VA (clamp_loop_pm
  53.8 deg and more at three corners), and a VDD under about 1.4-1.54 V now turns the LED off.
- The LED still overshoots when the output is enabled at the lockout's threshold at ff, -40 C,
  1.62 V, LED pin 3.6 V, on a 1 ms ramp: 12.9 % (11.16 mA against 9.89 mA, enabled at 1.415 V),
  against 15.5 % at 1.26 V before and none after a 10 us ramp. With 1 pF more on ISUB (a slower
  soft start) 11.1 %; with the threshold raised to 1.48 V, 5.1 %: the error amplifier winds up from
  the gate parked at 0 V when its headroom is small, as F2 of the design review found for DIM.
  It stands in signoff/pending as powerup_lowvdd_overshoot.

## iref_ramp started with the latch set once the lockout was in
The clean-clone run of cdcece5 failed iref_ramp_settled and iref_ramp_clear at fast, 124 C: the
ramp run began from an operating point with IREF absent, so OK was low and the state latch held
what that solution gave it, and at 124 C (inside the hysteresis band) it may be either state. The
bench took the operating point for a power-up, which the latch's bias caps bring up cleared; with
the lockout's devices in the circuit, ngspice's direct Newton solution converged there with the
latch set (OTP 1.98 V from time zero). Skipping the direct solution (optran noopiter 1) cleared it
at fast but failed the transient operating point at typical, 135 C, and iref_late at slow, 120 C,
read 99.999 % with it (signoff sim on the working tree). Fix: the ramp run is a power-up from every
node at 0 V (uic), VDD in 10 us with IREF absent, then IREF over 20-120 us: the four iref_ramp rows
met at the three corners (signoff sim), and at typical and fast the 124 C figures were the same at a
100 ns step.

## The state latch flipped set at the lockout's edge with OK low
The clean-clone run of 701cdc2 (powerup_ramp at a 100 ns step) failed powerup_ramp_cool_otp at
fast, 27 C: OTP rose at VDD 1.455 V, in the step in which UVG rose, with OK still low, and cleared
7.9 us later when OK rose and the comparator read cool. At a 200 ns step the same flip had shown
at slow, 1.62 V, 120 C (a scratch deck, no row there), where the comparator's hysteresis then
held it, and not at 100, 50 or 20 ns; at fast, 27 C it had not shown at 200 ns. Neither the set
nor the clear path of the latch conducts with OK low, so something couples UVG's edge (or the
supervisor's OKB edge that follows it) into the weakly kept latch, or the step hides a fast event;
not found then. Between the release and the trip such a flip would power the part up shut down,
so the row stood in signoff/pending with its figure. The flip depends
on the step pattern: a scratch deck of the powerup_slow surroundings at fast, 27 C (one transient,
not the bench's reference run first) shows none at 100 ns or 50 ns.

The clean-clone run of 4ce2444 (the hold-off's precharge switch at L 0.5) read 0 us at all three
corners. A scratch copy of that run's fast, 27 C folder with only xlcp put back at L 0.15 gave
7.87 us again at 100 ns and 0 us at 50 ns: in the step in which UVG jumped from 3 mV to 1.45 V, Q
went from 0 to 1.2 V with OK, DEC and the set stack's nodes low, and at half the step it held. So
the flip was the step landing the weakly kept latch in its other state, as the tool notes describe,
not a path in the circuit; which step pattern meets UVG's edge changes with any change to the
netlist. On 4ce2444 all nine powerup_ramp runs give the same figures at 100 and 50 ns, so the row
is met and left signoff/pending.

## The trim-load hold-off never ended when powered up hot at fast, high resistors, 1.98 V
Powered up at 145 C or hotter with fast transistors, high resistors and capacitors and 1.98 V
(10 us ramp, IREF present), the part came up lit: 1.98 mA at 145 C and 1.41 mA at 150 C with OTP
low (`signoff/nentsd_crossing.toml`, powerup_hot, on the circuit of 21c8f1d). The comparator read
hot, but LDA stayed low and held off the state latch's set. LDC, which rests at 0 V outside a load,
sat at 0.89 V at 150 C: the precharge switch xlcp (PMOS W 4, L 0.15, off) leaked 256 nA into it,
as much as the half IS unit that discharges it could sink (255 nA there). At minimum length that
PMOS leaks 1.3 uA at ff, 150 C and 1.98 V with its drain at 0 V, 0.43 uA at fs and 0.18 uA at tt
(DC runs of the device alone); at L 0.5 it leaks 0.2 nA at every one of them, junction leakage
mostly. A part heated from below still tripped, because there the hold-off had ended before the
leakage grew. The supervisor's block bench showed the same at the new crossing: LDA never rose
after the TL pulse. At the 1.62 V hot crossing the leakage had already stretched the hold-off to
5.6 us, and at the sign-off corners at 125 C it had lengthened the fast corner's to 3.38 us.
Fix: xlcp at L 0.5 (W 4 still precharges 0.9 pF in tens of ns at ss, -40 C). LDC now rests at
0.1 mV at 150 C at that crossing, the rows powerup_hot_peak/_trip at 145 and 150 C and
supervisor_holdoff hold in that configuration, and the hold-off is 2.8-2.9 us at 125 C at the
sign-off corners (trim_load, signoff sim) and 2.9-4.0 us at the five crossings (blk_supervisor).
The planted fault holdoff_precharge_leaky puts L 0.15 back.
