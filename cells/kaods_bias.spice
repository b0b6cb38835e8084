* KAODS bias: reference currents and varactor bias from the one bench current
.subckt kaods_bias iref ref_tail ref_det ref_core vvar vcc gnd

* nmos side, 10 uA a finger
XMN0 nd nd gnd gnd sg13_lv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u  $ diode for the 50 uA bench current, gm/id 15 (lv_nmos.csv tt, l 1, 1.8 uA/um; l 2 for less DIBL)
XMN2 iref iref nd gnd sg13_lv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u  $ stacked diode, gives the cascode its gate
XMN1 nm nd gnd gnd sg13_lv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u  $ 50 uA into the pmos diode
XMN3 pg iref nm gnd sg13_lv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u  $ cascode, holds the mirror drain at the diode voltage

* pmos side, 10 uA a finger
XMP0 pg pg vcc vcc sg13_lv_pmos w=80u l=2u ng=5 as=17.6p ad=17.6p ps=98.2u pd=98.2u  $ diode
XMPT ref_tail pg vcc vcc sg13_lv_pmos w=80u l=2u ng=5 as=17.6p ad=17.6p ps=98.2u pd=98.2u  $ 50 uA to the tail, vdsat 0.13 V in the 0.33 V left at 1.08 V (lv_pmos.csv ss_cold, l 1, 0.65 uA/um)
XMPD ref_det pg vcc vcc sg13_lv_pmos w=64u l=2u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u  $ 40 uA to the detector
XMPC ref_core pg vcc vcc sg13_lv_pmos w=160u l=2u ng=10 as=35.2p ad=30.4p ps=196.4u pd=163.8u  $ 100 uA to the core
XMPV vvar pg vcc vcc sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 10 uA for vvar

* varactor bias, about 0.15 V
XRV vvar gnd gnd rppd w=0.5u l=28.5u  $ 15 kohm, vvar follows the rppd corner by about 10%
XCV vvar gnd cap_cmim w=18u l=18u  $ 0.5 pF, keeps tank leakage through the bias resistors off vvar

* estimated wire loads, removed once drawn
Cw1 pg gnd 10f
Cw2 vvar gnd 10f
.ends kaods_bias
