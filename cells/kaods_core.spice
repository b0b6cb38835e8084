* kaods_core: limiting driver pair and push-push doubler pair, every device on a 12 or 24 GHz node

.subckt kaods_core inp inn dcp dcn vfeed dbp dbn dbct out gtail vcc gnd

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
* 40:1 mirror of the PTAT current from kaods_core_bias, 5 mA at tt. 12.5 uA/um
* gives VGS 0.44 V and vdsat 0.17 V (sizing/lv_nmos.csv, tt, L 0.26).
XMtail et gtail gnd gnd sg13_lv_nmos w=400u l=0.26u ng=40 as=116p ad=116p ps=458u pd=458u

* common-mode snubber at the emitters
* With only the tail's capacitance at et, the pair shows a negative resistance at its bases
* in common mode, and with the T1 common-mode inductance the extracted core oscillated at
* 37 GHz with no drive at ff_cold. 16 ohm and 0.6 pF keep et resistive above about 20 GHz.
* et is a virtual ground for the drive, so only common mode sees them. The cap's top plate
* is on gnd so that it joins the ground plane.
XRsnub et etsn gnd rsil w=4u l=8u
XCsnub gnd etsn cap_cmim w=20u l=20u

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

* secondary centre tap bypass
* 0.5 pF at dbct, so the replica feed from kaods_core_bias is an AC ground
XCrep dbct gnd cap_cmim w=20u l=20u

.ends kaods_core
