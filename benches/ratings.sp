KAODS ratings: thin-oxide terminal peaks on the tank at code 15

.include $ROOT/cells/top/kaods_coils.spice
.include $ROOT/cells/top/kaods_outnet.spice
.include $ROOT/cells/top/kaods_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Band 0 swings most at code 15 at ff_cold and ss_cold, over every band at both
* tune ends (runs RT1 and RT2). At a 0.5 ps step the peak read 8 mV lower than
* at 1 ps at ff_cold (runs RT3 and RT5). The swing still falls by about 1% over
* the window, so the peak is read slightly high.
.param band=0 tune_low=0.2 tune_high=0.9 step=1p stop=2.6n
.param kick=8m
.csparam step={step} stop={stop} tune_low={tune_low}

* supply, reference current and detector threshold as in the chain
Vsup vsup 0 {vdd}
Rsup vsup vcc 0.1
Vref vref 0 {vdd}
Iref vref iref 50u
Rrefp vref iref 1meg
Vthp thp_src 0 1.12
Rthp thp_src thr_p 1k
Vthn thn_src 0 0.95
Rthn thn_src thr_n 1k

* code 15 and power-down low, the reset state with en low
Vc0 code0 0 {vdd}
Vc1 code1 0 {vdd}
Vc2 code2 0 {vdd}
Vc3 code3 0 {vdd}
Vpd pd 0 0

* band bits and tune
Vb0 b0_src 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vb2 b2_src 0 {vdd*floor(band/4)}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Vtune tune_src 0 {tune_high}
Rtune tune_src vtune 100

* comparator clock, a smooth source as in the chain
Bclk clk_src 0 v = {vdd}/2*(1+tanh(14*sin(6.283185307e9*(time-0.5n))))
Rclk clk_src clk 50

* Kick the tank to about half its final swing, so that it settles within the run.
Ikick tp tn pwl(0 0 20p 0 25p {kick} 35p {kick} 40p 0)

Xtop rfout tp tn vcc 0 iref vtune b0 b1 b2 thr_p thr_n clk code0 code1 code2 code3 pd dec kaods_top
Rload rfout 0 50

* every net of the thin-oxide devices that the post script reads
.save v(tp) v(tn) v(vtune) v(b0) v(b1) v(b2)
+ v(xtop.xband.p0) v(xtop.xband.n0) v(xtop.xband.p1) v(xtop.xband.n1) v(xtop.xband.p2) v(xtop.xband.n2)
+ v(xtop.xvco.gp) v(xtop.xvco.gn)
+ v(xtop.tail) v(xtop.xtail.line) v(xtop.xtail.pdb)
+ v(xtop.xtail.en0) v(xtop.xtail.en1) v(xtop.xtail.en2) v(xtop.xtail.en3)
+ v(xtop.xtail.sf0) v(xtop.xtail.sf1) v(xtop.xtail.sf2) v(xtop.xtail.sf3) v(xtop.xtail.sf4) v(xtop.xtail.sf5)
+ v(xtop.xtail.sf6) v(xtop.xtail.sf7) v(xtop.xtail.sf8) v(xtop.xtail.sf9) v(xtop.xtail.sf10) v(xtop.xtail.sf11)
+ v(xtop.xtail.sf12) v(xtop.xtail.sf13) v(xtop.xtail.sf14) v(xtop.xtail.sf15) v(xtop.xtail.sf16)
+ v(xtop.xtail.s0a) v(xtop.xtail.s1a) v(xtop.xtail.s1b) v(xtop.xtail.s2a) v(xtop.xtail.s2b) v(xtop.xtail.s2c)
+ v(xtop.xtail.s2d) v(xtop.xtail.s3a) v(xtop.xtail.s3b) v(xtop.xtail.s3c) v(xtop.xtail.s3d) v(xtop.xtail.s3e)
+ v(xtop.xtail.s3f) v(xtop.xtail.s3g) v(xtop.xtail.s3h)

.control
set num_threads=1

* The varactors peak at the top of the tune range, the band switches at the
* bottom, where the swing is larger.
tran $&step $&stop 0 $&step
write ratings_tune0v9.raw

* a second transient in one session stopped at its first point without a reset
reset
alter vtune dc = $&tune_low
tran $&step $&stop 0 $&step
write ratings_tune0v2.raw
shell python3 $ROOT/benches/run_time.py
.endc
.end
