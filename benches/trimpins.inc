* The trim inputs with no logic acting: the output stage driven from params.
* Code 10000 (mid-scale, the untrimmed part), trim mode off and no load unless the deck alters the
* params. Where no logic acts (operating points, DC sweeps) this stands for the register holding its code.
.param td4=1 td3=0 td2=0 td1=0 td0=0 tm=0 tclr=0 tl=0
vtd4 td4_n 0 {vdd * (1 - td4)}
vtd3 td3_n 0 {vdd * (1 - td3)}
vtd2 td2_n 0 {vdd * (1 - td2)}
vtd1 td1_n 0 {vdd * (1 - td1)}
vtd0 td0_n 0 {vdd * (1 - td0)}
vtm tm_n 0 dc {vdd * (1 - tm)} pwl(0 {vdd * (1 - tm)} 1 {vdd * (1 - tm)})    $ a PWL that benches may alter
vtclr tclr_n 0 dc {vdd * (1 - tclr)} pwl(0 {vdd * (1 - tclr)} 1 {vdd * (1 - tclr)})    $ a PWL that benches may alter
vtl tl_n 0 dc {vdd * (1 - tl)} pwl(0 {vdd * (1 - tl)} 1 {vdd * (1 - tl)})    $ a PWL that benches may alter
.include benches/trimstage.inc
