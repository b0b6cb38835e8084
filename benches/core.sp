KAODS core: driver, T1, doubler and output network driven at 12.0625 GHz

.include $ROOT/cells/top/kaods_coils.spice
.include $ROOT/cells/top/kaods_outnet.spice
* The core's DC bias stays schematic. Where it is a listed cell, signoff drops this copy.
.include $ROOT/cells/kaods_core_bias.spice

.param fdrive=12.0625g
* drive steps from 0.4 to 0.8 V differential peak at the tank at 16 ns (exactly 193 cycles)
.param src_lo=1.33 src_hi=2.80 tstep=16n

* supplies: the core and its output network on their own source for pdc
Vdd vcc 0 {vdd}
Vcore vcore 0 {vdd}

* reference current, sourced into ref
Iref vcc ref 100u
Rref vcc ref 1meg

* VCO tank stand-in: L_vco with its Q 10, the tank capacitance, and a
* differential source behind 900 ohm a side
Xlvco tp tn vcc kaods_lvco
Ctank tp tn 200f
Vsp1 sp1 vcc dc 0 sin(0 {src_lo/2} {fdrive})
Vsp2 sp sp1 dc 0 sin(0 {(src_hi-src_lo)/2} {fdrive} {tstep})
Vsn1 sn1 vcc dc 0 sin(0 {-src_lo/2} {fdrive})
Vsn2 sn sn1 dc 0 sin(0 {-(src_hi-src_lo)/2} {fdrive} {tstep})
Rsp sp tp 900
Rsn sn tn 900

* device under test
Xcore tp tn dcp dcn vfeed dbp dbn dbct out gtail vcore 0 kaods_core
Xcbias ref gtail dbct vcore 0 kaods_core_bias
Xt1 dcp dcn vfeed dbp dbn dbct kaods_t1
Xout out rfout vcore 0 kaods_outnet
Rload rfout 0 50

.control
set num_threads=1
* bp, bn and et are nets of the drawn top cell and keep their names in the extraction
save v(tp) v(tn) v(out) v(rfout) v(dbp) v(dbn) v(dcp) v(dcn) v(xcore.bp) v(xcore.bn) v(xcore.et) i(vcore)
tran 0.5p 32n 0 1p
write core.raw v(tp) v(tn) v(out) v(rfout) v(dbp) v(dbn) v(dcp) v(dcn) v(xcore.bp) v(xcore.bn) v(xcore.et) i(vcore)
shell python3 $ROOT/benches/run_time.py
.endc
.end
