* KAODS lumped coils and transformer, Q 10 at the design frequency

* L_vco: 0.8 nH differential, centre tap to vcc, Q 10 at 12.06 GHz
.subckt kaods_lvco tp tn ct
.param lhalf=0.4n q=10 f0=12.06g
L1 tp a {lhalf}
R1 a ct {6.283185307*f0*lhalf/q}
L2 tn b {lhalf}
R2 b ct {6.283185307*f0*lhalf/q}
.ends kaods_lvco

* T1: driver to doubler, 1:1.72 step-up, centre taps on both windings, Q 10 at 12.06 GHz
* Primary halves 0.32 nH, secondary halves 0.95 nH. Halves of a winding couple at 0.5
* and the windings at 0.7.
* The small primary keeps the driver's collector swing near 0.25 V, so its base-collector
* junction stays within 0.5 V forward, and the step-up gives the doubler 0.3 V a side
* at ss_hot. With 0.6 and 1.2 nH halves the primary resonated and the driver saturated.
.subckt kaods_t1 p1 p2 pct s1 s2 sct
.param lp=0.32n ls=0.95n kw=0.5 km=0.7 q=10 f0=12.06g
.param rp={6.2831853*f0*lp*(1+kw)/q} rs={6.2831853*f0*ls*(1+kw)/q}
Lp1 p1 xp1 {lp}
Rp1 xp1 pct {rp}
Lp2 pct xp2 {lp}
Rp2 xp2 p2 {rp}
Ls1 s1 xs1 {ls}
Rs1 xs1 sct {rs}
Ls2 sct xs2 {ls}
Rs2 xs2 s2 {rs}
Kp Lp1 Lp2 {kw}
Ks Ls1 Ls2 {kw}
K11 Lp1 Ls1 {km}
K22 Lp2 Ls2 {km}
K12 Lp1 Ls2 {km*kw}
K21 Lp2 Ls1 {km*kw}
.ends kaods_t1

* L_out: shunt coil at the doubler collectors, Q 10 at 24.125 GHz
.subckt kaods_lout a b
.param l=0.31n q=10 f0=24.125g
L1 a x {l}
R1 x b {6.2831853*f0*l/q}
.ends kaods_lout

* L_trap: coil of a series trap, Q 10 at its trap frequency f0 (48.25 GHz unless given)
.subckt kaods_ltrap a b
.param l=0.15n q=10 f0=48.25g
L1 a x {l}
R1 x b {6.2831853*f0*l/q}
.ends kaods_ltrap

