* kaods_cmp: PMOS-input StrongARM comparator with SR latch

.subckt kaods_cmp inp inn clk q vcc gnd

* input stage tail, on while clk is low
XM1 tail clk vcc vcc sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* input pair
* Six units a side, each its own instance, because the kit draws the 2 nm length error
* once per instance and a single wide device keeps the whole of it. L 0.2 cuts the
* length term against L 0.13 at the same current per um (lv_pmos.csv, ss_cold,
* about 2 uA/um at |VGS| 0.55 V for both L 0.13 and 0.26).
XM2 o1 inp tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM3 o1 inp tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM4 o1 inp tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM5 o1 inp tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM6 o1 inp tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM7 o1 inp tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM8 o2 inn tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM9 o2 inn tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM10 o2 inn tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM11 o2 inn tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM12 o2 inn tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM13 o2 inn tail well sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* well bias of the input pair
* The input pair's well is held at 0.59 vcc, which forward-biases it about 0.4 V against
* the tail. At ss_cold and 0.5 V common mode the pair has only 0.55 V of |VGS|, and the
* lower threshold more than doubles its current there.
XR1 vcc well gnd rhigh w=0.5u l=7u
XR2 well gnd gnd rhigh w=0.5u l=10u
XC1 well gnd cap_cmim w=10u l=10u

* regenerative pair
* The PMOS cross-coupled pair of the textbook StrongARM is left out. At ss_cold
* VTN + |VTP| is close to the 1.08 V rail and the stacked latch regenerated in over
* 400 ps, so the input pair feeds o1 and o2 directly. Two units a device for matching,
* kept small because their gates load o1 and o2.
XM14 o1 o2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM15 o1 o2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM16 o2 o1 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM17 o2 o1 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* reset to ground while clk is high
XM18 o1 clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 o2 clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set and reset inverters
* Equal sizes put the threshold a little lower than a 2:1 inverter, so the winning side
* trips earlier. It must stay above the point where o1 and o2 part (about 0.6 V at ss_cold).
XM20 set_n o2 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 set_n o2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM22 reset_n o1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM23 reset_n o1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NAND SR latch, q taken straight from it
* Before o1 and o2 part, both rise past the inverters' threshold (to about 65% of vcc
* with fast devices at 85 C and 1.32 V), so set_n and reset_n dip together. q's side is
* skewed so that such a dip cannot lift a low q: a 1.5 um pull-up and a 3 um stack. A
* rising q has about 70 ps in hand at ss_cold, and the wider stack speeds the falling q,
* which sets the decision time there.
XM24 q set_n vcc vcc sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM25 q qb vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM26 q set_n stack_q gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM27 stack_q qb gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM28 qb reset_n vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM29 qb q vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM30 qb reset_n stack_qb gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM31 stack_qb q gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads, removed once drawn
Cw1 tail gnd 8f
Cw2 o1 gnd 3f
Cw3 o2 gnd 3f
Cw4 inp gnd 4f
Cw5 inn gnd 4f
Cw6 clk gnd 5f
Cw7 set_n gnd 2f
Cw8 reset_n gnd 2f
Cw9 q gnd 3f
Cw10 qb gnd 3f
Cw11 well gnd 4f

.ends kaods_cmp
