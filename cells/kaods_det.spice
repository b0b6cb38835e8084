* kaods_det: peak detector on the VCO tank with a replica for the threshold

.subckt kaods_det tp tn thr_p thr_n vdet vrep ref vcc gnd

* AC coupling from the tank, about 100 fF a side
XC1 tp base_p cap_cmim w=8u l=8u
XC2 tn base_n cap_cmim w=8u l=8u

* base bias from thr_n
* The replica bases get the same resistors, so the base-current drop cancels.
XR1 base_p thr_n gnd rppd w=0.5u l=20u
XR2 base_n thr_n gnd rppd w=0.5u l=20u

* detector followers on one emitter node, Nx 1 to keep the tank load small
XQ1 vcc base_p vdet gnd npn13G2 Nx=1
XQ2 vcc base_n vdet gnd npn13G2 Nx=1

* replica, same devices with no drive
XR3 base_rep1 thr_p gnd rppd w=0.5u l=20u
XR4 base_rep2 thr_p gnd rppd w=0.5u l=20u
XQ3 vcc base_rep1 vrep gnd npn13G2 Nx=1
XQ4 vcc base_rep2 vrep gnd npn13G2 Nx=1

* hold capacitors, about 0.75 pF each
* 40 uA over one 41 ps half period of the tank gives about 2 mV of ripple,
* and the 53 mV/ns slew keeps a one-code drop well inside the 7-cycle settle.
XC3 vdet gnd cap_cmim w=22u l=22u
XC4 vrep gnd cap_cmim w=22u l=22u

* emitter sinks, 40 uA each, mirrored from ref
* Two units a side, from lv_nmos.csv L 1 um at 5 uA/um: VGS 0.44 V at ss_cold keeps ref
* well under 0.75 V, and VDSAT 0.18 V fits under the 0.3 V floor of vdet.
XM1 ref ref gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 ref ref gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 vdet ref gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 vdet ref gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5 vrep ref gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 vrep ref gnd gnd sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire loads, removed once drawn
Cw1 tp gnd 3f
Cw2 tn gnd 3f
Cw3 base_p gnd 2f
Cw4 base_n gnd 2f
Cw5 vdet gnd 5f
Cw6 vrep gnd 5f
Cw7 ref gnd 3f

.ends kaods_det
