* KAODS phase-noise estimate: the VCO tank with its real loads, small signal
* benches/phase_noise.py writes the deck that includes this file, with the
* kit's corner, the cells and the parameters band_b0..2, code_c0..3 and vtune.

* supply and reference current
Vcc vcc 0 {vdd}
Iref vcc iref 50u
Rrefp vcc iref 1meg

* oscillator at the searched band, code and tune
Xbias iref ref_tail ref_det ref_core vvar vcc 0 kaods_bias
Xtail tail c0 c1 c2 c3 pd ref_tail vcc 0 kaods_tail
Xvco tp tn tail vtune_in vvar vcc 0 kaods_vco
Xband tp tn b0 b1 b2 vcc 0 kaods_band
Xlvco tp tn vcc kaods_lvco

* The pair's bases are held at their operating point by 100 pF each, which
* opens the cross-coupling for AC. The pair then loads the tank with its
* output conductance and capacitance but gives no negative resistance.
Cbp xvco.bp 0 100p
Cbn xvco.bn 0 100p

* the tank's loads: detector and comparator at the bench threshold, driver,
* T1, doubler and output network into 50 ohm
Xdet tp tn thr_p thr_n vdet vrep ref_det vcc 0 kaods_det
Xcmp vdet vrep clk q vcc 0 kaods_cmp
Vclk clk_src 0 0
Rclk clk_src clk 50
Vthp thp_src 0 1.12
Rthp thp_src thr_p 1k
Vthn thn_src 0 0.95
Rthn thn_src thr_n 1k
Xcore tp tn dcp dcn vfeed dbp dbn dbct out gtail vcc 0 kaods_core
Xcbias ref_core gtail dbct vcc 0 kaods_core_bias
Xt1 dcp dcn vfeed dbp dbn dbct kaods_t1
Xout out rfout vcc 0 kaods_outnet
Rload rfout 0 50

* tail code and power-down through kit buffers
Xbc0 c0 c0s vcc 0 sg13g2_buf_1
Xbc1 c1 c1s vcc 0 sg13g2_buf_1
Xbc2 c2 c2s vcc 0 sg13g2_buf_1
Xbc3 c3 c3s vcc 0 sg13g2_buf_1
Xbpd pd pds vcc 0 sg13g2_buf_1
Vc0 c0s 0 {code_c0*vdd}
Vc1 c1s 0 {code_c1*vdd}
Vc2 c2s 0 {code_c2*vdd}
Vc3 c3s 0 {code_c3*vdd}
Vpd pds 0 0

* band bits and vtune through 1 kohm
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rvt vtune vtune_in 1k
Vb0 b0s 0 {band_b0*vdd}
Vb1 b1s 0 {band_b1*vdd}
Vb2 b2s 0 {band_b2*vdd}
Vvt vtune 0 {vtune}

* unit AC current into tp, out of tn
Iin tn tp dc 0 ac 1

.control
set num_threads=1
op
print v(tail) v(xvco.bp) i(vcc)

* impedance and output noise on one grid, around the tank
ac lin 241 9g 15g
write pn_ac.raw v(tp) v(tn)
noise v(tp,tn) Iin lin 241 9g 15g 1
setplot noise1
write pn_noise.raw all

* the pair's emitters at low frequency, for the flicker corner
noise v(tail) Iin dec 10 1k 1g 1
setplot noise3
write pn_tail.raw all
.endc
