* KAODS VCO tail DAC: steered NMOS current units on a gate line held by a boosted diode
.subckt kaods_tail tail c0 c1 c2 c3 pd ref vcc gnd

* reference diodes, stacked to give the copy a cascode
* Without the cascode the copy's drain sat 0.1 to 0.45 V above the diode's, and the tail
* ran 16% high at tt and 39% at ff_cold, which widened the search's corner spread.
XMD mir mir gnd gnd sg13_lv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u  $ 50 uA ref, l 2 as in kaods_bias
XMDC ref ref mir gnd sg13_lv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u  $ stacked diode, ref at 0.59 to 0.74 V leaves the bias pmos 0.34 V at ss_cold

* gate line, held by a diode at 8 x 50 uA
* The legs couple about 40 mV onto the line when pd releases them, and the 50 uA diode
* alone takes 4 ns to pull it back, so the line gets its own diode at 400 uA.
XMR cas mir gnd gnd sg13_lv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u  $ copies ref into the pmos diode
XMRC pb ref cas gnd sg13_lv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u  $ cascode, holds the copy's drain at the diode voltage
XMPB pb pb vcc vcc sg13_lv_pmos w=80u l=2u ng=5 as=17.6p ad=17.6p ps=98.2u pd=98.2u  $ pmos diode, 10 uA a finger
XMPO line pb vcc vcc sg13_lv_pmos w=640u l=2u ng=40 as=126.4p ad=121.6p ps=687.8u pd=655.2u  $ 400 uA into the line diode
XMLD line line gnd gnd sg13_lv_nmos w=70u l=0.35u ng=40 as=13.82p ad=13.3p ps=89.3u pd=85.2u  $ line diode, its gm pulls the line back within 2 ns of pd release

* dump for the steered current, one VBE below vcc like the pair's emitters
XQD vcc vcc dump gnd npn13G2 Nx=4  $ replica of one pair device, holds every off unit's drain near the tail voltage
XMB dump line gnd gnd sg13_lv_nmos w=1.75u l=0.35u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u  $ 10 uA bleed keeps the replica on at code 15

* keep-alive leg, never switched
XMK tail line gnd gnd sg13_lv_nmos w=1.75u l=0.35u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u  $ one finger, 10 uA, keeps the pair biased in power-down

* enables: pdb for the fixed leg, en<k> = c<k> and not pd, dm<k> = not c<k> and not pd
XMIP pdb pd vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ pd inverter, sized for the fixed-leg switch gates
XMIN pdb pd gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pd inverter
XMI0P cb0 c0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ code inverter
XMI0N cb0 c0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ code inverter
XMO0P1 no0 pd vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ enable nor, series pmos
XMO0P2 en0 cb0 no0 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ enable nor, series pmos
XMO0N1 en0 pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable nor
XMO0N2 en0 cb0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable nor
XMD0P1 nd0 pd vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ dump nor, series pmos
XMD0P2 dm0 c0 nd0 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ dump nor, series pmos
XMD0N1 dm0 pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ dump nor
XMD0N2 dm0 c0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ dump nor
XMI1P cb1 c1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ code inverter
XMI1N cb1 c1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ code inverter
XMO1P1 no1 pd vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ enable nor, series pmos
XMO1P2 en1 cb1 no1 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ enable nor, series pmos
XMO1N1 en1 pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable nor
XMO1N2 en1 cb1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable nor
XMD1P1 nd1 pd vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ dump nor, series pmos
XMD1P2 dm1 c1 nd1 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ dump nor, series pmos
XMD1N1 dm1 pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ dump nor
XMD1N2 dm1 c1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ dump nor
XMI2P cb2 c2 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ code inverter
XMI2N cb2 c2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ code inverter
XMO2P1 no2 pd vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ enable nor, series pmos
XMO2P2 en2 cb2 no2 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ enable nor, series pmos
XMO2N1 en2 pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable nor
XMO2N2 en2 cb2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable nor
XMD2P1 nd2 pd vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ dump nor, series pmos
XMD2P2 dm2 c2 nd2 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ dump nor, series pmos
XMD2N1 dm2 pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ dump nor
XMD2N2 dm2 c2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ dump nor
XMI3P cb3 c3 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ code inverter
XMI3N cb3 c3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ code inverter
XMO3P1 no3 pd vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ enable nor, series pmos
XMO3P2 en3 cb3 no3 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ enable nor, series pmos
XMO3N1 en3 pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable nor
XMO3N2 en3 cb3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ enable nor
XMD3P1 nd3 pd vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ dump nor, series pmos
XMD3P2 dm3 c3 nd3 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ dump nor, series pmos
XMD3N1 dm3 pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ dump nor
XMD3N2 dm3 c3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ dump nor

