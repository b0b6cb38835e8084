* kaods_core_bias: DC bias of the driver and doubler core, kept apart from the drawn RF devices

.subckt kaods_core_bias ref gtail dbct vcc gnd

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


* driver tail mirror diode
* 1:40 against the core's tail device, with its gate line bypassed
XMtaild gtail gtail gnd gnd sg13_lv_nmos w=10u l=0.26u ng=1 as=2.9p ad=2.9p ps=20.6u pd=20.6u
XCtail gtail gnd cap_cmim w=10u l=10u

* estimated wire loads
Cw1 pm gnd 6f
Cw2 pp gnd 6f
Cw3 gtail gnd 10f
Cw4 vrep gnd 8f

.ends kaods_core_bias
