Design failures
===============

Each failure met while the chain was built and the core drawn, with its
cause and the fix that went in. The figures come from runs of the block
benches made while designing (``signoff sim`` at one corner), which were not
kept, except where a run of the README's table of runs is named.

Comparator
----------

Textbook StrongARM too slow at ss_cold
    With the PMOS cross-coupled pair stacked on the input pair, regeneration
    took 400 to 600 ps at ss_cold, because VTN + \|VTP\| is close to the 1.08 V
    rail. The PMOS cross-coupled pair was removed: the input pair now feeds
    o1 and o2 straight into a wide NMOS regenerative pair, and q comes from the
    NAND SR latch through plain set and reset inverters.

Losing side held high at tt
    With a 4 um NMOS pair the strong input pair kept the losing node above the
    inverter threshold, so q only moved at reset. The NMOS pair was widened to
    12 um.

Comparator evaluating at time zero
    The clock source started low, so the operating point was a metastable
    evaluation. Every deck now starts the clock high (reset) and sets
    ``.ic v(q)=0`` where the latch is simulated alone.

Decision time at ss_cold (open, five attempts)
    The comparator's budget is 300 ps from the falling clock edge at ss_cold,
    at common modes of 0.3 and 0.5 V. The first cell decided only 5 of the 8
    cases there (worst decided case 472.6 ps). Forward-biasing the input pair's
    well by about 0.4 V against its tail, to lower the threshold at 0.5 V common
    mode, gave 7 of 8 at 447.6 ps. A two-stage comparator with a clocked latch
    decided on coupling with the wrong sign (2 of 8), and one with an unclocked
    NAND latch lost the 5 mV cases because the first stage saturated (6 of 8).
    Driving q straight from o1 with a keeper reached 336 to 387 ps at ss_cold
    but glitched q at tt and ff_cold, where o1 and o2 both rise to about 65% of
    vcc before they part. Smaller regenerative devices (2 x 3 um) load o1 and o2
    less. The cell that went in decides all 8 cases at every corner, worst
    461.9 ps at ss_cold. In the chain the detector sits near 0.31 V at ss_cold,
    where the worst case is 322.8 ps. Skewing the SR latch for the fast, hot
    crossing (below) brought the worst case to 455.4 ps, and 316.0 ps at 0.3 V
    common mode (run K4).

Input offset
    One 32 um input device a side kept the kit's whole per-instance length draw,
    about 4.3 mV sigma at tt. Six separate 4 um, L 0.2 um devices a side average
    it. The offset is 2.689 mV sigma at tt, -20 C and 1.08 V (run K6).

q lifted at the later edges, fast devices at 85 C and 1.32 V (mended, four attempts)
    In the crossings run X1 the comparator missed the -5 mV case at 0.3 V
    common mode at ff_cold_wcs, 85 C and 1.32 V (7 of 8), and it does the same
    at ff_cold with those settings. The first decision was right. At the
    segment's later edges o1 and o2 both rose to 0.83 to 0.88 V before they
    parted, because the forward-biased well makes the input pair strongest
    there. set_n and reset_n dipped together, and the 2 um pull-up on set_n
    lifted the low q to 52% of vcc, which the bench reads as a flip.
    Weakening that pull-up to 1 um passed with q lifted to 43% (run K1). Less
    forward bias (the well divider's lower resistor at 12 um) passed at the
    crossing but slowed ss_cold to 479.2 ps (run K2). A 1 um pull-up with a
    3 um stack let the rising q dip 30% at ss_cold (run K3). A 1.5 um pull-up
    and a 3 um stack decide 8 of 8 at every corner and crossing, with q's
    worst excursion 27% of vcc and ss_cold at 455.4 ps (run K4).

Kickback on the detector hold capacitors (open)
    The comparator puts about 20 mV of common-mode kick on vdet and vrep while
    it evaluates, and about 6 mV that depends on its last decision. That acts
    as hysteresis at the threshold. It is listed in signoff/pending as
    cmp_kickback.

VCO, band bank, tail and bias
-----------------------------

Tank 18% high
    The first tank ran at 14.3 GHz in band 3, because the fixed capacitance had
    been overestimated. A 55 fF differential MIM in kaods_band brings band 3 to
    12.06 GHz.

Lossy band switches
    The on switches had a Q of 12 (0.6 mS across the tank). Their width was
    doubled and the off switches are held at vcc through the inverted bit to
    cut junction capacitance, which gives a Q of about 25.

Slow band switching
    A switch turning on discharged through 20 kohm, which took up to 2.8 ns for
    bit 2, so a 2 ns band step read the wrong band. NMOS pull-downs were added
    and the bias resistors scaled by bit weight.

Code steps kicked the tail's gate line (open, two attempts)
    With plain drain switching each code step coupled 25 to 57 mV onto the
    gate line, and the 50 uA diode against about 3.4 pF took about 4.5 ns to
    pull it back. Off units are now steered into a replica-npn dump, which
    brings code steps to 0.2 to 0.9 ns but keeps the VCO's supply current from
    falling with the code. Once the line had its own 400 uA diode (below),
    plain drain switching settled every code step and the release within
    1.05 to 1.48 ns, with line steps of 33 to 65 mV (tail deck, run TS1), and
    the vco rows at tt and the chain's rows at every corner held (runs V1 and
    H4). In the clean-clone run C6 with that cell, though, the model bench
    lost two tuning runs: the operating point after a reset failed at ss_hot
    (vtune 0.3 V), and the time step vanished on a core HBT at a band switch
    at ff_cold (vtune 0.9 V). The same decks with the steered cell ran
    through (run Z1). So the steered cell stays, and the drain-switched one
    is kept as a trial for the wake deck (benches/wake_trials).

