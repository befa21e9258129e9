#!/bin/sh
# netgen LVS of the flat sink before the split (4510885) against mirror, supervisor and sink as split
# (a418458), before the class-AB bias copies, EN and the cascode were added
set -e
out=build/split_lvs
mkdir -p $out
git show 4510885:cells/sink.spice | sed 's/^\.subckt sink /.subckt sink_flat /; s/^\.ends sink$/.ends sink_flat/' > $out/flat.spice
for cell in mirror supervisor sink; do git show a418458:cells/$cell.spice; done > $out/split.spice
cat >> $out/split.spice <<'NET'
.subckt sink_split VDD VSS PGND LED IREF RANGE OTP ISUB ITR IS SET FB GATE OK RST TMH TL LDA RUNB
xmirror VDD VSS IREF ISUB SET ITR IS DET PX mirror
xsup VDD VSS IS PX DET RANGE OTP TMH TL ISUB GATE OK RST RUNB LDA SEL10 SEL2 RNG RNGB supervisor
xsink VDD VSS PGND LED SET FB GATE SEL10 SEL2 RNG RNGB sink
.ends sink_split
NET
cd $out
netgen -batch lvs "flat.spice sink_flat" "split.spice sink_split" \
  $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs.out > netgen.log 2>&1
grep -q "Final result: Circuits match uniquely" lvs.out || { tail -30 lvs.out; echo "split LVS: no match"; exit 1; }
! grep -q "property errors" lvs.out || { grep -A2 "circuit1:" lvs.out; echo "split LVS: property errors"; exit 1; }
grep -E "Number of devices|Final result" lvs.out | tail -2
