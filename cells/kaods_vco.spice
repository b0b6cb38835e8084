* KAODS 12 GHz VCO core: cross-coupled npn13G2 pair with AC-coupled pmos varactors
.subckt kaods_vco tp tn tail vtune vvar vcc gnd

* cross-coupled pair
XQ1 tp bp tail gnd npn13G2 Nx=4  $ Nx 4 each, gm 16 mS and fT 100 GHz at 0.65 mA (npn13g2.csv ss_hot, nx 4)
XQ2 tn bn tail gnd npn13G2 Nx=4  $ Nx 4 each
XCB1 tn bp cap_cmim w=5.2u l=5.2u  $ base coupling, about half the swing against the base capacitance
XCB2 tp bn cap_cmim w=5.2u l=5.2u  $ base coupling
XRB1 bp vcc gnd rppd w=0.5u l=5.5u  $ 3 kohm base bias at vcc, a few mV drop at full scale
XRB2 bn vcc gnd rppd w=0.5u l=5.5u  $ 3 kohm base bias

* varactors, gate on the tank side at vvar, channel and well at vtune
XCV1 tp gp cap_cmim w=14.8u l=14.8u  $ coupling, 4x the varactor minimum
XCV2 tn gn cap_cmim w=14.8u l=14.8u  $ coupling
XRV1 gp vvar gnd rppd w=0.5u l=28.5u  $ 15 kohm gate bias, light load through the coupling cap
XRV2 gn vvar gnd rppd w=0.5u l=28.5u  $ 15 kohm gate bias
XMV1 vtune gp vtune vtune sg13_lv_pmos w=60u l=0.3u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u  $ inversion-mode varactor, Cmax/Cmin about 2.7 at l=0.3u
XMV2 vtune gn vtune vtune sg13_lv_pmos w=60u l=0.3u ng=20 as=12.3p ad=11.4p ps=74.2u pd=67.6u  $ varactor

* estimated wire loads, removed once drawn
Cw1 tp gnd 10f
Cw2 tn gnd 10f
Cw3 bp gnd 3f
Cw4 bn gnd 3f
Cw5 tail gnd 10f
.ends kaods_vco