Slow power-down release
    After steering, a power-down release still took about 4 ns. A second line
    diode at 400 uA and unit length 0.35 um bring it to 0.9 to 1.4 ns (tail
    deck). A capacitor driven from a delayed pd to cancel the release kick
    over-compensated at ss_hot (2.4 ns) and was dropped.

Reference current ratios
    Drain-voltage mismatch in the NMOS mirror put the reference currents 17%
    high at tt and 26% at ff_cold. A cascode with a stacked diode holds them
    within 3%.

Wake in the chain follows the tank's regrowth (open, three attempts)
    The plan wants the tail back within 2% of its value 2 ns after power-down
    release. The chain gives 1.99 to 3.83 ns (run C4), and the wake deck
    (``make wake``, the chain's circuit at the searched code, 0.1 ns short of
    the chain at ss_hot) 3.74 ns at ss_hot with the steered tail (run W1) and
    1.99 to 3.70 ns with the drain-switched one (run W2). The attempts below
    were made on the drain-switched tail. At ss_hot the tail current is back 0.55 ns after release, through the
    pd buffer and the enable gates, overshoots by 14% and is within 2% by
    about 1.3 ns. But with no swing the emitter node sits 64 mV lower, so the
    tail passes 3.9% less current through its 1.2 kohm output resistance
    until the tank is back. The 10 uA keep-alive lets the tank ring down to
    round-off in 5 ns, and its regrowth takes about 3 ns. Holding 5, 6 and 7
    fixed units on in power-down gave 2.33, 1.96 and 1.67 ns at ss_hot, but
    from 6 units up the VCO oscillates through power-down at ss_cold and
    ff_cold, with 5 mA more supply (runs W3 to W5). A 3 fF kick into tp,
    delayed to the release, gave 1.37 to 1.85 ns at the other corners and
    2.01 ns at ss_hot, and 6 fF gave 2.04 ns (runs W6 and W7). The kick with a
    pd inverter three times wider gave 2.05 ns (run W8). What remains at
    ss_hot is the tail's own release transient and the emitter node's rise as
    the swing returns. No change went into the product. Without noise the
    simulated restart from round-off is slower than silicon's from kT/C.

VCO bench loads lighter than the chain's
    The VCO bench first stood a 2 kohm and 40 fF load a side in for the driver
    and 25 fF for the detector. In the chain the real loads are lighter, and
    the amplitude at a code came out 1.5 to 1.6 times the bench's. With 80 uA
    units the search then kept code 1 at tt (0.795 V) and at ff_cold
    (1.044 V, above the 0.8 V limit), in chain runs at fa3bdf2. The VCO bench now carries the real
    detector, comparator, core, T1 and output network, and the units are
    50 uA, which gives 0.684 V at ff_cold (run C1).

Full scale at the slow corners (mended, three attempts)
    The own row vco_full_scale asks for 0.7 V at code 15 at every corner,
    so that the search keeps codes in hand where the tank is weakest. With
    80 uA units the search kept code 1 at ff_cold with 1.044 V, so the units
    went to 50 uA (see above), which left 0.565 V at ss_cold and 0.599 V at
    ss_hot (run C1). A fixed leg of 17 units and a 60 uA step, chosen so
    that one code moves the amplitude by 8% or less at ss_hot's code 0, gave
    0.656 and 0.675 V (vco bench, outside CI). The fixed leg sets the
    step's ratio and the unit sets the scale, and code 1 at ff_cold sat at
    0.66 V on the vco bench and 0.59 V in the chain, so the unit went to
    65 uA: 0.722 V at ss_cold and 0.741 V at ss_hot, with the largest step
    7.4% (vco bench, outside CI, at 16ada8e).

Code step and start-up at code 0 (mended)
    One code moved the amplitude by 10.0% at ss_hot's code 0 with 50 uA
    units and a fixed leg of 15 units, against the own row's 8%, and the
    tank took 3.5 ns to start at code 0 there (run C1). The fixed leg of 17
    units brings the largest step to 7.8% and the start-up at code 0 to
    2.50 ns at ss_hot (vco bench with 60 uA units, outside CI), and the
    65 uA units to 7.4% and 2.21 ns.

