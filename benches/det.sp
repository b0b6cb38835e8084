KAODS detector at single-ended peaks just above and below the threshold

* threshold pair, one value at every corner
.param thr_p_v=1.12 thr_n_v=0.95
* tank stand-in: 12.0625 GHz, 225 ohm a side; amplitude 0.26, 0.22, 0.26 V
* single-ended peak, stepped at whole cycles (84 and 156 of 216)
.param fvco=12.0625g a_hi=0.26 a_lo=0.22
.param t1={84/fvco} t2={156/fvco}

Vdd vcc 0 {vdd}

* bias reference and threshold
Iref vcc ref 40u
Rref vcc ref 1meg
Vthp thr_p_src 0 {thr_p_v}
Vthn thr_n_src 0 {thr_n_v}
Rthp thr_p_src thr_p 1k
Rthn thr_n_src thr_n 1k

* tank stand-in
Vamp amp 0 PWL(0 {a_hi} {t1} {a_hi} {t1+10p} {a_lo} {t2} {a_lo} {t2+10p} {a_hi})
Bsp sp 0 V = {vdd} + v(amp)*sin(2*pi*{fvco}*time)
Bsn sn 0 V = {vdd} - v(amp)*sin(2*pi*{fvco}*time)
Rsp sp tp 225
Rsn sn tn 225

XDET tp tn thr_p thr_n vdet vrep ref vcc 0 kaods_det

* next stage: the comparator on the bench clock
Vclk clk_src 0 PULSE({vdd} 0 0.5n 25p 25p 475p 1n)
Rclk clk_src clk 50
XCMP vdet vrep clk q vcc 0 kaods_cmp
Cq q 0 3f

* the SR latch starts cleared
.ic v(q)=0

.control
set num_threads=1
save v(tp) v(tn) v(vdet) v(vrep) v(q)
tran 0.5p 17.9067n 0 1p
write det.raw v(tp) v(tn) v(vdet) v(vrep) v(q)
shell python3 $ROOT/benches/run_time.py
.endc
.end
