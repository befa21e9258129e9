# The drawn core

The PTAT generator, its clamp and the comparator are drawn by one klayout.db script each,
`layout/ptat.py`, `layout/clamp_amp.py` and `layout/otp_cmp.py`, on the shared shapes of
`layout/shapes.py` (`make layout` writes build/gds/ptat.gds, clamp_amp.gds and otp_cmp.gds). They
draw their own MOS, poly-resistor and MIM geometry and place the kit's fixed pnp_05v5_W3p40L3p40
cell. `signoff/nentsd_core.toml` holds the three cells to zero DRC errors in
the kit's KLayout deck and in Magic's full rules, an LVS match and one row on each cell alone;
`signoff/nentsd.toml` gives them their layout key, so every whole-circuit row simulates their
capacitance extraction. The pictures below are made from the GDS by `scripts/layout_png.py`.

| cell | size (um) | area (um2) | devices |
|---|---|---|---|
| ptat | 256.8 x 136.4 | 35012 | 25 pnp in a 7 x 7 array with dummies, 23 poly units, 27 PMOS units in a 5 x 11 array with dummy rows and ends, start-up leg |
| clamp_amp | 113.1 x 58.0 | 6561 | 33 devices, MIM and MOS caps, six high_po units |
| otp_cmp | 322.1 x 97.9 | 31528 | Q3, eleven poly units, 124 MOS (41 of them the trim DAC's units) and their dummies |

## The comparator's floorplan

The lower part of otp_cmp is the first cut's. The device block at the left holds the analog tier
(pair, loads, Ih steering) and the logic tier (decision, state latch, OTP buffer), the ladder lies
to its right and Q3 beyond the ladder's far end, under a VSS rail that runs the whole width.

Above the rail, the trim tier (84 um wide) sits at the left and the DAC array (237 x 29 um) at the
right. The trim tier's NMOS row has its taps in the rail beside the logic tier's. It holds the trim
latch, the AOI22 that drives OTPB, the trim-mode hold with its MOS capacitor, the state latch's
power-up capacitor on Q (the one on QB sits in the logic tier's PMOS row), and then for each bit
the local inverter and the two switches. Over its m3 band come the PMOS band, the mirrored PMOS
row, one VDD strip, and a second PMOS row for the hold's two 0.42/20 devices. The VDD strip
reaches the block's VDD strip on m4.

The DAC's bottom row stands at the trim row's height, and its seven tracks (DA0-DA4, ITR, DH) are
the bus that runs left to the switches over the trim tier's NMOS row. The other four rows keep
their tracks inside the row, and m4 over the left dummies joins each DAC net to its bus track (HM
runs only between rows 1 and 3). The switches' IX goes down on m4 to the analog tier's IXH track,
so the DAC's current enters the ladder top through the same 2 x 2 via as Ih and never through the
comparator's gate tap.

| port | label |
|---|---|
| VP, IT, IPH | m3, left edge of the analog tier |
| OK, RST, OTP, LDA | m3, left edge of the logic tier |
| TM, TCLR, TMH | m3, left edge of the trim tier |
| TD0-TD4 | m3, each bit's track over its switches |
| ITR | m3, the bus track at the DAC's left end |
| IX, VON | m2, the ladder top's pad and the VON column |
| VDD, VSS | m1, the block's VDD strip and the VSS spine |

## Sign-off of the cells

One whole `signoff run signoff/nentsd_core.toml` (in the clean-clone `.ci/run` of b49dbab, with the
trim-load hold-off LDA, the set stack's fourth NMOS xns4, in otp_cmp) gives zero DRC errors in the
kit's KLayout deck and in Magic's full rules for all three cells, an LVS match for each (136
devices and 20 ports for otp_cmp), and these rows on the extracted cells alone (benches in
benches/core/, where LDA is tied to VDD):

| row | limit | typical | slow | fast |
|---|---|---|---|---|
| ptat_cell_vp: VP at the core's balance against (20/3) (kT/q) ln 24 | 0.95-1.05 | 1.0173 | 1.0258 | 1.0122 |
| clamp_cell_gain: open-loop gain at 10 Hz | >= 60 dB | 79.1 dB | 78.7 dB | 71.4 dB |
| otp_cmp_hyst: trip less release of VP at 130 C | 60-110 mV | 82.0 mV | 95.0 mV | 72.0 mV |

The planted layout fault `q2_emitter_open` (a patch to layout/ptat.py that leaves one Q2 emitter
without its via stack) fails LVS of ptat, as it must (same run). In the whole circuit the
extracted core gives the figures in the README; in the same run the start-up at slow, -40 C,
1.62 V took 11.1 us on the extraction against 9.3 us on the first cut's schematic.

## Matching

- ptat: Q1 sits in the centre of a 5 x 5 array of pnp units with the 24 Q2 units round it, and
  a ring of 24 dummy units (emitter on base, VSS) outside. Neighbours share their collector rings
  at a 6.44 um pitch. The 24 Q2 emitters are joined on a metal 2 grid.
- ptat: R1 and Rp are one row of 23 generic_po units (w 1.7, l 237) with a dummy strip at each
  end. R1 takes positions 5, 11 and 17, so its centroid falls on Rp's: the distance between the
  two centroids as drawn is 0.000 um. The units are equal and aligned, so a linear sheet gradient
  in either direction cancels in Rp/R1. For comparison, the same 1 % per 100 um gradient between
  two arrays 100 um apart would move VP by 1 % and the trip by about 2 C.
- ptat: the core PMOS pair (VA, VB), the VP copy and the hysteresis and ladder copies (IPH, IPL)
  are 17 units of 8/11 placed point-symmetric about a central IPH unit, so the five groups share
  one centroid; the ten bias copies are mirrored pairs round them. Every row ends in a dummy, and a
  dummy row lies above and below the array, so every matched unit has at least 11.4 um of n-well
  beyond its diffusion.
- ptat: every end of every R1 and Rp unit leaves through its own two-by-two via1 to metal 2, so
  each unit has 8 cuts on its path, and the joints into the channel are two-by-two too.
- clamp_amp: the input pair is eight 25/2 units in rows ABBA over BAAB, the load mirror a 2 x 2
  common centroid, the bias row symmetric about the tail.
- otp_cmp: the analog tier holds the input pair between lvt dummies and, mirrored above it, the
  loads between PMOS dummies in one n-well with the steering pair. The decision, latch and buffer
  gates sit in a tier of their own above it. The ladder (Ron 3 and Rth 8 units of w 4, l 254, a
  dummy at each end) ends at the pair: the comparator's gate taps the top unit's own head, and the
  currents enter beside it through a separate via. Each unit end has a two-by-two via, 8 cuts a
  unit. Q3 sits at the ladder's far end; its return runs about 300 um of metal 1 to the VSS rail,
  about 0.2 mV at its current, which the capacitance extraction does not carry.
- otp_cmp: the trim DAC is one array of 2/20 units, five rows of nine between end dummies, and
  every dummy has its gate, drain and source on its tap (VSS). In the assignment below, row 4 is
  at the top, k is a unit of bit k, D one of the diode's, H and h the half unit's xdh1 and xdh2,
  and X a spare dummy.

  ```
  row 4   X 4 D 3 4 3 D 4 X
  row 3   4 3 4 D 1 2 4 h 4
  row 2   4 3 D 2 0 2 D 3 4
  row 1   4 H 4 2 1 D 4 3 4
  row 0   X 4 D 3 4 3 D 4 X
  ```

  Bit 0 takes the centre, and rows 3 and 4 are rows 1 and 0 turned through 180 degrees, so every
  bit, the diode and the half unit are point-symmetric about it. Their centroids as drawn coincide
  to 0.000 um, and a linear gradient in either direction cancels in each bit's ratio to the
  diode. The spare dummies take the corners, where the edge effects are largest. Every unit has
  its own drain riser and gate riser, and only xdh1 has a source riser as well (HM).

Each script prints every matched group's distance to the nearest n-well edge and, for resistor
strings, the via cuts on each unit's path; `tests/test_layout.py` reads that printout and wants at
least 3 um of well margin for every matched MOS group and equal counts of at least 8 cuts. It also
checks that every group in the DAC's assignment has its centroid at the array's centre, and that
each drawn top cell labels exactly its schematic subcircuit's ports, once each. The printout
reads:

```
matched ptat VA: well 11.40 um
matched ptat VB: well 11.40 um
matched ptat VP: well 11.40 um
matched ptat IPH: well 11.40 um
matched ptat IPL: well 11.40 um
matched ptat R1: well 18.90 um vias 8 8 8
matched ptat Rp: well 7.40 um vias 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8
matched otp_cmp pair: well 8.10 um
matched otp_cmp loads: well 5.98 um
matched otp_cmp steering: well 3.20 um
matched otp_cmp Ron: well 2.67 um vias 8 8 8
matched otp_cmp Rth: well 1.30 um vias 8 8 8 8 8 8 8 8
matched otp_cmp diode: well 34.47 um
matched otp_cmp bit0: well 79.20 um
matched otp_cmp bit1: well 78.02 um
matched otp_cmp bit2: well 58.44 um
matched otp_cmp bit3: well 17.52 um
matched otp_cmp bit4: well 12.52 um
matched otp_cmp half: well 27.41 um
```

The resistors' distances are to neighbouring wells and are printed for information only. The
DAC's nearest wells are the trim tier's n-well at the left and Q3's below the array's right end.

## Contact heads

Each unit end carries one column of poly contacts across its width: 5 at w 1.7 (R1, Rp, and
Rdeg in the schematic derate block) and 11 at w 4 (Ron, Rth), counted in the GDS. At the kit's
145 ohm a contact (rcp1, typical) the heads are 58 ohm of a 6.95 kohm unit (0.8 %) and 26 ohm of a
3.06 kohm unit (0.9 %). R1, Rp and Rdeg share their unit, so their heads cancel in VP and Iex.
The capacitance-only extraction carries no head resistance, which is why the units are long. The
ladder's heads cannot be written into otp_cmp.spice either, because LVS of the drawn cell refuses a
device that the layout does not have; they move the trip about +0.6 C and stand in signoff/pending.