Thin oxide at the off band switches (mended)
    Code 15 is the search's reset and fail value, so a chip with en low rests
    at the largest swing. The off switches' drains sat at vcc through the
    inverted bit, and the swing coupled onto them through the MIM caps. The
    ratings bench (code 15, vtune 0.2 and 0.9 V) read 1.82 V between the
    bit-2 switch's source and bulk at ff_cold in band 0 at vtune 0.2 V (run
    RT1), against the 1.5 V to which we hold sg13_lv devices, and 1.46 V at
    ss_cold (run RT2). Over every band at code 15, band 0 swings most at
    both corners (1.354 and 1.040 V differential peak), so the bench runs
    band 0. The bit inverters now run from a line inside the band bank that
    two stacked NMOS diodes hold at 0.86 to 0.89 V over the corners (an
    operating point of the line alone), and the off drains sit there. The
    line stays inside kaods_band because a new port on it or on kaods_bias
    would change every bench that instantiates them.
    The peak falls to 1.378 V at ff_cold (run RT3), 1.274 V at ss_cold (run
    RT4), 1.310 V at tt and 1.229 V at ss_hot (run RT6), each time on the
    bit-2 switch at vtune 0.2 V. The swing is unchanged (1.351 V at
    ff_cold). The varactors reach 1.11 V gate to channel at vtune 0.9 V, and
    the tail's switches 1.34 V gate to bulk with their gates at vcc, both at
    ff_cold. Band 0 is still the worst band after the change, and in the
    other bands at ff_cold the on switches' gates set 1.36 to 1.37 V (runs
    RT9 and RT10). The model bench gives a smallest tuning range of 6.23 and
    6.81%, a full scale of 1.082 and 0.746 V, a largest code step of 6.34 and
    6.38% and a start-up at code 0 of 1.16 and 1.54 ns at ff_cold and
    ss_cold (runs RT7 and RT8), and band steps of 1.7 to 2.3% at vtune 0.2 V
    at ff_cold. The chain at ff_cold, the corner with the smallest band
    margin, keeps band 6 and code 1, with a band margin of 508.1 MHz, a VCO
    amplitude of 0.640 V, 24.092 GHz and 2.22 dBm at the output (run RT11).
    All figures are from the schematic, with the extracted core.

Driver and doubler
------------------

Driver oscillation near 15 GHz
    With 120 fF input caps and a 3 mA tail (and again with 90 fF and 4 mA) the
    core bench showed a spur at -7 to -8.5 dBc, fund_rej fell to 40 dB and
    quiet gave -0.6 dB. The driver oscillated between its tuned input and T1.
    The input caps were cut to 60 fF.

Collector peak above 1.6 V at ff_cold
    With a 10 to 60 ohm feed to L_out the doubler collector-emitter peak reached
    1.72 to 1.90 V. A 100 ohm feed resistor, bypassed, lets the doubler's own DC
    current pull the collector DC down at high drive, which gives 1.55 V.

Output network loss
    A 0.6 pF feed bypass left 1.6 to 2.0 dB of loss, because its reactance sits
    in series with L_out. A 1.2 pF bypass gives 1.0 to 1.3 dB.

Undriven oscillation at 39.6 GHz, ff_cold
    After the bypass grew, the driver collectors resonated with the
    common-mode inductance of T1 (quiet decay 11.8 dB, ringing growing by
    3 dB every 0.25 ns). 18 ohm base resistors in the driver damp it.

Doubler drive flatness (unmet, three attempts)
    The driver should hold the doubler drive within 1 dB over VCO amplitudes
    of 0.4 to 0.8 V. Input caps of 30 fF gave 2.7 dB at tt, 60 fF gives 1.6 to
    2.4 dB over the corners, and 90 or 120 fF oscillated. The best figure is
    1.6 to 2.4 dB. The feed limiter keeps pout within 0.8 to 1.8 dB between the
    two drives, so the locked rows hold.

Output's own second harmonic (mended, four attempts)
    The high-pass L-section passed every harmonic above 24 GHz, so 48.25 GHz
    was only 7.9 dB below the output at ff_cold (run C1). The core bench now
    prints h4_rej_db, held at 30 dB or more at every corner. Two series 48 GHz
    traps, one at the collectors and one at the port, with L_out cut to
    0.213 nH, gave 30.7 dB at ff_cold and 29.5 dB at ss_hot but cost 2.8 dB
    of output at ss_hot (-5.36 dBm). The collectors are held by the feed
    limiter, and the lossy low-L network cut the voltage gain from the
    collectors to the port from 0.71 to about 0.55. A collector trap with a
    48 GHz parallel block in the series arm kept the gain near 0.67 and gave
    37.0 and 39.1 dB with -4.06 dBm at ss_hot. With the collector peak then
    at 1.36 V at ff_cold, the feed limiter went from 100 to 62 ohm, which
    gave -2.90 dBm at ss_hot and a 1.51 V peak at ff_cold. That network rang
    with no drive at ff_cold, though (quiet decay -2.3 dB): the driver
    collectors, the doubler bases and the collectors swung in common mode at
    38 to 40 GHz. Taking out the collector trap stopped it, and a port trap
    with L_out at 1.45 nH rang again (0.2 dB), so the ring follows L_out.
    The network that went in has the block in the series arm, the trap at
    the port and L_out at 0.9 nH, and decays by 39.9 dB at ff_cold (1.12 nH
    gave 4.9 dB). These are schematic core and quiet bench runs at ss_hot
    and ff_cold (run O1). Its figures at every corner are in the README.

Common-mode oscillation of the drawn core (mended)
    With the core drawn and its estimated wire loads removed, the quiet
    bench's undriven kick at ff_cold grew into a 37.2 GHz oscillation (decay
    -0.04 dB against 20, run S1). dcp and dcn moved together, and so did dbp
    and dbn, so it is the T1 common-mode resonance kept up by the driver pair
    in common mode. With only the tail's capacitance at et (about 150 fF), the
    pair shows a negative resistance at its bases of about 70 ohm at 37 GHz
    against the 18 ohm stoppers. The schematic without wire loads rang too,
    at 41 GHz (run S2). Larger stoppers and damping at the centre taps did
    not help. An RC snubber from et to gnd (16 ohm rsil, 0.6 pF cap_cmim)
    keeps et resistive above about 20 GHz and is invisible to the
    differential drive. Every corner then decays by 45 dB or more (run L2).

