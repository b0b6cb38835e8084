* KAODS band bank: three binary cap_cmim pairs switched by lv nmos
.subckt kaods_band tp tn b0 b1 b2 vcc gnd

* off-drain line near 0.9 V
* At vcc the off drains peaked at 1.82 V at ff_cold in band 0 (ratings bench), above
* the 1.5 V that thin oxide is held to. Two diodes keep the line at 0.86 to 0.89 V
* over the corners, where vcc would track the rail up.
XRD vcc vdrain gnd rppd w=0.5u l=14u  $ 7.4 kohm, 40 uA at tt and 60 uA at ff_cold
XMD1 vdrain vdrain dmid gnd sg13_lv_nmos w=8u l=1u ng=2 as=1.88p ad=1.52p ps=14.08u pd=9.52u  $ upper diode, l 1 for a small corner spread
XMD2 dmid dmid gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=1.88p ad=1.52p ps=14.08u pd=9.52u  $ lower diode
XCD vdrain gnd cap_cmim w=25.5u l=25.5u  $ 1 pF, gives the drains their charge when a bit turns off

* fixed part of the array
XCF tp tn cap_cmim w=6.05u l=6.05u  $ 55 fF differential, centres band 3 at 12.06 GHz

* bit 0, 1 unit
XCP0 tp p0 cap_cmim w=4.05u l=4.05u  $ 1 x 25 fF a side
XCN0 tn n0 cap_cmim w=4.05u l=4.05u  $ 1 x 25 fF a side
XMS0 p0 b0 n0 gnd sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ differential switch, Q about 25 on
XMI0P bb0 b0 vdrain vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bit inverter from the drain line
XMI0N bb0 b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ bit inverter
XMP0 p0 b0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull-down, turns the switch on at once
XMN0 n0 b0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull-down
XRP0 p0 bb0 gnd rppd w=0.5u l=38u  $ 20 kohm to the inverted bit, which holds the off drain at vdrain
XRN0 n0 bb0 gnd rppd w=0.5u l=38u  $ 20 kohm to the inverted bit

* bit 1, 2 units
XCP1 tp p1 cap_cmim w=5.73u l=5.73u  $ 2 x 25 fF a side
XCN1 tn n1 cap_cmim w=5.73u l=5.73u  $ 2 x 25 fF a side
XMS1 p1 b1 n1 gnd sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  $ differential switch, Q about 25 on
XMI1P bb1 b1 vdrain vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bit inverter from the drain line
XMI1N bb1 b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ bit inverter
XMP1 p1 b1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pull-down, turns the switch on at once
XMN1 n1 b1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pull-down
XRP1 p1 bb1 gnd rppd w=0.5u l=19u  $ 10 kohm to the inverted bit, which holds the off drain at vdrain
XRN1 n1 bb1 gnd rppd w=0.5u l=19u  $ 10 kohm to the inverted bit

* bit 2, 4 units
XCP2 tp p2 cap_cmim w=8.10u l=8.10u  $ 4 x 25 fF a side
XCN2 tn n2 cap_cmim w=8.10u l=8.10u  $ 4 x 25 fF a side
XMS2 p2 b2 n2 gnd sg13_lv_nmos w=64u l=0.13u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u  $ differential switch, Q about 25 on
XMI2P bb2 b2 vdrain vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bit inverter from the drain line
XMI2N bb2 b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ bit inverter
XMP2 p2 b2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pull-down, turns the switch on at once
XMN2 n2 b2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pull-down
XRP2 p2 bb2 gnd rppd w=0.5u l=9.5u  $ 5 kohm to the inverted bit, which holds the off drain at vdrain
XRN2 n2 bb2 gnd rppd w=0.5u l=9.5u  $ 5 kohm to the inverted bit

* estimated wire loads, removed once drawn
Cw1 tp gnd 5f
Cw2 tn gnd 5f
.ends kaods_band
