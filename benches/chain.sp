KAODS chain: whole circuit with the search logic in d_cosim

.include $ROOT/cells/top/kaods_coils.spice
.include $ROOT/cells/top/kaods_outnet.spice
.include $ROOT/cells/top/kaods_top.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Time steps. The band table and the first search only choose the band and
* the code, so they run trapezoidal at longer steps. Every other run is gear
* (maxord 2): the option line that asked for trapezoidal steps did not take in
* scripts sourced into this session, and the chain's figures rest on gear. The
* tune curve and the points at the first search's code set the search's tune,
* and stay at table_step. The model bench runs at first_step and table_step.
.param table_step=0.5p search_step=0.5p band_step=0.25p first_step=1p
.param band_table_step=1p first_search_step=2p
.csparam table_step={table_step} search_step={search_step} band_step={band_step} first_step={first_step}
.csparam band_table_step={band_table_step} first_search_step={first_search_step} vdd_level={vdd}

* 1 stops the deck after the choosing steps and the points at the first code,
* for step trials. The run then fails, and the post script, run by hand in its
* folder, prints the choices before it refuses the missing search.
.param choose_only=0
.csparam choose_only={choose_only}

* detector threshold pair
.param thr_n=0.95 thr_peak=0.17

* a tighter current tolerance: at the default the doubler stopped the typical run
* at 33 ns with a vanishing time step
.option maxord=2 abstol=1e-13

* supply through its source impedance, the reference current and thresholds on their own sources
Vsup vsup 0 {vdd}
Rsup vsup vcc 0.1
Vref vref 0 {vdd}
Iref vref iref 50u
Rrefp vref iref 1meg
Vthp thp_src 0 {thr_n+thr_peak}
Rthp thp_src thr_p 1k
Vthn thn_src 0 {thr_n}
Rthn thn_src thr_n 1k

* Tune, band, reset, enable, power-down and the kick are set by each step's
* control script, from the timeline in the kaods package.
Vtune tune_src 0 pwl(0 0.55 1 0.55)
Rtune tune_src vtune 100
Vb0 b0_src 0 pwl(0 0 1 0)
Vb1 b1_src 0 pwl(0 0 1 0)
Vb2 b2_src 0 pwl(0 0 1 0)
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k

* 1 GHz clock with 25 ps edges, rising through half the supply at 0.5 ns + k ns.
* A smooth source sets no breakpoints: trapezoidal steps of a few attoseconds
* onto a pulse's corners stopped the saturated VCO pair at ss_cold and ff_cold.
Bclk clk_src 0 v = {vdd}/2*(1+tanh(14*sin(6.283185307e9*(time-0.5n))))
Rclk clk_src clk 50

* reset, enable and power-down
Vrst rst_src 0 pwl(0 0 1 0)
Ven en_src 0 pwl(0 0 1 0)
Vpd pd_src 0 pwl(0 0 1 0)
Rrst rst_src rst_n 1k
Ren en_src en 1k
Rpd pd_src pd 50
Crst rst_n 0 5f
Cen en 0 5f

* 1 mV differential kick into the tank in place of noise
Ikick tp tn pwl(0 0 1 0)

* search logic, bridges with real edges
* one switching level: an x band between two levels reads as two clock edges
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kaods_search.vvp"] delay=10p
Ain [clk rst_n en dec] [clk_d rst_d en_d dec_d] to_logic
Asearch [dec_d en_d rst_d clk_d] [fail_d done_d code3_d code2_d code1_d code0_d] search
Aout [code0_d code1_d code2_d code3_d done_d fail_d] [code0_l code1_l code2_l code3_l done fail] to_analog

* code pins: the logic's bridge, or a code held through the same cells in the
* copies that the steps make without the logic
Rsel0 code0_l code0 1
Rsel1 code1_l code1 1
Rsel2 code2_l code2 1
Rsel3 code3_l code3 1
Vhold0 hold0 0 0
Vhold1 hold1 0 0
Vhold2 hold2 0 0
Vhold3 hold3 0 0
Rhold0 hold0 code0 1e12
Rhold1 hold1 code1 1e12
Rhold2 hold2 code2 1e12
Rhold3 hold3 code3 1e12

* whole circuit and its 50 ohm port
Xtop rfout tp tn vcc 0 iref vtune b0 b1 b2 thr_p thr_n clk code0 code1 code2 code3 pd dec kaods_top
Rload rfout 0 50

.control
set num_threads=1

* Each step's script writes its files only when it succeeds, and a file that
* cannot be sourced stops ngspice with an error. Every run but the search is
* an ngspice of its own, started by the step's script.

* Step 1, band table: a copy of this circuit without the logic, code 15.
* Every band at vtune 0.2 and 0.9 V, then the chosen band at each 0.1 V.
* Step 2, a first search at that tune finds the code, and two points at that
* code give the tune for the search. The first search starts as soon as the
* curve's points around the target are in.
shell python3 $ROOT/benches/chain_steps.py ahead $&vdd_level
shell python3 $ROOT/benches/chain_steps.py table $&vdd_level
source chain_table.ctl
shell python3 $ROOT/benches/chain_steps.py tune $&vdd_level
source chain_tune.ctl

* The search at the chosen band and tune on this deck's own circuit. Step 3,
* the start-up and the band edges, runs beside it at the first search's code,
* and again at the searched code where that differs.
if $&choose_only = 0
  shell python3 $ROOT/benches/chain_steps.py search $&vdd_level
  source chain_search.ctl
  shell python3 $ROOT/benches/chain_steps.py edges $&vdd_level
  source chain_edges.ctl
end
shell python3 $ROOT/benches/chain_steps.py cpu $&vdd_level
.endc
.end