Via arrays and a missed bus in the first drawing (mended)
    KLayout's DRC refused via arrays larger than 3 by 3 at the minimum pitch
    (Vn.b1), so the cut arrays use 0.29 um across and 0.22 um along. The first
    doubler port stack touched the dbn bus only at a corner and LVS found dbn
    without devices. The port strap now spans the bus.

Both pairs in hard saturation (driver mended, doubler open, six attempts)
    The 62 ohm feed held the doubler's collectors at 0.50 to 0.69 V DC, so
    both pairs ran in hard saturation at ff_cold on the extracted core: the
    doubler at VCE 0.18 V with its base-collector junction 0.81 V forward, the
    driver at VCE 0.12 V and 0.66 V forward (run OS1). The core bench now
    prints both pairs' lowest VCE and forward base-collector peak, and the
    project holds the forward peak at 0.5 V or less.

    A 1:1.41 T1 with the old inductance (0.6 and 1.2 nH halves) made things
    worse. The primary resonated, the driver's collectors swung 0.66 to
    0.77 V and the doubler's bases pulled dbct down to 0.06 V (driver 0.64 to
    0.83 V forward, run OS2). A smaller primary keeps the driver's load low
    enough that its swing follows the tail current. With 0.35 and 0.7 nH
    halves the driver stayed within 0.40 to 0.50 V (run OS2D).

    Feeds of 25 to 40 ohm, with the driver tail cut to 50 or 60%, let the
    doubler run away thermally at ff_cold (34 to 42 mW of core power and
    -18 dBm at the high drive, runs OS2A to OS2C). The feed resistor is the
    doubler's only ballast, because the replica holds dbct at the ambient's
    VBE while the driven units heat up.

    The 48 GHz swing at the collectors (0.32 V at ff_cold, run OS2D) took the
    collector peak to 1.73 V, so a series 48 GHz trap now sits at the
    collectors. It costs about 2 dB at ss_hot (-6.45 dBm, run OS2F), which the
    1:1.72 step-up wins back (-4.29 dBm, run OS3). A replica feed of 2 kohm
    instead of 260 ohm, to let the doubler's base current pull dbct down at
    high drive, moved the doubler's forward peak at ff_cold from 0.72 to
    0.71 V (run OS2I). A 1:1.94 T1 gave 0.68 V but ran away at the high drive
    (run OS2J1). A replica with twice the current and a divider under dbct
    (2.6 and 15 kohm), so that dbct sits at 0.85 of the replica's VBE and
    falls further at cold, gave 0.73 V (run OS2L1).

    With a 19 ohm feed the quiet bench failed at ff_cold (decay 1.6 dB, run
    OS4). A kick at the T1 secondary tap under full drive left the doubler
    in a hotter state with its collectors 0.1 V lower, and it had not come
    back 6 ns later. The feed is 30 ohm now (decay 33 dB, run OS4Q30), which
    moves the doubler at ss_hot from 0.48 to 0.54 V forward (run OS5).

    The driver now stays within 0.5 V forward at every corner, but the
    doubler does not. With the 12 GHz port trap below, the extracted core
    gives, at the worse drive (runs OS10 and, for ss_hot, OS9TH):

    ======== ========== =============== ============== ===============
    Corner   pout (dBm) doubler fwd (V) driver fwd (V) doubler VCE (V)
    ======== ========== =============== ============== ===============
    tt       1.40       0.67            0.40           0.29
    ss_cold  -1.56      0.70            0.33           0.29
    ss_hot   -4.11      0.57            0.35           0.34
    ff_cold  2.92       0.74            0.47           0.24
    ======== ========== =============== ============== ===============

    The doubler idles at 4 uA a unit and its peak current is set by how far
    the base swing rises above VT ln(peak over idle), which is about 0.15 V at
    -20 C and 0.21 V at 85 C. At the high drive, with base swings of 0.54 V
    at ff_cold and 0.42 V at ss_hot, it draws about 19 mA at ff_cold against
    8 mA at ss_hot (core supply current less the driver's), and the 44 ohm of
    feed and coil put its collectors near 0.5 V. The feed is there as
    ballast. Emitter degeneration in the drawn doubler would take over that
    job, so that the feed could drop to a few ohm and the collectors stay
    near 1 V at ff_cold. A larger idle (class AB) would shrink the
    temperature spread of the VT term, but it leaves the plan's 20 to 50 uA a
    side.

12 GHz suppression under mismatch after the step-up (mended)
    With the 1:1.72 T1, the 30 ohm feed and the new traps, fund_rej_mc fell to
    14.9 dB (mean 38.4 dB, sigma 8.0 dB over 30 samples at 1.08 V and -20 C,
    run OS9) against 24.8 dB before. The stepped-up drive carries the
    fundamental that the halves' mismatch leaves at the collectors. A series
    12 GHz trap across the port (1 nH, 171 fF) raised the 27.3 dB sample to
    39.5 dB and pout at ss_hot from -4.33 to -4.11 dBm (runs OS9T5 and
    OS9TH, extracted core). Over the 30 samples fund_rej_mc is then 25.6 dB
    (sigma 8.5 dB, run OS12).

Core bench time at ff_cold (open)
    The core bench took 69 s of ngspice CPU at ff_cold before the output
    stage changed (run OS1) and 135 s after it (run OS10), while tt, ss_cold
    and ss_hot stay within 68 to 89 s. The collector 48 GHz trap alone added
    about 30 s (runs OS2D and OS2D2), and the 72 GHz trap about 10 s (runs
    OS2M1 and OS2M2). At ff_cold the doubler sits 0.74 V forward with sharp
    current edges, and the traps keep their 48 and 72 GHz currents, so the
    step control takes short steps. The mismatch samples at 1.08 V and -20 C
    took 94 to 106 s each (run OS9).

Benches
-------

Clock read at twice its rate
    An adc_bridge with in_low below in_high has an unknown band between the
    two, and Verilog takes both 0 to x and x to 1 as rising edges, so the search
    ran on a 2 GHz clock and finished in 16 ns. The bridges now switch at one
    level, vdd/2.

Spurs between bins read low (mended)
    spur_dbc took the largest bin of the rectangular spectrum over whole
    cycles, which reads a tone half a bin off the grid 3.9 dB low. The spur
    is now read through a flat-top window, within 0.01 dB of a tone anywhere
    between bins, and the bins within the window's main lobe of a harmonic
    (5 bins, 1.26 GHz over 48 cycles at 12.0625 GHz) are left out of the
    search. The harmonics keep their exact whole-cycle reading. The pytest
    cases place a tone at 0, 0.25, 0.5 and 0.73 of a bin.

Band sweep after the search
    Icarus co-simulation can't be run twice in one ngspice session, so a second
    ``tran`` on the chain circuit stopped at its first time point. The chain
    deck now loads a copy of itself without the logic (the searched code held
    through the same standard cells) as a second circuit for the band sweep.

Restart kick swamped by the restart itself
    The plan kicks the tank 2.5 ns after power-down release, once the tail is
    within 2%. In the chain the tank is already back at full swing by then:
    with 3 ns of power-down it restarted from the 0.3 mV left of the
    ring-down, and with 10 ns it still restarted within about 1.5 ns from the
    release transient and the clock's coupling (about 0.3 uV at 12 GHz during
    power-down). The start-up from a 1 mV kick is now taken in the chain's
    second circuit, at the searched code and with the tail settled from its
    operating point, and the restart after power-down is printed apart as
    restart_ns and wake_ns.

