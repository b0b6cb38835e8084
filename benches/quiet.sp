KAODS core stability: kicks with and without drive

.include $ROOT/cells/top/kaods_coils.spice
.include $ROOT/cells/top/kaods_outnet.spice

.param fdrive=12.0625g src_hi=2.80 tkick=4n

* one copy of the core bench circuit
.subckt quiet_copy sp sn dbp dbct out vcc vcore gnd
Iref vcc ref 100u
Rref vcc ref 1meg
Xlvco tp tn vcc kaods_lvco
Ctank tp tn 200f
Rsp sp tp 900
Rsn sn tn 900
Xcore tp tn dcp dcn vfeed dbp dbn dbct out gtail vcore gnd kaods_core
Xcbias ref gtail dbct vcore gnd kaods_core_bias
Xt1 dcp dcn vfeed dbp dbn dbct kaods_t1
Xout out rfout vcore gnd kaods_outnet
Rload rfout gnd 50
.ends quiet_copy

Vdd vcc 0 {vdd}
Vcore vcore 0 {vdd}

* three copies share one time grid, so the kicked and unkicked runs can be
* subtracted without interpolation noise
* idle: no drive, kick into one doubler base
Xidle vcc vcc idle_b idle_ct idle_out vcc vcore 0 quiet_copy
Ikick_idle 0 idle_b pulse(0 1m {tkick} 10p 10p 20p)

* driven at 0.8 V differential peak, with and without a kick at the T1 secondary tap
Vsp sp vcc dc 0 sin(0 {src_hi/2} {fdrive})
Vsn sn vcc dc 0 sin(0 {-src_hi/2} {fdrive})
Xref sp sn ref_b ref_ct ref_out vcc vcore 0 quiet_copy
Xkick sp sn kick_b kick_ct kick_out vcc vcore 0 quiet_copy
Ikick_ct 0 kick_ct pulse(0 2m {tkick} 10p 10p 20p)

.control
set num_threads=1
save v(idle_b) v(idle_out) v(ref_b) v(ref_out) v(kick_b) v(kick_out)
tran 0.5p 10n 0 1p
write quiet.raw v(idle_b) v(idle_out) v(ref_b) v(ref_out) v(kick_b) v(kick_out)
shell python3 $ROOT/benches/run_time.py
.endc
.end
