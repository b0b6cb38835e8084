KAODS VCO: tank, band bank, tail DAC and bias, code sweep, start-up and band table

.include $ROOT/cells/top/kaods_coils.spice
.include $ROOT/cells/top/kaods_outnet.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* first transient (ns): code 0 with a kick at 0.1, codes 1 to 15 from 8, 3 ns each,
* power-down at 53 with code 8, release at 55
* second transient: code 8 from the start with a kick at 0.1, then from 4 ns every
* band at vtune 0.2 and 0.9, 2 ns each
.param tk1=0.1n tcode=8n tstep=3n tpd=53n trel=55n tband=100n tpoint=2n c3init=0
.param edge=15p

* supply and reference current
Vcc vcc 0 {vdd}
Iref vcc iref 50u
Rrefp vcc iref 1meg

* blocks under test
Xbias iref ref_tail ref_det ref_core vvar vcc 0 kaods_bias
Xtail tail c0 c1 c2 c3 pd ref_tail vcc 0 kaods_tail
Xvco tp tn tail vtune_in vvar vcc 0 kaods_vco
Xband tp tn b0 b1 b2 vcc 0 kaods_band
Xlvco tp tn vcc kaods_lvco

* the VCO's own loads: detector and comparator at the bench threshold, driver,
* T1, doubler and output network into 50 ohm
Xdet tp tn thr_p thr_n vdet vrep ref_det vcc 0 kaods_det
Xcmp vdet vrep clk q vcc 0 kaods_cmp
* clock with 25 ps edges, falling through half the supply at 0.5 ns + k ns; a smooth
* source, because steps onto a pulse's corners stopped the saturated pair
Bclk clk_src 0 v = {vdd}/2*(1-tanh(14*sin(6.283185307e9*(time-0.5n))))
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
Vc0 c0s 0 pwl(0 0
+ {tcode+0*tstep} 0 {tcode+0*tstep+edge} {vdd} {tcode+1*tstep} {vdd} {tcode+1*tstep+edge} 0
+ {tcode+2*tstep} 0 {tcode+2*tstep+edge} {vdd} {tcode+3*tstep} {vdd} {tcode+3*tstep+edge} 0
+ {tcode+4*tstep} 0 {tcode+4*tstep+edge} {vdd} {tcode+5*tstep} {vdd} {tcode+5*tstep+edge} 0
+ {tcode+6*tstep} 0 {tcode+6*tstep+edge} {vdd} {tcode+7*tstep} {vdd} {tcode+7*tstep+edge} 0
+ {tcode+8*tstep} 0 {tcode+8*tstep+edge} {vdd} {tcode+9*tstep} {vdd} {tcode+9*tstep+edge} 0
+ {tcode+10*tstep} 0 {tcode+10*tstep+edge} {vdd} {tcode+11*tstep} {vdd} {tcode+11*tstep+edge} 0
+ {tcode+12*tstep} 0 {tcode+12*tstep+edge} {vdd} {tcode+13*tstep} {vdd} {tcode+13*tstep+edge} 0
+ {tcode+14*tstep} 0 {tcode+14*tstep+edge} {vdd} {tpd} {vdd} {tpd+edge} 0)
Vc1 c1s 0 pwl(0 0
+ {tcode+1*tstep} 0 {tcode+1*tstep+edge} {vdd} {tcode+3*tstep} {vdd} {tcode+3*tstep+edge} 0
+ {tcode+5*tstep} 0 {tcode+5*tstep+edge} {vdd} {tcode+7*tstep} {vdd} {tcode+7*tstep+edge} 0
+ {tcode+9*tstep} 0 {tcode+9*tstep+edge} {vdd} {tcode+11*tstep} {vdd} {tcode+11*tstep+edge} 0
+ {tcode+13*tstep} 0 {tcode+13*tstep+edge} {vdd} {tpd} {vdd} {tpd+edge} 0)
Vc2 c2s 0 pwl(0 0
+ {tcode+3*tstep} 0 {tcode+3*tstep+edge} {vdd} {tcode+7*tstep} {vdd} {tcode+7*tstep+edge} 0
+ {tcode+11*tstep} 0 {tcode+11*tstep+edge} {vdd} {tpd} {vdd} {tpd+edge} 0)
Vc3 c3s 0 pwl(0 {c3init*vdd} {tcode+7*tstep} {c3init*vdd} {tcode+7*tstep+edge} {vdd})
Vpd pds 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd} {trel} {vdd} {trel+edge} 0)