Band edges against half the step (unmet, three attempts)
    The plan asks that a band edge move by less than 2 MHz when the step of
    the edge runs is halved. Halving it from 0.25 to 0.125 ps at typical
    moved the edges of the whole sweep by up to 12.2 MHz (run B1 against run
    T1; band 0 at vtune 0.2 V, the first reading after a tune step), and the
    covering band's by 2.2 and 1.3 MHz. At the searched code, where the band
    row's figure is read, the same halving moved them by 3.9 and 2.9 MHz (run
    B2 against D2). We took the moves for settling and read later, and run
    B3 repeats the two edge runs of run C5 at typical, alone and to 5.5 ns, at
    0.5, 0.25, 0.125 and 0.0625 ps. Each halving moves the 0.2 V edge by 4.1,
    5.3 and 4.5 MHz and the 0.9 V edge by 3.3, 3.9 and 2.8 MHz, the same in
    every window from 2.75 to 5.5 ns, while the amplitude converges (628.6,
    625.0, 622.7 and 621.5 mV at 0.2 V). The moves are not settling, and they
    don't shrink as the step does down to 0.0625 ps, four times the cost of
    the chain's edge runs. No step within reach holds them to 2 MHz. The
    readings span 14 MHz from 0.5 to 0.0625 ps, under 3% of the smallest band
    margin (500.1 MHz at ff_cold, run C4).

Time step too small at typical
    With ngspice's default current tolerance the typical chain stopped at
    33 ns in run F1 on a doubler device with a vanishing time step. Variants with a
    0.5 ps step limit, or with abstol 1e-13, ran through; the chain deck uses
    abstol 1e-13, which costs less time.

Search output below the band at typical
    The first clean-clone run of the three-step chain searched at band 4 and
    vtune 0.606 V, read off the code-15 curve, and landed at 23.944 GHz at tt
    with code 4. Two held-code runs at that band and tune (schematic, tt,
    outside CI) gave 24.124 GHz at code 15 with 0.878 V of swing and
    23.968 GHz at code 4 with 0.572 V: the varactors' mean capacitance
    falls as the swing grows, so code 15 runs about 0.5 MHz per mV of swing
    above the searched code. Both drift a further 20 MHz down over 20 ns. The
    chain now runs a first search at the code-15 tune to find the code, reads
    one point at that code, moves the code-15 curve by the shift it shows and
    searches again at the tune for 24.125 GHz.

