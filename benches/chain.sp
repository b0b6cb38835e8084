KAODS chain: whole circuit with the search logic in d_cosim

.include $ROOT/cells/top/kaods_coils.spice
.include $ROOT/cells/top/kaods_outnet.spice
.include $ROOT/cells/top/kaods_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* bench settings: band and tune for the search, the threshold pair, the band sweep step
.param band_run=3 vtune_run=0.55
.param thr_n=0.95 thr_peak=0.17
.param band_step=0.25p
.csparam band_step={band_step} vtune_run={vtune_run}

* a tighter current tolerance: at the default the doubler stopped the typical run
* at 33 ns with a vanishing time step
.option maxord=2 abstol=1e-13

* supply through its source impedance, the reference current and thresholds on their own sources
Vsup vsup 0 {vdd}
Rsup vsup vcc 0.1
Vref vref 0 {vdd}
Iref vref iref 50u
Rrefp vref iref 1meg
Vthp thp_src 0 {thr_n+thr_peak}
Rthp thp_src thr_p 1k
Vthn thn_src 0 {thr_n}
Rthn thn_src thr_n 1k

* tune and band pins: first transient at one setting, band sweep in the second
Vtune tune_src 0 pwl(0 {vtune_run} 1 {vtune_run})
Rtune tune_src vtune 100
.param b0_run={vdd*(band_run-2*floor(band_run/2))}
.param b1_run={vdd*(floor(band_run/2)-2*floor(band_run/4))}
.param b2_run={vdd*floor(band_run/4)}
.csparam b0_run={b0_run} b1_run={b1_run} b2_run={b2_run}
Vb0 b0_src 0 pwl(0 {b0_run} 1 {b0_run})
Vb1 b1_src 0 pwl(0 {b1_run} 1 {b1_run})
Vb2 b2_src 0 pwl(0 {b2_run} 1 {b2_run})
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k

* 1 GHz clock with 25 ps edges: rising edges at 0.5 ns + k ns
Vclk clk_src 0 pulse(0 {vdd} 0.5n 25p 25p 475p 1n)
Rclk clk_src clk 50

* reset released at 1.2 ns, enable at 3.2 ns; power-down from 58.2 to 63.2 ns
Vrst rst_src 0 pwl(0 0 1.2n 0 1.23n {vdd})
Ven en_src 0 pwl(0 0 3.2n 0 3.23n {vdd})
Vpd pd_src 0 pwl(0 0 58.2n 0 58.23n {vdd} 63.2n {vdd} 63.23n 0)
Rrst rst_src rst_n 1k
Ren en_src en 1k
Rpd pd_src pd 50
Crst rst_n 0 5f
Cen en 0 5f

* 1 mV differential kick into the tank (0.22 fC on about 220 fF), in place of
* noise: before the search, and at the start of the second circuit
Ikick tp tn pwl(0 0 0.3n 0 0.305n 22u 0.315n 22u 0.32n 0)

* search logic, bridges with real edges
* one switching level: an x band between two levels reads as two clock edges
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kaods_search.vvp"] delay=10p
Ain [clk rst_n en dec] [clk_d rst_d en_d dec_d] to_logic
Asearch [dec_d en_d rst_d clk_d] [fail_d done_d code3_d code2_d code1_d code0_d] search
Aout [code0_d code1_d code2_d code3_d done_d fail_d] [code0_l code1_l code2_l code3_l done fail] to_analog

* code pins: the logic's bridge, or a held code for the band sweep
Rsel0 code0_l code0 1
Rsel1 code1_l code1 1
Rsel2 code2_l code2 1
Rsel3 code3_l code3 1
Vhold0 hold0 0 0
Vhold1 hold1 0 0
Vhold2 hold2 0 0
Vhold3 hold3 0 0
Rhold0 hold0 code0 1e12
Rhold1 hold1 code1 1e12
Rhold2 hold2 code2 1e12
Rhold3 hold3 code3 1e12

* whole circuit and its 50 ohm port
Xtop rfout tp tn vcc 0 iref vtune b0 b1 b2 thr_p thr_n clk code0 code1 code2 code3 pd dec kaods_top
Rload rfout 0 50

.control
set num_threads=1

