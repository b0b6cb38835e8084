KAODS tail DAC: code steps and power-down release into the VCO pair

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* events (ns): 2 code 15, 7 code 0, 12 code 7, 17 code 8, 22 pd, 27 release
.param edge=15p

Vcc vcc 0 {vdd}
Iref vcc iref 50u

Xbias iref ref_tail ref_det ref_core vvar vcc 0 kaods_bias
Xtail tail c0 c1 c2 c3 pd ref_tail vcc 0 kaods_tail

* the other references land in diodes
XMDD ref_det ref_det 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=1.88p ad=1.52p ps=14.08u pd=9.52u
XMDC ref_core ref_core 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=4.3p ad=3.8p ps=27.1u pd=21.52u

* VCO pair as the load, bases biased at vcc as in kaods_vco
Vmeas emit tail 0
XQ1 vcc bp emit 0 npn13G2 Nx=4
XQ2 vcc bn emit 0 npn13G2 Nx=4
XRB1 bp vcc 0 rppd w=0.5u l=5.5u
XRB2 bn vcc 0 rppd w=0.5u l=5.5u

* code and power-down through kit buffers
Xbc0 c0 c0s vcc 0 sg13g2_buf_1
Xbc1 c1 c1s vcc 0 sg13g2_buf_1
Xbc2 c2 c2s vcc 0 sg13g2_buf_1
Xbc3 c3 c3s vcc 0 sg13g2_buf_1
Xbpd pd pds vcc 0 sg13g2_buf_1
Vc0 c0s 0 pwl(0 0 2n 0 {2n+edge} {vdd} 7n {vdd} {7n+edge} 0 12n 0 {12n+edge} {vdd} 17n {vdd} {17n+edge} 0)
Vc1 c1s 0 pwl(0 0 2n 0 {2n+edge} {vdd} 7n {vdd} {7n+edge} 0 12n 0 {12n+edge} {vdd} 17n {vdd} {17n+edge} 0)
Vc2 c2s 0 pwl(0 0 2n 0 {2n+edge} {vdd} 7n {vdd} {7n+edge} 0 12n 0 {12n+edge} {vdd} 17n {vdd} {17n+edge} 0)
Vc3 c3s 0 pwl(0 0 2n 0 {2n+edge} {vdd} 7n {vdd} {7n+edge} 0 17n 0 {17n+edge} {vdd})
Vpd pds 0 pwl(0 0 22n 0 {22n+edge} {vdd} 27n {vdd} {27n+edge} 0)

.control
set num_threads=1
save i(vmeas) v(tail) v(xtail.line)
tran 1p 32n 0 2p
write tail_step.raw i(vmeas) v(tail) v(xtail.line)
shell python3 $ROOT/benches/run_time.py
.endc
.end
