Porting note
============

KAODS follows the 240 GHz driver-amplifier and balanced push-push doubler
chain of Nam, Keum and Rieh, "Design Study of a 240-GHz Amplifier Frequency
Doubler Chain Based on SiGe BiCMOS Technology" (Sections II to IV), with the
near class-B doubler bias of Weng, Tsai and Wang, "A K-Band Miniature,
Broadband, High Output Power HBT MMIC Balanced Doubler with Integrated Balun"
(Sections III and IV). Both use a 130 nm SiGe HBT process. We moved the chain
down by a factor of ten in frequency, onto a 1.2 V battery rail, and put a VCO
in front of it. Each change and its reason follows.

.. list-table::
   :header-rows: 1

   * - Reference
     - KAODS
     - Why
   * - 120 GHz input from an external source through a Marchand balun
       (Section II)
     - 12 GHz on-chip LC VCO, differential, with a 3-bit band bank and a
       4-bit tail DAC
     - the radar needs its own carrier; the VCO is already differential, so
       no balun is needed
   * - Differential cascode driver amplifier (Section II)
     - Limiting common-emitter pair, 8 unit npn13G2 cells a side, tail current
       rising with temperature
     - a cascode does not fit under 1.08 V; a limiting pair holds the doubler
       drive as the VCO amplitude moves over its 0.4 to 0.8 V window
   * - Transformer TR1 between driver and doubler, series resistor R3 at the
       driver's collector feed (Section IV)
     - Lumped T1 stepping up 1:1.72 (0.32 nH primary and 0.95 nH secondary
       halves), Q 10, centre taps on both windings, 10 ohm feed resistor at
       vfeed
     - the resistor still isolates the stages' supply loops; the small
       primary keeps the driver's collector swing near 0.25 V, so that its
       base-collector junction stays within 0.5 V forward, and the step-up
       gives the doubler its drive back
   * - Doubler pair biased through RF-block resistors, class AB in the chain
       (Section III); near-zero base current in the K-band doubler
       (Section IV of the K-band paper)
     - 8 unit cells a side in common centroid, idle 20 to 50 uA a side set by a
       replica current at the T1 centre tap
     - near class B for efficiency as in the K-band doubler; a replica current
       and not a fixed voltage holds the idle over temperature; 8 units halve
       the kit's per-instance area mismatch
   * - Quarter-wave collector feed TL6 with radial stub (Section III)
     - Lumped 0.9 nH L_out as the shunt coil, fed through a bypassed 30 ohm
       resistor, with a 48 GHz series trap at the collectors
     - a quarter wave at 24 GHz is about 1.5 mm on chip; the feed resistor
       is the doubler's thermal ballast, and the trap keeps the fourth
       harmonic off the collector peak
   * - Transmission-line output match TL4, TL5 (Section III)
     - A series 200 fF cap_cmim with a parallel 48 GHz block into 50 ohm,
       and three series traps across the port at 12, 48 and 72 GHz
     - a lumped band-pass match at 24 GHz; the traps hold the 12 GHz
       component under mismatch and the output's second and third harmonics
       (48 and 72 GHz) at least 30 dB below it
   * - 5 V collector bias (K-band paper, Section IV)
     - 1.08 to 1.32 V rail
     - battery supply of the chest patch
   * - Fixed bias
     - Tail code set at enable by a search on the VCO amplitude
     - the VCO runs at the least current that still gives the doubler its
       drive and the oscillator its start-up margin at every corner

The reference reports 3.2 dBm output and 20.1 dBc fundamental suppression at
240 GHz (Section IV, Fig. 8). KAODS needs -6 dBm and 20 dB at 24 GHz.
