* kaods_cmp: PMOS-input StrongARM comparator with SR latch

.subckt kaods_cmp inp inn clk q vcc gnd

* tail, on while clk is low
XM1 tail clk vcc vcc sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* input pair
* Short L for speed at ss_cold, where 0.5 V common mode leaves |VGS| near 0.55 V against a
* 0.52 V threshold (lv_pmos.csv, ss_cold, L 0.13, 1 uA/um). The kit's 2 nm length draw then
* dominates the offset (about 4 mV sigma at tt, above the 2.2 mV*um Vt term).
* Wells are tied to the tail node to take the body effect off the threshold.
XM2 o1 inp tail tail sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XM3 o2 inn tail tail sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* regenerative pair
* The PMOS cross-coupled pair of the textbook StrongARM is left out. At ss_cold
* VTN + |VTP| is close to the 1.08 V rail and the stacked latch regenerated in over
* 400 ps, so the input pair feeds o1 and o2 directly and this pair must be wide enough
* to pull the losing side below the inverter threshold at tt.
XM4 o1 o2 gnd gnd sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XM5 o2 o1 gnd gnd sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* reset to ground while clk is high
XM6 o1 clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 o2 clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set and reset inverters
XM8 set_n o2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9 set_n o2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 reset_n o1 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 reset_n o1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NAND SR latch, q taken straight from it
XM12 q set_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM13 q latch_qb vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 q set_n stack_q gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM15 stack_q latch_qb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM16 latch_qb reset_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM17 latch_qb q vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM18 latch_qb reset_n stack_qb gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM19 stack_qb q gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads, removed once drawn
Cw1 tail gnd 6f
Cw2 o1 gnd 3f
Cw3 o2 gnd 3f
Cw4 inp gnd 4f
Cw5 inn gnd 4f
Cw6 clk gnd 5f
Cw7 set_n gnd 2f
Cw8 reset_n gnd 2f
Cw9 q gnd 3f
Cw10 latch_qb gnd 3f

.ends kaods_cmp
