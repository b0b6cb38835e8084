* kaods_outnet: 24 GHz collector tank, L-section with a 48 GHz block and trap, 50 ohm port

.subckt kaods_outnet out rfout vcc gnd

* shunt coil and its feed
* The 62 ohm feed is the output limiter. At high drive the doubler's DC current
* pulls the collector DC down and the collectors clip near 0.2 V, which keeps the
* collector peak under 1.6 V at ff_cold while ss_hot still swings freely.
* The 1.2 pF bypass keeps the feed's reactance out of the tank.
* L_out must stay near 0.9 nH. At 1.12 nH and above, with the port trap in place,
* the core rang at 40 GHz in common mode with no drive at ff_cold (quiet bench).
XLout out nfeed kaods_lout l=0.9n
XRfeed vcc nfeed gnd rsil w=2u l=16.74u
XCfeed nfeed gnd cap_cmim w=28u l=28u

* series arm
* 200 fF in series with a parallel block resonant at 48.25 GHz (0.3 nH, 36.3 fF).
* The block is about 900 ohm at 48.25 GHz and 61 ohm inductive at 24 GHz, so
* the arm is a net series inductance of about 28 ohm at 24 GHz and the series
* cap takes over below it: a band-pass section.
XCser out nser cap_cmim w=11.5u l=11.5u
XLbl nser rfout kaods_ltrap l=0.3n
XCbl nser rfout cap_cmim w=4.87u l=4.87u

* port trap
* Series resonant at 48.25 GHz (0.3 nH, 36.3 fF) across the 50 ohm port. At
* 24 GHz it is a 48 fF shunt cap, the shunt arm of the low-pass section.
XLtp rfout ntp kaods_ltrap l=0.3n
XCtp ntp gnd cap_cmim w=4.87u l=4.87u

.ends kaods_outnet
