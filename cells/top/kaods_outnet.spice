* kaods_outnet: 24 GHz collector tank, L-section with 12, 48 and 72 GHz traps, 50 ohm port

.subckt kaods_outnet out rfout vcc gnd

* shunt coil and its feed
* 30 ohm rsil, with the coil's own 13.6 ohm, ballasts the doubler, which has no emitter
* degeneration. With 19 ohm a kick at the T1 tap under full drive at ff_cold moved the
* doubler to a hotter state that it did not leave (quiet decay 1.6 dB), and with 25 to
* 40 ohm and the old T1 it ran away thermally.
* The 1.2 pF bypass keeps the feed's reactance out of the tank.
* L_out must stay near 0.9 nH. At 1.12 nH and above, with the port trap in place,
* the core rang at 40 GHz in common mode with no drive at ff_cold (quiet bench).
XLout out nfeed kaods_lout l=0.9n
XRfeed vcc nfeed gnd rsil w=6u l=24u
XCfeed nfeed gnd cap_cmim w=28u l=28u

* collector 48 GHz trap
* Shorts the doubler's fourth harmonic at the collectors (0.3 nH, 36.3 fF). Without it the
* 48 GHz swing adds about 0.3 V to the collector peak at ff_cold and pushes the collector
* minimum toward saturation. At 24 GHz it is about 48 fF of tank capacitance.
XLct out nct kaods_ltrap l=0.3n
XCct nct gnd cap_cmim w=4.87u l=4.87u

* series arm
* 200 fF in series with a parallel block resonant at 48.25 GHz (0.3 nH, 36.3 fF).
* The block is about 900 ohm at 48.25 GHz and 61 ohm inductive at 24 GHz, so
* the arm is a net series inductance of about 28 ohm at 24 GHz and the series
* cap takes over below it: a band-pass section.
XCser out nser cap_cmim w=11.5u l=11.5u
XLbl nser rfout kaods_ltrap l=0.3n
XCbl nser rfout cap_cmim w=4.87u l=4.87u

* 48 GHz port trap
* Series resonant at 48.25 GHz (0.3 nH, 36.3 fF) across the 50 ohm port. At
* 24 GHz it is a 48 fF shunt cap, the shunt arm of the low-pass section.
XLtp rfout ntp kaods_ltrap l=0.3n
XCtp ntp gnd cap_cmim w=4.87u l=4.87u

* 72 GHz port trap
* Series resonant at 72.4 GHz (0.2 nH, 21 fF plus the 3 fF wire load at its middle node)
* for the output's third harmonic. At 24 GHz it adds about 27 fF across the port.
XLt72 rfout nt72 kaods_ltrap l=0.2n f0=72.375g
XCt72 nt72 gnd cap_cmim w=3.7u l=3.7u

* 12 GHz port trap
* Series resonant at 12.06 GHz (1 nH, 171 fF plus the 3 fF wire load) across the port.
* It shorts the fundamental that mismatch between the doubler's halves leaves at the
* collectors (12 dB more fund_rej on a mismatch sample at 27 dB, 1.08 V and
* -20 C). At 24 GHz it is about 0.75 nH across the port and cancels part of the
* other traps' capacitance there.
XLt12 rfout nt12 kaods_ltrap l=1n f0=12.0625g
XCt12 nt12 gnd cap_cmim w=10.62u l=10.62u

* estimated wire loads
Cwser nser gnd 5f
Cwport rfout gnd 5f
Cwtp ntp gnd 3f
Cwt72 nt72 gnd 3f
Cwct nct gnd 3f
Cwt12 nt12 gnd 3f

.ends kaods_outnet
