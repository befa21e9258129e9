.subckt sink VDD VSS PGND LED SET FB GATE SEL10 SEL2 RNG RNGB

* RSET
* 15 kohm, ten units of the sense-array unit
* Heads: 5 contacts an end at w 2, rcp1 / 2.5 a unit (58 ohm, 3.9 %), carried here; Rset and the
* sense arrays share the unit and its heads, so they cancel in the ratio. Rset returns on its own
* line to the middle of the 10 mA array's bottom bus (PGND), which carries no load current.
xrset01 SET HS01 sky130_fd_pr__res_generic_po w=2 l=60.5    $ 1.5 kohm unit, 121 um2
rhset01 HS01 RS1 mrcp1 m=2.5
xrset02 RS1 HS02 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset02 HS02 RS2 mrcp1 m=2.5
xrset03 RS2 HS03 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset03 HS03 RS3 mrcp1 m=2.5
xrset04 RS3 HS04 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset04 HS04 RS4 mrcp1 m=2.5
xrset05 RS4 HS05 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset05 HS05 RS5 mrcp1 m=2.5
xrset06 RS5 HS06 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset06 HS06 RS6 mrcp1 m=2.5
xrset07 RS6 HS07 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset07 HS07 RS7 mrcp1 m=2.5
xrset08 RS7 HS08 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset08 HS08 RS8 mrcp1 m=2.5
xrset09 RS8 HS09 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset09 HS09 RS9 mrcp1 m=2.5
xrset10 RS9 HS10 sky130_fd_pr__res_generic_po w=2 l=60.5
rhset10 HS10 PGND mrcp1 m=2.5

* OUTPUT DEVICE
* One device for both ranges: a range change only moves FB, so no gate charge is shared
rwd LED LEDD sky130_fd_pr__res_generic_m4 w=50 l=40    $ pad to drain bus, 0.04 ohm
cwg GATE VSS 0.2p    $ gate bus along the 80 fingers
* A cascode with its gate on VDD holds the output device's drain M at VDD less its VGS, so a step
* on the LED pin reaches neither the output gate through Cgd (1.2 pF) nor the current through the
* output device's DIBL (at a held gate, 1.0 V to 3.6 V on its drain raises 10.8 mA to 13.0 mA)
xoc LEDD VDD M VSS sky130_fd_pr__nfet_g5v0d10v5 w=4000 l=0.5 nf=80 ad=1160 as=1160 pd=8046 ps=8046    $ as wide as xo: M at 0.48 V at slow, -40 C, 1.62 V, 10 mA
xo M GATE S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4000 l=0.5 nf=80 ad=1160 as=1160 pd=8046 ps=8046    $ W/L 8000: gate 1.31 V at slow, -40 C, 10 mA, under the cascode

* RANGE SWITCHES
* In series with the sense arrays, inside the Kelvin loop; both open in shutdown, which blocks the
* output device's leakage at 150 C
xsw10 S SEL10 S10 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=440 ps=440    $ about 3 ohm at slow, -40 C: 30 mV of headroom at 10 mA
xsw2 S SEL2 S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=88 ps=88    $ about 15 ohm: 30 mV at 2 mA

