# The drawn core

The PTAT generator, its clamp and the comparator are drawn by one klayout.db script,
`layout/core.py` (`make layout` writes build/gds/ptat.gds, clamp_amp.gds and otp_cmp.gds). It
draws its own MOS, poly-resistor and MIM geometry and places the kit's fixed
pnp_05v5_W3p40L3p40 cell. `signoff/nentsd_core.toml` holds the three cells to zero DRC errors in
the kit's KLayout deck and in Magic's full rules, an LVS match and one row on each cell alone;
`signoff/nentsd.toml` gives them their layout key, so every whole-circuit row simulates their
capacitance extraction. The pictures below are made from the GDS by `scripts/layout_png.py`.

| cell | size (um) | area (um2) | devices |
|---|---|---|---|
| ptat | 256.6 x 114.0 | 29243 | 25 pnp in a 7 x 7 array with dummies, 23 poly units, 33 PMOS units, start-up leg |
| clamp_amp | 113.1 x 58.0 | 6561 | 33 devices, MIM and MOS caps, six high_po units |
| otp_cmp | 301.9 x 40.8 | 12316 | Q3, seven poly units, 16 MOS |

## Sign-off of the cells

One whole `signoff run signoff/nentsd_core.toml` gives zero DRC errors in the kit's KLayout deck
and in Magic's full rules for all three cells, an LVS match for each, and these rows on the
extracted cells alone (benches in benches/core/):

| row | limit | typical | slow | fast |
|---|---|---|---|---|
| ptat_cell_vp: VP at the core's balance against (20/3) (kT/q) ln 24 | 0.95-1.05 | 1.0173 | 1.0258 | 1.0122 |
| clamp_cell_gain: open-loop gain at 10 Hz | >= 60 dB | 79.1 dB | 78.7 dB | 71.4 dB |
| otp_cmp_hyst: trip less release of VP at 130 C | 60-110 mV | 86.0 mV | 100.0 mV | 75.0 mV |

The planted layout fault `q2_emitter_open` (a patch to layout/core.py that leaves one Q2 emitter
without its via stack) fails LVS of ptat, as it must. In the whole circuit the extracted core
gives the figures in the README; the start-up at slow, -40 C, 1.62 V takes 11.1 us on the
extraction against 9.3 us on the first cut's schematic.

## Matching

- ptat: Q1 sits in the centre of a 5 x 5 array of pnp units with the 24 Q2 units round it, and
  a ring of 24 dummy units (emitter on base, VSS) outside. Neighbours share their collector rings
  at a 6.44 um pitch. The 24 Q2 emitters are joined on a metal 2 grid.
- ptat: R1 and Rp are one row of 23 generic_po units (w 1.7, l 237) with a dummy strip at each
  end. R1 takes positions 5, 11 and 17, so its centroid falls on Rp's: the distance between the
  two centroids as drawn is 0.000 um. The units are equal and aligned, so a linear sheet gradient
  in either direction cancels in Rp/R1. For comparison, the same 1 % per 100 um gradient between
  two arrays 100 um apart would move VP by 1 % and the trip by about 2 C.
- ptat: the core PMOS pair (VA, VB), the VP copy and the IPH copy are 17 units of 8/11 placed
  point-symmetric about a central IPH unit, so the four groups share one centroid; the ten bias
  copies are mirrored pairs round them and every row ends in a dummy.
- clamp_amp: the input pair is eight 25/2 units in rows ABBA over BAAB, the load mirror a 2 x 2
  common centroid, the bias row symmetric about the tail.
- otp_cmp: the input pair side by side between shorted lvt dummies, the loads side by side above
  it; Ron and Rth are seven w 4, l 254 units in one row with end dummies.

## Contact heads

Each unit end carries one column of poly contacts across its width: 5 at w 1.7 (R1, Rp, and
Rdeg in the schematic derate block) and 11 at w 4 (Ron, Rth), counted in the GDS. At the kit's
145 ohm a contact (rcp1, typical) the heads are 58 ohm of a 6.95 kohm unit (0.8 %) and 26 ohm of a
3.06 kohm unit (0.9 %). R1, Rp and Rdeg share their unit, so their heads cancel in VP and Iex.
The capacitance-only extraction carries no head resistance, which is why the units are long.
