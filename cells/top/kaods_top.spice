* KAODS whole circuit: blocks, coils, output network and logic buffers

.subckt kaods_top rfout tp tn vcc gnd iref vtune b0 b1 b2 thr_p thr_n clk code0 code1 code2 code3 pd_in dec

* bias and references
Xbias iref ref_tail ref_det ref_core vvar vcc gnd kaods_bias

* oscillator
Xlvco tp tn vcc kaods_lvco
Xvco tp tn tail vtune vvar vcc gnd kaods_vco
Xband tp tn b0 b1 b2 vcc gnd kaods_band
Xtail tail c0 c1 c2 c3 pd ref_tail vcc gnd kaods_tail

* logic to tail through kit standard cells
Xbuf0 c0 code0 vcc gnd sg13g2_buf_1
Xbuf1 c1 code1 vcc gnd sg13g2_buf_1
Xbuf2 c2 code2 vcc gnd sg13g2_buf_1
Xbuf3 c3 code3 vcc gnd sg13g2_buf_1
Xbufpd pd pd_in vcc gnd sg13g2_buf_1

* amplitude detector and comparator
Xdet tp tn thr_p thr_n vdet vrep ref_det vcc gnd kaods_det
Xcmp vdet vrep clk q vcc gnd kaods_cmp
Xbufq dec q vcc gnd sg13g2_buf_1

* driver, transformer, doubler and output network
Xcore tp tn dcp dcn vfeed dbp dbn dbct out gtail vcc gnd kaods_core
Xcbias ref_core gtail dbct vcc gnd kaods_core_bias
Xt1 dcp dcn vfeed dbp dbn dbct kaods_t1
Xout out rfout vcc gnd kaods_outnet

.ends kaods_top
