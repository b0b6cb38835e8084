KAODS search logic in d_cosim with the comparator as transistors

* Two searches: the plant threshold sits at 6.5 codes (lowest clearing code 7,
* so the search keeps code 8), then above code 15 (code 15 and fail).
.param lsb=0.0435 thr_a={6.5*lsb} thr_b={16.5*lsb}

Vdd vcc 0 {vdd}

* 1 GHz bench clock, 25 ps edges
Vclk clk_src 0 PULSE({vdd} 0 0.5n 25p 25p 475p 1n)
Rclk clk_src clk 50

* reset released at 3.3 ns; en high 5.3 to 60.3 ns and again from 65.3 ns
Vrst rst_src 0 PWL(0 0 3.3n 0 3.33n {vdd})
Ven en_src 0 PWL(0 0 5.3n 0 5.33n {vdd} 60.3n {vdd} 60.33n 0 65.3n 0 65.33n {vdd})
Rrst rst_src rst_n 1k
Ren en_src en 1k
Crst rst_n 0 5f
Cen en 0 5f

* logic: bridges with real edges around the Icarus model
* One switching level: a band between in_low and in_high reads as x, and Verilog
* counts both 0 to x and x to 1 as rising edges.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kaods_search.vvp"] delay=10p

Aclk [clk rst_n en q] [clk_d rst_d en_d dec_d] to_logic
Asearch [dec_d en_d rst_d clk_d] [fail_d done_d code3_d code2_d code1_d code0_d] search
Aout [code0_d code1_d code2_d code3_d done_d fail_d] [code0_l code1_l code2_l code3_l done fail] to_analog

* code bits into the analog side through kit standard cells
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Xbuf0 c0 code0_l vcc 0 sg13g2_buf_1
Xbuf1 c1 code1_l vcc 0 sg13g2_buf_1
Xbuf2 c2 code2_l vcc 0 sg13g2_buf_1
Xbuf3 c3 code3_l vcc 0 sg13g2_buf_1

* plant: the level follows the code with a 1.7 ns settling, standing in for tank and
* detector; it is driven stiffly into 2 pF so that comparator kickback stays small
Cc0 c0 0 5f
Cc1 c1 0 5f
Cc2 c2 0 5f
Cc3 c3 0 5f
Bplant level_src 0 V = {lsb}*(v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3))
Rlevel level_src level 870
Clevel level 0 2p

* threshold side: the same source impedance, so that kickback stays common mode
Vthr thr_src 0 PWL(0 {thr_a*vdd} 62n {thr_a*vdd} 62.1n {thr_b*vdd})
Rthr thr_src thr 870
Cthr thr 0 2p

XCMP level thr clk q vcc 0 kaods_cmp

* the SR latch starts cleared
.ic v(q)=0

.control
set num_threads=1
save v(clk) v(en) v(done) v(fail) v(c0) v(c1) v(c2) v(c3) v(q) v(level) v(thr)
tran 2p 112n 0 2p
write search.raw v(clk) v(en) v(done) v(fail) v(c0) v(c1) v(c2) v(c3) v(q) v(level) v(thr)
shell python3 $ROOT/benches/run_time.py
.endc
.end