* SENSE ARRAYS
* Floorplan: each array is a row of units between a top and a bottom bus on metal 3 and 4, with FB
* tapped at the middle of the top bus and Rset returned at the middle of the bottom bus. The bus
* pieces between those taps and the units are inside the sense resistance: estimated below as
* metal 4, 0.02 ohm each for the 10 mA array (0.27 % of 15 ohm) and 0.05 ohm for the 2 mA one.
rwt10 S10 S10U sky130_fd_pr__res_generic_m4 w=60 l=25    $ top bus, tap to units
rwb10 PB PGND sky130_fd_pr__res_generic_m4 w=60 l=25     $ bottom bus, units to the Kelvin point
rwt2 S2 S2U sky130_fd_pr__res_generic_m4 w=20 l=20
cw10 S10 VSS 0.4p    $ bus capacitance
cw2 S2 VSS 0.1p
xrs10_001 S10U H10_001 sky130_fd_pr__res_generic_po w=2 l=60.5    $ 15 ohm, 100 units: 0.15 V at 10 mA
rh10_001 H10_001 PB mrcp1 m=2.5
xrs10_002 S10U H10_002 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_002 H10_002 PB mrcp1 m=2.5
xrs10_003 S10U H10_003 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_003 H10_003 PB mrcp1 m=2.5
xrs10_004 S10U H10_004 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_004 H10_004 PB mrcp1 m=2.5
xrs10_005 S10U H10_005 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_005 H10_005 PB mrcp1 m=2.5
xrs10_006 S10U H10_006 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_006 H10_006 PB mrcp1 m=2.5
xrs10_007 S10U H10_007 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_007 H10_007 PB mrcp1 m=2.5
xrs10_008 S10U H10_008 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_008 H10_008 PB mrcp1 m=2.5
xrs10_009 S10U H10_009 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_009 H10_009 PB mrcp1 m=2.5
xrs10_010 S10U H10_010 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_010 H10_010 PB mrcp1 m=2.5
xrs10_011 S10U H10_011 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_011 H10_011 PB mrcp1 m=2.5
xrs10_012 S10U H10_012 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_012 H10_012 PB mrcp1 m=2.5
xrs10_013 S10U H10_013 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_013 H10_013 PB mrcp1 m=2.5
xrs10_014 S10U H10_014 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_014 H10_014 PB mrcp1 m=2.5
xrs10_015 S10U H10_015 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_015 H10_015 PB mrcp1 m=2.5
xrs10_016 S10U H10_016 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_016 H10_016 PB mrcp1 m=2.5
xrs10_017 S10U H10_017 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_017 H10_017 PB mrcp1 m=2.5
xrs10_018 S10U H10_018 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_018 H10_018 PB mrcp1 m=2.5
xrs10_019 S10U H10_019 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_019 H10_019 PB mrcp1 m=2.5
xrs10_020 S10U H10_020 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_020 H10_020 PB mrcp1 m=2.5
xrs10_021 S10U H10_021 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_021 H10_021 PB mrcp1 m=2.5
xrs10_022 S10U H10_022 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_022 H10_022 PB mrcp1 m=2.5
xrs10_023 S10U H10_023 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_023 H10_023 PB mrcp1 m=2.5
xrs10_024 S10U H10_024 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_024 H10_024 PB mrcp1 m=2.5
xrs10_025 S10U H10_025 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_025 H10_025 PB mrcp1 m=2.5
xrs10_026 S10U H10_026 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_026 H10_026 PB mrcp1 m=2.5
xrs10_027 S10U H10_027 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_027 H10_027 PB mrcp1 m=2.5
xrs10_028 S10U H10_028 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_028 H10_028 PB mrcp1 m=2.5
xrs10_029 S10U H10_029 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_029 H10_029 PB mrcp1 m=2.5
xrs10_030 S10U H10_030 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_030 H10_030 PB mrcp1 m=2.5
xrs10_031 S10U H10_031 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_031 H10_031 PB mrcp1 m=2.5
xrs10_032 S10U H10_032 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_032 H10_032 PB mrcp1 m=2.5
xrs10_033 S10U H10_033 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_033 H10_033 PB mrcp1 m=2.5
xrs10_034 S10U H10_034 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_034 H10_034 PB mrcp1 m=2.5
xrs10_035 S10U H10_035 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_035 H10_035 PB mrcp1 m=2.5
xrs10_036 S10U H10_036 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_036 H10_036 PB mrcp1 m=2.5
xrs10_037 S10U H10_037 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_037 H10_037 PB mrcp1 m=2.5
xrs10_038 S10U H10_038 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_038 H10_038 PB mrcp1 m=2.5
xrs10_039 S10U H10_039 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_039 H10_039 PB mrcp1 m=2.5
xrs10_040 S10U H10_040 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_040 H10_040 PB mrcp1 m=2.5
xrs10_041 S10U H10_041 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_041 H10_041 PB mrcp1 m=2.5
xrs10_042 S10U H10_042 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_042 H10_042 PB mrcp1 m=2.5
xrs10_043 S10U H10_043 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_043 H10_043 PB mrcp1 m=2.5
xrs10_044 S10U H10_044 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_044 H10_044 PB mrcp1 m=2.5
xrs10_045 S10U H10_045 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_045 H10_045 PB mrcp1 m=2.5
xrs10_046 S10U H10_046 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_046 H10_046 PB mrcp1 m=2.5
xrs10_047 S10U H10_047 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_047 H10_047 PB mrcp1 m=2.5
xrs10_048 S10U H10_048 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_048 H10_048 PB mrcp1 m=2.5
xrs10_049 S10U H10_049 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_049 H10_049 PB mrcp1 m=2.5
xrs10_050 S10U H10_050 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_050 H10_050 PB mrcp1 m=2.5
xrs10_051 S10U H10_051 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_051 H10_051 PB mrcp1 m=2.5
xrs10_052 S10U H10_052 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_052 H10_052 PB mrcp1 m=2.5
xrs10_053 S10U H10_053 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_053 H10_053 PB mrcp1 m=2.5
xrs10_054 S10U H10_054 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_054 H10_054 PB mrcp1 m=2.5
xrs10_055 S10U H10_055 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_055 H10_055 PB mrcp1 m=2.5
xrs10_056 S10U H10_056 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_056 H10_056 PB mrcp1 m=2.5
xrs10_057 S10U H10_057 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_057 H10_057 PB mrcp1 m=2.5
xrs10_058 S10U H10_058 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_058 H10_058 PB mrcp1 m=2.5
xrs10_059 S10U H10_059 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_059 H10_059 PB mrcp1 m=2.5
xrs10_060 S10U H10_060 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_060 H10_060 PB mrcp1 m=2.5
xrs10_061 S10U H10_061 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_061 H10_061 PB mrcp1 m=2.5
xrs10_062 S10U H10_062 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_062 H10_062 PB mrcp1 m=2.5
xrs10_063 S10U H10_063 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_063 H10_063 PB mrcp1 m=2.5
xrs10_064 S10U H10_064 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_064 H10_064 PB mrcp1 m=2.5
xrs10_065 S10U H10_065 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_065 H10_065 PB mrcp1 m=2.5
xrs10_066 S10U H10_066 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_066 H10_066 PB mrcp1 m=2.5
xrs10_067 S10U H10_067 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_067 H10_067 PB mrcp1 m=2.5
xrs10_068 S10U H10_068 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_068 H10_068 PB mrcp1 m=2.5
xrs10_069 S10U H10_069 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_069 H10_069 PB mrcp1 m=2.5
xrs10_070 S10U H10_070 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_070 H10_070 PB mrcp1 m=2.5
xrs10_071 S10U H10_071 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_071 H10_071 PB mrcp1 m=2.5
xrs10_072 S10U H10_072 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_072 H10_072 PB mrcp1 m=2.5
xrs10_073 S10U H10_073 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_073 H10_073 PB mrcp1 m=2.5
xrs10_074 S10U H10_074 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_074 H10_074 PB mrcp1 m=2.5
xrs10_075 S10U H10_075 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_075 H10_075 PB mrcp1 m=2.5
xrs10_076 S10U H10_076 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_076 H10_076 PB mrcp1 m=2.5
xrs10_077 S10U H10_077 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_077 H10_077 PB mrcp1 m=2.5
xrs10_078 S10U H10_078 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_078 H10_078 PB mrcp1 m=2.5
xrs10_079 S10U H10_079 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_079 H10_079 PB mrcp1 m=2.5
xrs10_080 S10U H10_080 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_080 H10_080 PB mrcp1 m=2.5
xrs10_081 S10U H10_081 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_081 H10_081 PB mrcp1 m=2.5
xrs10_082 S10U H10_082 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_082 H10_082 PB mrcp1 m=2.5
xrs10_083 S10U H10_083 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_083 H10_083 PB mrcp1 m=2.5
xrs10_084 S10U H10_084 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_084 H10_084 PB mrcp1 m=2.5
xrs10_085 S10U H10_085 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_085 H10_085 PB mrcp1 m=2.5
xrs10_086 S10U H10_086 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_086 H10_086 PB mrcp1 m=2.5
xrs10_087 S10U H10_087 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_087 H10_087 PB mrcp1 m=2.5
xrs10_088 S10U H10_088 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_088 H10_088 PB mrcp1 m=2.5
xrs10_089 S10U H10_089 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_089 H10_089 PB mrcp1 m=2.5
xrs10_090 S10U H10_090 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_090 H10_090 PB mrcp1 m=2.5
xrs10_091 S10U H10_091 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_091 H10_091 PB mrcp1 m=2.5
xrs10_092 S10U H10_092 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_092 H10_092 PB mrcp1 m=2.5
xrs10_093 S10U H10_093 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_093 H10_093 PB mrcp1 m=2.5
xrs10_094 S10U H10_094 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_094 H10_094 PB mrcp1 m=2.5
xrs10_095 S10U H10_095 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_095 H10_095 PB mrcp1 m=2.5
xrs10_096 S10U H10_096 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_096 H10_096 PB mrcp1 m=2.5
xrs10_097 S10U H10_097 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_097 H10_097 PB mrcp1 m=2.5
xrs10_098 S10U H10_098 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_098 H10_098 PB mrcp1 m=2.5
xrs10_099 S10U H10_099 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_099 H10_099 PB mrcp1 m=2.5
xrs10_100 S10U H10_100 sky130_fd_pr__res_generic_po w=2 l=60.5
rh10_100 H10_100 PB mrcp1 m=2.5
xrs2_01 S2U H2_01 sky130_fd_pr__res_generic_po w=2 l=60.5    $ 75 ohm, 20 units: 0.15 V at 2 mA
rh2_01 H2_01 PB mrcp1 m=2.5
xrs2_02 S2U H2_02 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_02 H2_02 PB mrcp1 m=2.5
xrs2_03 S2U H2_03 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_03 H2_03 PB mrcp1 m=2.5
xrs2_04 S2U H2_04 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_04 H2_04 PB mrcp1 m=2.5
xrs2_05 S2U H2_05 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_05 H2_05 PB mrcp1 m=2.5
xrs2_06 S2U H2_06 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_06 H2_06 PB mrcp1 m=2.5
xrs2_07 S2U H2_07 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_07 H2_07 PB mrcp1 m=2.5
xrs2_08 S2U H2_08 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_08 H2_08 PB mrcp1 m=2.5
xrs2_09 S2U H2_09 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_09 H2_09 PB mrcp1 m=2.5
xrs2_10 S2U H2_10 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_10 H2_10 PB mrcp1 m=2.5
xrs2_11 S2U H2_11 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_11 H2_11 PB mrcp1 m=2.5
xrs2_12 S2U H2_12 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_12 H2_12 PB mrcp1 m=2.5
xrs2_13 S2U H2_13 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_13 H2_13 PB mrcp1 m=2.5
xrs2_14 S2U H2_14 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_14 H2_14 PB mrcp1 m=2.5
xrs2_15 S2U H2_15 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_15 H2_15 PB mrcp1 m=2.5
xrs2_16 S2U H2_16 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_16 H2_16 PB mrcp1 m=2.5
xrs2_17 S2U H2_17 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_17 H2_17 PB mrcp1 m=2.5
xrs2_18 S2U H2_18 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_18 H2_18 PB mrcp1 m=2.5
xrs2_19 S2U H2_19 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_19 H2_19 PB mrcp1 m=2.5
xrs2_20 S2U H2_20 sky130_fd_pr__res_generic_po w=2 l=60.5
rh2_20 H2_20 PB mrcp1 m=2.5

* KELVIN FB MUX
* FB carries no DC current, so the switches only need to stay on at 0.18 V
xnfb10 S10 RNG FB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ NMOS only: FB below 0.2 V
xnfb2 S2 RNGB FB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends sink
