* kaods_core: limiting driver pair, push-push doubler pair and their bias

.subckt kaods_core inp inn dcp dcn vfeed dbp dbn dbct out ref vcc gnd

* input coupling
* 60 fF each, so about half the tank swing reaches the bases. Keep them at or under
* 60 fF. At 90 fF, before the base stoppers went in, the driver oscillated near
* 15 GHz between its input tank and T1 (spur at -7 dBc).
XCip inp bps cap_cmim w=6.3u l=6.3u
XCin inn bns cap_cmim w=6.3u l=6.3u

* base stoppers
* 18 ohm rsil in each base. Without them the driver's collectors and the T1
* common-mode inductance oscillate near 40 GHz with no drive at ff_cold.
XRstp bps bp gnd rsil w=2u l=4u
XRstn bns bn gnd rsil w=2u l=4u

* driver base feed
* Bases sit at vcc so that the tail keeps 0.2 V at ss_cold, where VBE is 0.9 V at
* 0.3 mA a unit (sizing/npn13g2.csv). 2 kohm rppd, 2 mV drop.
XRbp vcc bp gnd rppd w=0.5u l=6u
XRbn vcc bn gnd rppd w=0.5u l=6u

* driver pair, 8 unit cells a side
* unit cells rather than one Nx 8 device, so every instance gets its own area draw
XQdp1 dcp bp et gnd npn13G2 Nx=1
XQdp2 dcp bp et gnd npn13G2 Nx=1
XQdp3 dcp bp et gnd npn13G2 Nx=1
XQdp4 dcp bp et gnd npn13G2 Nx=1
XQdp5 dcp bp et gnd npn13G2 Nx=1
XQdp6 dcp bp et gnd npn13G2 Nx=1
XQdp7 dcp bp et gnd npn13G2 Nx=1
XQdp8 dcp bp et gnd npn13G2 Nx=1
XQdn1 dcn bn et gnd npn13G2 Nx=1
XQdn2 dcn bn et gnd npn13G2 Nx=1
XQdn3 dcn bn et gnd npn13G2 Nx=1
XQdn4 dcn bn et gnd npn13G2 Nx=1
XQdn5 dcn bn et gnd npn13G2 Nx=1
XQdn6 dcn bn et gnd npn13G2 Nx=1
XQdn7 dcn bn et gnd npn13G2 Nx=1
XQdn8 dcn bn et gnd npn13G2 Nx=1

* driver tail
* 40:1 mirror of the PTAT current, 5 mA at tt. 12.5 uA/um gives VGS 0.44 V and
* vdsat 0.17 V (sizing/lv_nmos.csv, tt, L 0.26).
XMtail et gtail gnd gnd sg13_lv_nmos w=400u l=0.26u ng=40 as=116p ad=116p ps=458u pd=458u
XMtaild gtail gtail gnd gnd sg13_lv_nmos w=10u l=0.26u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XCtail gtail gnd cap_cmim w=10u l=10u

* primary feed
* 10 ohm rsil, bypassed at the centre tap for the 24 GHz common-mode current
XRfeed vcc vfeed gnd rsil w=4u l=3.2u
XCfeed vfeed gnd cap_cmim w=20u l=20u

* doubler pair, 8 unit cells a side
* listed in the common-centroid order of the drawn row (ABBA ABBA ...)
XQbp1 out dbp gnd gnd npn13G2 Nx=1
XQbn1 out dbn gnd gnd npn13G2 Nx=1
XQbn2 out dbn gnd gnd npn13G2 Nx=1
XQbp2 out dbp gnd gnd npn13G2 Nx=1
XQbp3 out dbp gnd gnd npn13G2 Nx=1
XQbn3 out dbn gnd gnd npn13G2 Nx=1
XQbn4 out dbn gnd gnd npn13G2 Nx=1
XQbp4 out dbp gnd gnd npn13G2 Nx=1
XQbn5 out dbn gnd gnd npn13G2 Nx=1
XQbp5 out dbp gnd gnd npn13G2 Nx=1
XQbp6 out dbp gnd gnd npn13G2 Nx=1
XQbn6 out dbn gnd gnd npn13G2 Nx=1
XQbn7 out dbn gnd gnd npn13G2 Nx=1
XQbp7 out dbp gnd gnd npn13G2 Nx=1
XQbp8 out dbp gnd gnd npn13G2 Nx=1
XQbn8 out dbn gnd gnd npn13G2 Nx=1

* reference diode and PMOS mirror
* ref sits at 0.36 to 0.44 V over the corners at 100 uA (sizing/lv_nmos.csv, L 1)
XMref ref ref gnd gnd sg13_lv_nmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
XMrefn pm ref gnd gnd sg13_lv_nmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u
XMrefm pm pm vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u

* PTAT cell
* Widlar from one unit at 100 uA into four units, VT ln4 across 360 ohm. The
* driver current rises about 34% from -20 to 85 C at the ss corners.
XMpa na pm vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
XQa na na gnd gnd npn13G2 Nx=1
XQb1 pp na eb gnd npn13G2 Nx=1
XQb2 pp na eb gnd npn13G2 Nx=1
XQb3 pp na eb gnd npn13G2 Nx=1
XQb4 pp na eb gnd npn13G2 Nx=1
XRptat eb gnd gnd rppd w=2u l=2.2u
XMpp pp pp vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4 as=11.6p ad=11.6p ps=82.3u pd=82.3u
XMpt gtail pp vcc vcc sg13_lv_pmos w=50u l=0.5u ng=5 as=14.5p ad=14.5p ps=103u pd=103u

* doubler replica
* Eight diode units at 4 uA each idle every doubler unit at 4 uA, 31 to 38 uA a side
* over the corners. Eight rather than one keep dbct stiff when the driven bases
* draw DC current.
XMprep vrep pm vcc vcc sg13_lv_pmos w=12.8u l=0.5u ng=1 as=3.7p ad=3.7p ps=26.2u pd=26.2u
XQr1 vrep vrep gnd gnd npn13G2 Nx=1
XQr2 vrep vrep gnd gnd npn13G2 Nx=1
XQr3 vrep vrep gnd gnd npn13G2 Nx=1
XQr4 vrep vrep gnd gnd npn13G2 Nx=1
XQr5 vrep vrep gnd gnd npn13G2 Nx=1
XQr6 vrep vrep gnd gnd npn13G2 Nx=1
XQr7 vrep vrep gnd gnd npn13G2 Nx=1
XQr8 vrep vrep gnd gnd npn13G2 Nx=1
XRrep vrep dbct gnd rppd w=1u l=1u
XCrep dbct gnd cap_cmim w=20u l=20u

* estimated wire loads, removed once drawn
Cw1 dcp gnd 8f
Cw2 dcn gnd 8f
Cw3 dbp gnd 8f
Cw4 dbn gnd 8f
Cw5 out gnd 15f
Cw6 bp gnd 4f
Cw7 bn gnd 4f
Cw8 et gnd 10f

.ends kaods_core