* Every unit is a source of 6 fingers at about 5.7 uA/um, with vdsat 0.12 to 0.13 V
* (lv_nmos.csv ss_cold, l 0.26 and 0.5), and its own switch, so it stays in saturation
* with the tail at 0.19 V. Off units steer to the dump, not open, to keep the line quiet.
* A fixed leg of 17 units keeps one code within 8% at ss_hot's code 0. The 65 uA unit
* sets full scale above 0.7 V at the slow corners; code 1 at ff_cold stays under 0.8 V.

* fixed leg, 17 units of 65 uA, on unless pd
XMSF0 tail pdb sF0 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF0 sF0 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF1 tail pdb sF1 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF1 sF1 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF2 tail pdb sF2 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF2 sF2 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF3 tail pdb sF3 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF3 sF3 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF4 tail pdb sF4 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF4 sF4 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF5 tail pdb sF5 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF5 sF5 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF6 tail pdb sF6 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF6 sF6 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF7 tail pdb sF7 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF7 sF7 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF8 tail pdb sF8 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF8 sF8 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF9 tail pdb sF9 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF9 sF9 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF10 tail pdb sF10 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF10 sF10 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF11 tail pdb sF11 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF11 sF11 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF12 tail pdb sF12 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF12 sF12 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF13 tail pdb sF13 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF13 sF13 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF14 tail pdb sF14 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF14 sF14 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF15 tail pdb sF15 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF15 sF15 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMSF16 tail pdb sF16 gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMCF16 sF16 line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA

* bit 0, 1 unit
XMS0a tail en0 s0a gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT0a dump dm0 s0a gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC0a s0a line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA

* bit 1, 2 units
XMS1a tail en1 s1a gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT1a dump dm1 s1a gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC1a s1a line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS1b tail en1 s1b gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT1b dump dm1 s1b gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC1b s1b line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA

* bit 2, 4 units
XMS2a tail en2 s2a gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT2a dump dm2 s2a gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC2a s2a line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS2b tail en2 s2b gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT2b dump dm2 s2b gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC2b s2b line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS2c tail en2 s2c gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT2c dump dm2 s2c gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC2c s2c line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS2d tail en2 s2d gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT2d dump dm2 s2d gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC2d s2d line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA

* bit 3, 8 units
XMS3a tail en3 s3a gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT3a dump dm3 s3a gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC3a s3a line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS3b tail en3 s3b gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT3b dump dm3 s3b gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC3b s3b line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS3c tail en3 s3c gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT3c dump dm3 s3c gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC3c s3c line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS3d tail en3 s3d gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT3d dump dm3 s3d gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC3d s3d line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS3e tail en3 s3e gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT3e dump dm3 s3e gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC3e s3e line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS3f tail en3 s3f gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT3f dump dm3 s3f gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC3f s3f line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS3g tail en3 s3g gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT3g dump dm3 s3g gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC3g s3g line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA
XMS3h tail en3 s3h gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ drain switch, about 13 mV at 65 uA
XMT3h dump dm3 s3h gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ steers the unit to the dump while its bit is 0
XMC3h s3h line gnd gnd sg13_lv_nmos w=11.4u l=0.35u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u  $ unit source, 6 fingers, 65 uA

* estimated wire loads, removed once drawn
Cw1 tail gnd 20f
Cw2 ref gnd 30f
Cw3 dump gnd 20f
.ends kaods_tail