* band bits and vtune through 1 kohm
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rvt vtune vtune_in 1k
Vb0 b0s 0 pwl(0 {vdd}
+ {tband} {vdd} {tband+edge} 0
+ {tband+2*tpoint} 0 {tband+2*tpoint+edge} {vdd} {tband+4*tpoint} {vdd} {tband+4*tpoint+edge} 0
+ {tband+6*tpoint} 0 {tband+6*tpoint+edge} {vdd} {tband+8*tpoint} {vdd} {tband+8*tpoint+edge} 0
+ {tband+10*tpoint} 0 {tband+10*tpoint+edge} {vdd} {tband+12*tpoint} {vdd} {tband+12*tpoint+edge} 0
+ {tband+14*tpoint} 0 {tband+14*tpoint+edge} {vdd})
Vb1 b1s 0 pwl(0 {vdd}
+ {tband} {vdd} {tband+edge} 0
+ {tband+4*tpoint} 0 {tband+4*tpoint+edge} {vdd} {tband+8*tpoint} {vdd} {tband+8*tpoint+edge} 0
+ {tband+12*tpoint} 0 {tband+12*tpoint+edge} {vdd})
Vb2 b2s 0 pwl(0 0 {tband+8*tpoint} 0 {tband+8*tpoint+edge} {vdd})
Vvt vtune 0 pwl(0 0.55 {tband} 0.55 {tband+edge} 0.2
+ {tband+1*tpoint} 0.2 {tband+1*tpoint+edge} 0.9 {tband+2*tpoint} 0.9 {tband+2*tpoint+edge} 0.2
+ {tband+3*tpoint} 0.2 {tband+3*tpoint+edge} 0.9 {tband+4*tpoint} 0.9 {tband+4*tpoint+edge} 0.2
+ {tband+5*tpoint} 0.2 {tband+5*tpoint+edge} 0.9 {tband+6*tpoint} 0.9 {tband+6*tpoint+edge} 0.2
+ {tband+7*tpoint} 0.2 {tband+7*tpoint+edge} 0.9 {tband+8*tpoint} 0.9 {tband+8*tpoint+edge} 0.2
+ {tband+9*tpoint} 0.2 {tband+9*tpoint+edge} 0.9 {tband+10*tpoint} 0.9 {tband+10*tpoint+edge} 0.2
+ {tband+11*tpoint} 0.2 {tband+11*tpoint+edge} 0.9 {tband+12*tpoint} 0.9 {tband+12*tpoint+edge} 0.2
+ {tband+13*tpoint} 0.2 {tband+13*tpoint+edge} 0.9 {tband+14*tpoint} 0.9 {tband+14*tpoint+edge} 0.2
+ {tband+15*tpoint} 0.2 {tband+15*tpoint+edge} 0.9)

* 1 mV differential kick, 22 uA for 10 ps into about 220 fF
Ik tn tp pwl(0 0 {tk1} 0 {tk1+2p} 22u {tk1+12p} 22u {tk1+14p} 0)

.control
set num_threads=1
save v(tp) v(tn) v(tail) i(vcc)
tran 1p 60n 0 1p
write vco.raw v(tp) v(tn) v(tail) i(vcc)

* band table with trapezoidal steps, because gear reads a free-running tank low
alterparam tcode=200n
alterparam tpd=300n
alterparam trel=310n
alterparam tband=4n
alterparam c3init=1
reset
option method=trap
tran 0.5p 36n 0 0.5p
write vco_band.raw v(tp) v(tn)
.endc
.end