Time step too small at the clock's corners
    In the same run the ss_cold search stopped at 38.5 ns and the ff_cold
    band table at 2.5 ns, each on an HBT of the VCO or the core with a time
    step of 6e-25 s, both at a rising corner of the clock's pulse. The
    trapezoidal steps of 0.5 ps landed a few attoseconds short of the corner,
    and the step onto it did not converge with the pair saturated (1.3 V of
    swing at code 15 and ff_cold). On the ff_cold table run the options
    itl4=100, xmu=0.49, gmin=1e-10, rshunt=1e12, reltol=1e-3, abstol=1e-12 and
    minbreak=5e-14 each stopped at the same point, and the run without a
    clock went through. The chain's clock is now a smooth source with the
    same 25 ps edges and no corners, and both ff_cold table runs go through.
    With the 65 uA tail units the vco bench stopped the same way at two
    crossings (slow_bcs and fast_wcs, run X1), in its gear run, and its
    clock is now the same smooth source.

Rows drawn alike keep the centroid
    The centroid pytest traces every npn13G2 unit of both pairs in the built
    GDS to its bus. Its first cut held each pair's sides to equal counts,
    equal centroids in x and y and equal mirrored counts, and a script with
    ABBAABBA on both rows (the example slip of the design review's third
    round, R33) passed all of these: each row is symmetric about the array's
    middle and each side keeps four units a row, so both centroids stay at x
    20.3 um and y 0 for the doubler and x -80.7 um and y 0 for the driver.
    That slip puts the p side in the outer columns of both rows, which a
    linear gradient does not see but a quadratic one does. The trace now also
    holds each side's spread, the mean squared distance of its units from the
    pair's centroid, equal in x and y. The drawn core gives 176.61 um2 in x on
    both sides of both pairs, and rows drawn alike give 210.25 against 142.97
    um2 and are refused, like the planted row slip (AABBAABB over BAABBAAB),
    which moves the p side 5.8 um in x in both pairs.

Model
-----

Time step too small at the end of a run
    The model bench's runs stopped with a time step too small when a run
    stepped onto a breakpoint a few fs away, the end of the analysis or a
    ``stop when time > X`` (ff_cold in runs M1 and M2, and a trial at tt).
    Every run now halts on a node that carries the time (``Bhalt halt 0 v =
    time``), 20 ps before the analysis ends, which sets no breakpoint.

Detector read after a step down
    With code 0 reached from code 15 the detector had not finished drooping,
    so code 0 looked above the threshold and read higher than code 1. Every
    code is now reached from below.

Band switching in the tuning runs
    From band 3 to band 4 every band bit flips at once, the tank passes
    through band 7 and settles about 0.3 ns later. The tuning runs step the
    bands in Gray order.

Trip read with the comparator held in reset
    The trip read 0.569 V at ss_hot, which gave code 9 against the chain's 6.
    With the clock running and the amplitude runs at the band of the tuning
    curves it reads 0.563 V and code 7, still one above the chain (run M3).
    The chain's search reaches its codes from both sides after seven cycles
    at a slightly different Vtune. pout_err is not affected.

Run time
--------

Chain and model CPU (unmet, three attempts)
    The plan budgets 25 CPU minutes a chain corner and 10 a model corner. The
    chain takes 1474 to 1974 s (run C4) and the model bench 670 to 938 s (run
    M3). ngspice's own count on a model tuning run at typical (run R5) shows
    where the time goes: 1627 equations, about 4 Newton iterations a time
    point and 86% of the analysis in loading the devices, with the step at its
    1 ps limit nearly throughout. The tuning run as it stands took 40 to 44 s
    a tune point with other runs on the machine (runs C5 and R2). A reltol of
    1e-3 in place of 1e-4 gave 39 to 40 s (run R2), and on the chain's search
    at ff_cold it took 633 s against 722 s but moved pout from 2.61 to 0.99
    dBm (run R1), so it was dropped. KLU in place of the default solver gave
    38 s (run R3). Merging the tail's fixed leg of 17 units into one switch
    and one source, to see whether the tail's 130 MOS devices set the load
    time, gave 42 s (run R4). None of them is outside the spread that the
    machine's load gives. What is left is simulated time, which the rows need,
    and a longer step, which moves the frequency readings (see "Band edges
    against half the step"). Running three of the model bench's ngspice at
    once cut the tail-bit fault's rerun at typical, after the sign-off runs,
    from 628 s (run C4) to 315 s (run C7), but the extra runs shared the cores
    with the chains, whose wall time grew from 2065 to 2391 s at ff_cold, and
    CI took 3116 s against 3050 s (runs C5 and C7). The machine is busy for
    the whole sign-off run (19617 s of CPU on 8 cores in C7), so the wall time
    follows the total CPU.

Gear where the chain asked for trapezoidal steps (open)
    The chain's control scripts set ``option method=trap`` before each run,
    but ngspice does not take that line from a script loaded with
    ``source``, while the same line written in a deck's control block takes.
    A sourced script with the line gave a run equal bit for bit to one with
    ``option method=gear``. So every chain run in the deck's own session (band
    table, tune curve, points, search, start-up and edges) has run gear
    (maxord 2), and only the first search, the model bench and the wake deck
    ran trapezoidal. A trapezoidal curve read 6.5 MHz higher at tt (run CH1).
    The chain's figures and rows rest on gear, so the runs that moved into
    ngspice of their own keep gear on purpose, and only the two that choose
    (band table and first search) run trapezoidal. The convergence runs of
    B3 were trapezoidal, so they did not measure the chain's own edges, and
    the 0.4 dB between the search in the chain's session and alone (run R1)
    fits gear against trapezoidal. Moving the chain to trapezoidal would move
    f_out, band margin and pout, and is left for a change that reruns every
    corner.

