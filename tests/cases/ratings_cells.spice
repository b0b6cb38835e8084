* top cell: a band slice and a tail slice
.subckt kaods_top tp tn vcc gnd vtune b0
Xband tp tn b0 vcc gnd kaods_band
Xtail tail vcc gnd kaods_tail
Xother tp tn vcc gnd kaods_other
.ends kaods_top

* one switched pair, its inverter, and a device on a net that is not coupled
.subckt kaods_band tp tn b0 vcc gnd
XCP tp p0 cap_cmim w=4u l=4u
XCN tn n0 cap_cmim w=4u l=4u
XCG gnd quiet cap_cmim w=4u l=4u
XMS p0 b0 n0 gnd sg13_lv_nmos w=16u l=0.13u ng=8
+ as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ switch on two lines
XMI bb0 b0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQ quiet b0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR p0 bb0 gnd rppd w=0.5u l=38u
.ends kaods_band

* a device on the tail port and one off it
.subckt kaods_tail tail vcc gnd
XMK tail en gnd gnd sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML line line gnd gnd sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kaods_tail

* bipolar devices on the tank are not thin oxide
.subckt kaods_other tp tn vcc gnd
XQ1 vcc tp e gnd npn13G2 Nx=1
.ends kaods_other
