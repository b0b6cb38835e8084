KAODS comparator at the detector's extreme common modes

* Eight 3 ns segments, each starting 0.1 ns after a rising clock edge:
* common mode 0.3 V then 0.5 V, differential +5, -5, +50, -50 mV.
* The comparator evaluates on the falling edge, so every segment's first
* decision comes 0.4 ns after its inputs change and flips q.
.param cm_lo=0.3 cm_hi=0.5 tr=20p
.param t0=1.1n tseg=3n

Vdd vcc 0 {vdd}

* 1 GHz clock through 50 ohm, 25 ps edges, falling at 0.5 ns + k ns
Vclk clk_src 0 dc 0 PULSE({vdd} 0 0.5n 25p 25p 475p 1n)
Rclk clk_src clk 50

* inputs: detector stand-in with its hold capacitance behind 100 ohm
Vinp inp_src 0 dc {cm_hi+0.025} PWL(0 {cm_lo-0.025}
+ {t0} {cm_lo-0.025} {t0+tr} {cm_lo+0.0025}
+ {t0+tseg} {cm_lo+0.0025} {t0+tseg+tr} {cm_lo-0.0025}
+ {t0+2*tseg} {cm_lo-0.0025} {t0+2*tseg+tr} {cm_lo+0.025}
+ {t0+3*tseg} {cm_lo+0.025} {t0+3*tseg+tr} {cm_lo-0.025}
+ {t0+4*tseg} {cm_lo-0.025} {t0+4*tseg+tr} {cm_hi+0.0025}
+ {t0+5*tseg} {cm_hi+0.0025} {t0+5*tseg+tr} {cm_hi-0.0025}
+ {t0+6*tseg} {cm_hi-0.0025} {t0+6*tseg+tr} {cm_hi+0.025}
+ {t0+7*tseg} {cm_hi+0.025} {t0+7*tseg+tr} {cm_hi-0.025})
Vinn inn_src 0 dc {cm_hi-0.025} PWL(0 {cm_lo+0.025}
+ {t0} {cm_lo+0.025} {t0+tr} {cm_lo-0.0025}
+ {t0+tseg} {cm_lo-0.0025} {t0+tseg+tr} {cm_lo+0.0025}
+ {t0+2*tseg} {cm_lo+0.0025} {t0+2*tseg+tr} {cm_lo-0.025}
+ {t0+3*tseg} {cm_lo-0.025} {t0+3*tseg+tr} {cm_lo+0.025}
+ {t0+4*tseg} {cm_lo+0.025} {t0+4*tseg+tr} {cm_hi-0.0025}
+ {t0+5*tseg} {cm_hi-0.0025} {t0+5*tseg+tr} {cm_hi+0.0025}
+ {t0+6*tseg} {cm_hi+0.0025} {t0+6*tseg+tr} {cm_hi-0.025}
+ {t0+7*tseg} {cm_hi-0.025} {t0+7*tseg+tr} {cm_hi+0.025})
Rinp inp_src inp 100
Rinn inn_src inn 100
Chp inp 0 0.8p
Chn inn 0 0.8p

XDUT inp inn clk q vcc 0 kaods_cmp

* next stage: one standard-cell input
Cq q 0 3f

* Copy of the input pair's well divider in kaods_cmp, unloaded. The well's junction
* current lifts the well above it by that current times the divider's resistance.
Vwell vcc well_top 0
XRW1 well_top well_copy 0 rhigh w=0.5u l=7u
XRW2 well_copy 0 0 rhigh w=0.5u l=10u

* the SR latch starts cleared
.ic v(q)=0

* The operating point below starts from the decision its inputs ask for (o2 high),
* because left alone it settles on the latch's balanced point.
.nodeset v(xdut.o1)=0 v(xdut.o2)={vdd}

.control
set num_threads=1
save v(clk) v(q) v(inp) v(inn) v(xdut.well) v(well_copy) i(vwell)
tran 1p 25.5n 0 2p
write cmp.raw v(clk) v(q) v(inp) v(inn)

* Well junction current, held evaluating: the dc values put the clock low and the
* inputs at 0.5 V common mode, where the tail sits highest above the well.
op
write cmp_well.raw v(xdut.well) v(well_copy) i(vwell)
shell python3 $ROOT/benches/run_time.py
.endc
.end