* first transient: kick, search, amplitude and power, power-down and restart
save v(tp) v(tn) v(rfout) i(vsup) v(vcc) v(en) v(done) v(fail) v(pd) v(code0) v(code1) v(code2) v(code3) v(xtop.tail) v(xtop.vdet) v(xtop.vrep) @q.xtop.xvco.xq1.qnpn13g2[ie] @q.xtop.xvco.xq2.qnpn13g2[ie]
tran 0.5p 68.2n 0 1p
write chain_search.raw v(tp) v(tn) v(rfout) i(vsup) v(vcc) v(en) v(done) v(fail) v(pd) v(code0) v(code1) v(code2) v(code3) v(xtop.tail) v(xtop.vdet) v(xtop.vrep) @q.xtop.xvco.xq1.qnpn13g2[ie] @q.xtop.xvco.xq2.qnpn13g2[ie]

* second circuit: the same deck with the logic taken out and the searched code
* held through the same standard cells, started from its operating point so
* that the tail is settled before the kick
let last = length(time) - 1
let vddv = v(vcc)[0]
let bit0 = v(code0)[last] gt vddv/2
let bit1 = v(code1)[last] gt vddv/2
let bit2 = v(code2)[last] gt vddv/2
let bit3 = v(code3)[last] gt vddv/2
set vdd_level = "$&vddv"
set band_bit0 = "$&b0_run"
set band_bit1 = "$&b1_run"
set band_bit2 = "$&b2_run"
set tune_level = "$&vtune_run"
shell python3 $ROOT/benches/chain_band_deck.py run.sp chain_band.cir $&bit0 $&bit1 $&bit2 $&bit3
source chain_band.cir

* start-up from the kick at 0.3 ns at the first transient's band and tune, then
* bands 0 to 7 for 1.2 ns each from 4.5 ns at vtune 0.2 V and from 15.6 ns at 0.9 V
alter @vb0[pwl] = [ 0 $band_bit0 4.5e-9 $band_bit0 4.52e-9 0 5.7e-9 0 5.72e-9 $vdd_level 6.9e-9 $vdd_level 6.92e-9 0 8.1e-9 0 8.12e-9 $vdd_level 9.3e-9 $vdd_level 9.32e-9 0 10.5e-9 0 10.52e-9 $vdd_level 11.7e-9 $vdd_level 11.72e-9 0 12.9e-9 0 12.92e-9 $vdd_level 14.1e-9 $vdd_level 14.12e-9 0 16.8e-9 0 16.82e-9 $vdd_level 18e-9 $vdd_level 18.02e-9 0 19.2e-9 0 19.22e-9 $vdd_level 20.4e-9 $vdd_level 20.42e-9 0 21.6e-9 0 21.62e-9 $vdd_level 22.8e-9 $vdd_level 22.82e-9 0 24e-9 0 24.02e-9 $vdd_level ]
alter @vb1[pwl] = [ 0 $band_bit1 4.5e-9 $band_bit1 4.52e-9 0 6.9e-9 0 6.92e-9 $vdd_level 9.3e-9 $vdd_level 9.32e-9 0 11.7e-9 0 11.72e-9 $vdd_level 14.1e-9 $vdd_level 14.12e-9 0 18e-9 0 18.02e-9 $vdd_level 20.4e-9 $vdd_level 20.42e-9 0 22.8e-9 0 22.82e-9 $vdd_level ]
alter @vb2[pwl] = [ 0 $band_bit2 4.5e-9 $band_bit2 4.52e-9 0 9.3e-9 0 9.32e-9 $vdd_level 14.1e-9 $vdd_level 14.12e-9 0 20.4e-9 0 20.42e-9 $vdd_level ]
alter @vtune[pwl] = [ 0 $tune_level 4.5e-9 $tune_level 4.55e-9 0.2 14.1e-9 0.2 14.15e-9 0.9 ]

* trapezoidal with a fine step: gear reads a free-running tank's frequency low
option method=trap
save v(tp) v(tn) v(code0) v(code1) v(code2) v(code3) v(vtune) v(b0) v(b1) v(b2)
tran $&band_step 25.2n 0 $&band_step
write chain_band.raw v(tp) v(tn) v(code0) v(code1) v(code2) v(code3) v(vtune) v(b0) v(b1) v(b2)
.endc
.end
