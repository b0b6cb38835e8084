KAODS threshold: tank peak where the comparator's decision flips, and the comparator's own offset

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* amp is the source's single-ended peak, offset_in the offset copy's differential input
.param fvco=12.0625g amp=0.25 offset_in=0 cm_in=0.33
.csparam vdd_level={vdd}

Vdd vcc 0 {vdd}

* references from the bias block, as in the chain
Iref vcc iref 50u
Rrefp vcc iref 1meg
Xbias iref ref_tail ref_det ref_core vvar vcc 0 kaods_bias
XMDT ref_tail ref_tail 0 0 sg13_lv_nmos w=8.75u l=0.35u ng=5 as=1.925p ad=1.925p ps=12.7u pd=12.7u
XMDC ref_core ref_core 0 0 sg13_lv_nmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=41.2u pd=41.2u

* threshold pair, one value at every corner
Vthp thp_src 0 1.12
Rthp thp_src thr_p 1k
Vthn thn_src 0 0.95
Rthn thn_src thr_n 1k

* tank stand-in: 12.0625 GHz behind 225 ohm a side
Vsp sp 0 sin({vdd} {amp} {fvco})
Vsn sn 0 sin({vdd} {-amp} {fvco})
Rsp sp tp 225
Rsn sn tn 225

* 1 GHz clock, 25 ps edges, falling at 0.5 ns + k ns
Vclk clk_src 0 pulse({vdd} 0 0.5n 25p 25p 475p 1n)
Rclk clk_src clk 50

* threshold path: detector, comparator and the standard cell that reads q
XDET tp tn thr_p thr_n vdet vrep ref_det vcc 0 kaods_det
XCMP vdet vrep clk q vcc 0 kaods_cmp
Xbufq dec q vcc 0 sg13g2_buf_1

* offset copy: a second comparator with its inputs on the detector's hold capacitance
* Behind 100 ohm the kick of one decision still left 0.5 mV at the next, so 20 ohm.
Voinp oinp_src 0 {cm_in+offset_in/2}
Voinn oinn_src 0 {cm_in-offset_in/2}
Roinp oinp_src oinp 20
Roinn oinn_src oinn 20
Coinp oinp 0 0.75p
Coinn oinn 0 0.75p
XCMPO oinp oinn clk oq vcc 0 kaods_cmp
Xbufo odec oq vcc 0 sg13g2_buf_1

* both latches start cleared
.ic v(q)=0 v(oq)=0

.control
set num_threads=1

* Both bisections share each trial. A trial runs from the operating point, and the
* decision read is the one taken at 3.5 ns, after the detector has settled. A decision
* on a fraction of a millivolt can take 500 ps, and the output latch holds it once the
* clock has risen at 4.0 ns, so the trial ends at 4.15 ns and reads it there.
* Keep the 1 ps step: at 2 ps the offset copy's flips moved by up to two bisection
* steps (runs TH1 and TH3).
save v(tp) v(tn) v(vdet) v(vrep) v(q) v(oinp) v(oinn) v(oq)
let amp_lo = 0.19
let amp_hi = 0.31
let offset_lo = -0.02
let offset_hi = 0.02
let trial = 0
while trial < 9
  let amp_mid = (amp_lo + amp_hi) / 2
  let offset_mid = (offset_lo + offset_hi) / 2
  alterparam amp = $&amp_mid
  alterparam offset_in = $&offset_mid
  reset
  tran 0.5p 4.15n 0 1p
  set index = $&trial
  set trialfile = threshold_{$index}.raw
  write $trialfile v(tp) v(tn) v(vdet) v(vrep) v(q) v(oinp) v(oinn) v(oq)

  let last = length(time) - 1
  if v(q)[last] > vdd_level / 2
    let amp_hi = amp_mid
  else
    let amp_lo = amp_mid
  end
  if v(oq)[last] > vdd_level / 2
    let offset_hi = offset_mid
  else
    let offset_lo = offset_mid
  end
  let trial = trial + 1
end
shell python3 $ROOT/benches/run_time.py
.endc
.end