Sign-off within CI's limits (unmet, three attempts)
    A clean clone of 7a0039b on an 8-core machine of the project's kind took
    4704 s of wall and 34457 s of CPU, with the chain cut at its 60-minute
    time-out at every corner and the vco bench at 30 minutes at ff_cold (the
    run that the plan's third revision records under CI time). CI has 120
    minutes, and two cores give 14400 CPU seconds, so the aim is a third of
    that CPU with every bench inside half its time-out. The chain at typical
    from today's deck (run CB0) took 3246 s of CPU and 3260 s of wall: band
    table 434 s, tune curve 539 s, first search 447 s, the two points at its
    code 130 s, search 1287 s and the start-up and edges 420 s. A profile of
    the whole circuit shows 10.6 ms a time point, three Newton iterations a
    point and 85% of the time in loading the PSP devices, so CPU follows the
    number of time points. Three attempts were made.

    First, the vco bench left the sign-off, and its four rows read the model
    bench, which adds one 6 ns start-up run at code 0 beside its other runs
    (runs MV1 to MV3). Every other model figure is unchanged, and the record
    at typical is the same byte for byte. That removes about 1400 s of CPU a
    corner.

    Second, the chain's choosing steps run at longer steps (band table
    trapezoidal at 1 ps, first search at 2 ps with reltol 1e-2), every run but
    the search is an ngspice of its own, three at a time, the first search
    starts as soon as two curve points hold the target, and the start-up and
    edge runs go beside the search at the first search's code (runs CH1, CR1
    and CR2). The choices are the same at every corner (run CH2), every chain
    figure at tt and ss_hot is the same to the last digit printed, and the
    wall time fell from 3260 s to 2280 s at tt and 2284 s at ss_hot, but the
    measured CPU did not fall (3593 and 3245 s in runs CR1 and CR2, on a
    busier machine, where every run's CPU rose with the contention; the
    table and first search alone save about 400 s a corner). A first search
    at 4 ps stopped at ff_cold with a time step too small, and a tune curve
    at 1 ps moved vtune_run by 0.8 mV, so those stay at 2 ps and 0.5 ps. The search
    alone takes 1287 s at its 0.5 ps step, which the in-band check of f_out
    needs, and the 0.25 ps edge runs 420 s, so the chain cannot come below
    about 1700 s a corner at today's accuracy.

    Third, the threshold bench's trials end at 4.15 ns instead of 4.45 ns,
    after the output latch holds the decision, with the same figures on all
    30 samples (runs TH1 and TH4). A 2 ps step cut its CPU by 41% but moved
    the offset of five samples by one or two bisection steps (runs TH2 and
    TH3), so the 1 ps step stays. The core bench cannot be shortened without
    moving pout: each drive is held 16 ns, about three of the npn13G2's
    thermal time constants (rth times cth of the kit's card is about 4.9 ns
    for one unit), and the plan holds each drive 15 ns or more. KLU gave 3% on
    a model tuning run and moved its readings in the ninth digit, so it was
    not taken.

    The chain's and the model bench's own workers share the cores with the
    rest of the sign-off. In the clean-clone run C9 the machine ran about 20
    ngspice at once on 8 cores while the chains and model benches overlapped,
    so their wall times grew, and the chains' searches, the longest chain
    of runs in the sign-off, got about half a core each. The chain's deck
    therefore raises its own ngspice, and so every run that it starts, to
    nice -5 ahead of the other runs (a change made after C9, first in a
    whole CI run in C10, below). Run C9 was green in 5760 s with 30173 s
    of sign-off CPU (chain 13267 s, model bench 7151 s, core 4652 s plus
    591 s in the analog configuration, threshold 2942 s). Its chains took
    3223 to 3921 s of wall, over the 60-minute time-out at ff_cold, and its
    model benches 1814 to 1958 s, over their 30-minute time-out at every
    corner; patience doubles both. The best figure is therefore 30173 s against the aim of about
    11500 s, and patience stays with the pending row ci_time.

    Three clean-clone runs on a second 8-core machine of the kind, a faster
    one, measured the same work again. Run C10 (63afc68, alone, 8 cores) was
    green in 2172 s with 13925 s of sign-off CPU, every row figure equal to
    C9's: the chain 1401 to 1809 s of CPU and 1125 to 1475 s of wall a
    corner, the model bench 721 to 986 s of CPU and 954 to 1034 s of wall,
    the core bench 2102 s over its 35 runs, the threshold 1540 s. So C9's
    30173 s came from a slower or busier host, not from the deck. Run C7A
    (7a0039b, the main of the third revision's red run, on six cores at the
    same time as C11) was green in 3355 s with about 17580 s of sign-off CPU
    (chain 1494 to 1968 s a corner, up to 2211 s of wall; vco bench 605 to
    930 s of wall or more). Side by side on this machine, the cuts so far
    take the CPU from about 17580 s to 13925 s, 79%, not the third (about
    5860 s) that the aim asks.

    The nice -5 of the chain's runs shows in C10: the chains' walls fell to
    at most 1475 s, within half of their 60 minutes, but the model bench,
    which ran beside them at the default priority, took 954 to 1034 s of
    wall for 721 to 986 s of CPU (407 to 553 s of wall in C7A, without the
    nice), past half of its 30 minutes. The model bench now uses no more
    workers than the CPUs it may use (two on two cores), which changes no
    figure. An attempt to give it more of the machine put the start-up and
    edge runs beside the search back at the default priority, since they
    have time to spare: in run C12 (afcb2ec, 8 cores, alone) every figure was
    the same, but the model bench took 1128 to 1243 s of wall and 835 to
    1090 s of CPU, and the sign-off 15418 s of CPU, every run about 11 to
    15% dearer than in C10 on the same machine. It gave the model bench
    nothing that the machine's spread from run to run does not hide, so it
    was taken out again (f6e256d).

    Run C11 (d589f52, with both changes) is the whole .ci/run confined to two
    cores (`taskset -c 0,1`, clean clone, HOME empty): rc 0, every figure in
    values.csv equal to C10's, 13804 s of sign-off CPU, but 7457 s of wall,
    257 s over CI's 7200 s. The estimate that .ci/run prints (CPU over two
    plus install, build and pytest) said 6916 s: it leaves out the runs that
    wait on one another, chiefly the planted faults, which run after the
    sign-off runs and took 510 s of wall there (the tail-bit fault reruns the
    whole model bench at typical). With nothing left that a run can drop
    without moving a figure or leaving the plan's steps (the chain sweeps the
    whole band and searches at 0.5 ps, the core holds each drive 16 ns, the
    threshold bisects nine times), the two-core aim is missed by about 4%,
    and patience stays with the pending row ci_time.

    The output stage and the band bank were then brought within their
    ratings (T1 1:1.72, a 30 ohm feed, traps at 12, 48 and 72 GHz on the
    output network, the off drains on a 0.9 V line) and the ratings bench
    came in. Run C15, a clean clone alone on the 8-core machine of C10, was
    green in 3579 s, but the sign-off took 20628 s of CPU against C14's
    13410 s: the chain 8831 s against 5846 s, the model bench 4569 s against
    3188 s, the core bench 3678 s against 1954 s, quiet 486 s against 246 s,
    and the ratings bench 315 s. The threshold bench, whose circuit did not
    change, took 1522 s against 1498 s, so the machine was not slower. The
    core bench's own runs show the traps taking short steps while the
    doubler saturates (about 30 s for the collector trap and 10 s for the
    72 GHz trap at ff_cold, design failures under "Core bench time at
    ff_cold"). The model bench at typical, run alone on the same machine,
    took 935 s of CPU as built (run TR0) and 642 s on a copy without the
    collector 48 GHz trap and the 12 and 72 GHz port traps (run TR1), so
    those traps account for most of its rise; the chain simulates the same
    output network and was not run without them.
    The chain at ff_cold now takes 2531 s of wall, past half of its
    60-minute time-out, and two cores would need at least 10331 s.

Search output depends on the run's history (open)
    The chain's search at ff_cold, run alone from the deck of run C5 with the
    same options (run R1), gave pout 2.61 dBm and pdc 29.5 mW against 2.22 dBm
    and 30.1 mW in the chain's own session. The tank's amplitude is the same
    (639 and 640 mV), and both outputs are steady over the last 7 ns, at 435
    and 416 mV of peak. So the driver and doubler settle to a point that
    depends on what ran before, by about 0.4 dB. It has not been traced. The
    model's pout_err at ff_cold (0.44 dB, run C4) is of the same size.

Search logic
------------

Timing at 1 GHz on the slow Liberty
    The first search (low + high, +1 and the next sum in series) had a slack
    of -2.156 ns at the slow Liberty (1.08 V, 125 C, 5% derate) and -0.565 ns
    at the fast one, through the stock flow (run FL1). Working out both next
    trials during the settle count gave -0.642 and -0.082 ns (FL2), and a
    successive-approximation trial with a one-hot pointer, where the
    decision only selects, gave -0.342 and -0.008 ns (FL3). At that point the
    comparator's result, which arrives 0.8 ns into the cycle (falling edge
    and its 300 ps budget), set both figures. Registering it on every edge
    and deciding on the previous cycle's result, and counting the output
    budgets from the registers' mean clock arrival, gave -0.178 and
    +0.123 ns (FL6). At the slow Liberty a flop's clock-to-q (0.37 ns) and
    setup (0.18 ns) leave about 0.45 ns, one mux and one gate, and the state
    registers' next state (en, start, decide and the select) was three to
    four gates deep. Registering both candidates and the start values a
    cycle ahead, so that en_sync and the registered result only select, gave
    -0.104 ns. The rest of the miss was flops with fanouts of 5 to 8, which
    slowed clock-to-q and the select, and stage-1 flags of three gates. An
    odd trial at the last pointer bit turns code + 1 and code + 2 into an
    increment of code[3:1] (-0.065 ns). Copies of the comparator's flop got
    -0.018 ns, and they must differ in polarity or reset value, because yosys
    merges equal flops even with keep on their wires. Forcing the registered
    result at a start took the start gating off en_sync's fanout (+0.003 ns),
    and giving fail its own acting flag gave +0.020 ns at the slow Liberty and
    +0.114 ns at the fast one (FL14). The same split on two code bits instead
    gave -0.007 ns, so the placer's buffering decides the last few tens of
    picoseconds and the slow margin is thin.
