* kaods_outnet: 24 GHz collector tank and high-pass L-section to 50 ohm

.subckt kaods_outnet out rfout vcc gnd

* shunt coil and its feed
* The 100 ohm feed is the output limiter. At high drive the doubler's DC current
* pulls the collector DC down, the collectors clip near 0.2 V, and the collector peak
* stays at 1.53 V at ff_cold while ss_hot still swings freely at 0.4 V drive.
* The 1.2 pF bypass keeps the network loss at 1.0 to 1.3 dB over the corners.
XLout out nfeed kaods_lout l=0.31n
XRfeed vcc nfeed gnd rsil w=2u l=27u
XCfeed nfeed gnd cap_cmim w=28u l=28u

* series cap to the 50 ohm port
* 132 fF, 50 ohm of reactance at 24.125 GHz
XCser out rfout cap_cmim w=9.4u l=9.4u

.ends kaods_outnet
