# Floorplan and wiring estimates

The drawn core (ptat, clamp_amp, otp_cmp) sits at the left of the macro, the schematic blocks to
its right in signal order, and the output device with its sense arrays along the bottom edge next
to the LED and VSS pads. The figures below are the wiring that the schematic blocks and the top
cell carry as estimates (kit metal resistors, plain capacitors for wire capacitance, which the kit
has no device for). The drawn cells carry their own extracted capacitance instead.

```
  +---------------------------+-----------+-----------+----------------------+
  | ptat  (pnp 5x5, R1/Rp,    | otp_cmp   | derate    | err_amp   supervisor |
  |        PMOS copies)       | (ladder)  |           |           and mirror |
  |      clamp_amp            |           |           |                      |
  +---------------------------+-----------+-----------+----------------------+
  | output device and its cascode, nfet_g5v0d10v5,    | 10 mA array | 2 mA   |
  | 80 fingers each, drain bus between them           | (100 units) | array  |
  | (about 130 um x 120 um)                           |             |        |
  +---------------------------------------------------+-------------+--------+
     LED pad                                             VSS pad
```

| net | route | estimate | where |
|---|---|---|---|
| VP, IX, ISUB, IPE, IPS | 300 um of metal 2 between blocks | 60 fF | top cell |
| VON, IPD, GATE | 200 um | 40 fF | top cell |
| SET, FB, OK | 150 um | 30 fF | top cell |
| IRP, IRS, EN (mirror and supervisor to err_amp) | 150 um | 30 fF | top cell |
| OTP | 200 um, into the sink's gates | 40 fF | top cell |
| LED pad to drain bus | metal 4, 50 um wide, 40 um | 0.04 ohm | sink |
| gate bus along 80 fingers | metal 2 | 0.2 pF | sink |
| sense array top bus, FB tap to units | metal 4, 60 um wide, 25 um | 0.02 ohm, 0.4 pF | sink |
| sense array bottom bus, units to the Kelvin point | metal 4, 60 um wide, 25 um | 0.02 ohm | sink |
| Kelvin point to VSS pad (sense return) | metal 4, 20 um wide, 40 um | 0.09 ohm | top cell (`lret`) |

Signal nets between blocks carry at most tens of microamps, so their resistance (a few ohms) moves
nothing by more than microvolts and is left out. The sink is sensed on four terminals: FB is tapped
at the middle of the sense array's top bus and Rset returns on its own line to the middle of the
bottom bus (PGND). The return strap from there to the VSS pad carries the LED current but lies
outside the regulation loop, which the ground bench checks with the strap raised to 0.3 ohm
(row ground_return). The bus pieces between the taps and the units are inside the sense
resistance and cost 0.27 % of the 10 mA current.
