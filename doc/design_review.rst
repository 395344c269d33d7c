.. ============================================================================
..  design_review.rst  Review findings of the rigel-drive plan and their runs
.. ============================================================================

Design review
=============

1 Findings
----------

The block plan was reviewed before any design work by reviewers who had no
part in it and were given only the specification and the plan. They worked
concrete cases by hand and ran no simulation. A second reading of the plan and
the specification added case S1. Each finding below held for the plan and was
fixed in it or in the design. The table gives the test or run that covers each
finding and what that run showed, all on the schematic.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - slow_hot, vcc 0.8 V: a collector fed through its lattice inductor and an output-node choke in series drops 0.15 to 0.28 V at 9 mA, leaving too little swing for P1dB
     - blocks p1db, pae
     - Centre-tapped shunt inductor across the collectors with its tap on vcc, no output-node choke. The inductor models carry a metal DC resistance apart from the loss that sets Q = 10
     - power bench, row collector_drop (DC drop at P1dB at most 30 mV); inductor bench, row inductor_q and rdc_ct_ohm. Ran at all four corners: DC drop 7.2 mV at tt and 9.0 mV at most, Q of the centre-tapped model 9.95 with 0.49 ohm a half
   * - R2
     - Any corner: an ideal lattice leaves the collector common mode near 500 ohm, so the worse collector swings 12 to 45 % more than the other and P1dB loses 1 to 3 dB
     - blocks p1db
     - The centre-tapped coil gives a low common-mode impedance at f0, and the lattice is retuned around it for equal swings
     - balun bench, row balun_balance (imbalance at most 5 %); power bench, row collector_balance at P1dB. Ran at all four corners: the balun alone stays within 1.46 % with 4.1 to 4.7 ohm of common mode at f0. At P1dB the imbalance is 1.67 % at most (slow_hot)
   * - R3
     - Every corner: an undegenerated driver pair compresses 13 to 18 dB before the system P1dB drive
     - blocks p1db, pae
     - Driver on split tails with rppd degeneration between the emitters
     - power bench, row driver_linearity (the driver's own gain drop at the P1dB drive at most 0.5 dB); driver bench at slow_hot and slow_cold. Ran at all four corners: the driver's gain falls 0.36 dB at most (slow_hot) at the P1dB drive, and its own 1 dB point is 732 mV or more at its bases
   * - R4
     - Cold corners: the mirror's reference device sees 2 Vbe, 1.62 to 1.73 V, from collector to emitter
     - blocks vce_peak
     - sg13_hv NMOS cascode between the iref pin and the reference collector, gate on vdd
     - power and transitions benches judge every npn13G2, bias devices included. Ran at all four corners: the reference device peaks at 1.03 V at fast_cold in the transitions run. The vce_peak row is met at every corner (1.398 V at fast_cold)
   * - R5
     - fast_cold, vcc 0.9 V: the knee is only 0.12 to 0.17 V, so a knee-limited stage peaks at 1.62 to 1.66 V
     - blocks vce_peak
     - Per-collector swing window at P1dB, at least 0.45 V at slow_hot and at most 0.65 V at fast_cold
     - power bench at fast_cold (row vce_peak) and the crossing fast, cold, 0.9 V, 3 dB past P1dB, outside CI. Ran at all four corners: 1.398 V at fast_cold with 0.51 V of collector swing, and 1.437 V at most over 5 mismatch samples. The crossing outside CI has not been run
   * - R6
     - fast_cold at P1dB drive, en falling or a 20 ns en glitch: a clamp that cuts the stage in 0.1 ns kicks the collectors 0.5 to 0.7 V above vcc
     - breaks the 1.6 V rule unseen
     - The hold clamps' gate inverters ramp over about 5 ns, and the power-down switches turn on later still
     - transitions bench, row transition_vce (peak Vce of every npn13G2 at most 1.6 V, en falling at four RF phases and a 20 ns glitch). Ran at all four corners: 1.684 V at fast_cold and 1.534 V at tt, both on the driver pair in power-down (cases L4 and L5), a listed miss. The output pair stays within its steady swing
   * - R7
     - slow_cold during hold: the follower feeds both ballast resistors into the hold clamps and, without a cascode, the reference reaches 1.62 V
     - breaks the 1.6 V rule unseen
     - Covered by the cascode of R4. The hold current is counted in the bias budget
     - transitions and system benches through hold. Ran at all four corners and at slow_cold with vdd at 1.6 V, through hold and release: the bias devices peak at 1.28 V (Q4 at its vb_in level), and the follower, whose collector is now switched, at 0.91 V
   * - R8
     - vlogic at 0 with vdd and vcc up: logic-driven switch gates sit at 0 V, so every clamp opens and the macro amplifies any drive
     - system hazard
     - Active-high run signals. Every switch gate is driven from vdd by an sg13_hv inverter, so the switches clamp whenever run is 0 or vlogic is absent
     - powerdown bench with vlogic at 0, row powerdown_no_logic. The Icarus case (en high at start, unknown flip-flops) belongs to the sequencer's own bench, which is not built yet. Ran at all four corners at 85 C and the top RF supplies: 9.2 nA at tt with vlogic at 0, 33 nA at most (fast_cold), mostly the leakage of the driver's header
   * - R9
     - Any corner with a real vcc feed: a 1 nH bond wire with a 10 pF bypass detunes the shunt branch, and 5 pF resonates at 2.25 GHz
     - degrades margin
     - Benches feed vdd and vcc through the package model (1 nH, 0.2 ohm). The tap carries no fundamental, and the on-chip bypass is at least 30 pF, damped
     - sparam (row stability_mu) and power benches with the package model. Ran at all four corners: mu is at least 1.016, its lowest point at 0.1 GHz
   * - R10
     - 8 cores: the plan's CPU budget left out the drawn core's configuration and the planted faults
     - degrades margin
     - Circuit faults aim at the sparam or quiescent rows. The drawn core's configuration is in the budget
     - The planted fault aims at the sparam bench. CI records its wall time. The fault is caught by the gain row at every corner. CI's wall time is recorded in its log
   * - S1
     - Gain, P1dB, PAE and peak Vce are required extracted at every corner, but the plan ran only one row on the extracted core. A schematic at 6.2 dBm at slow_hot with 0.4 dB of layout loss would ship at 5.8 dBm while every row passes
     - blocks p1db and three more rows
     - Once the core is drawn, its layout key is set in the main configuration, so that the sparam and power benches simulate the extracted output stage and bias at all four corners. Their run time is budgeted for that
     - Not built yet: the core is not drawn. The case stands in the pending list until it is

2 Findings of the first landing
-------------------------------

The first whole circuit was reviewed as it landed. The findings below bear on
the signal path. Each figure comes from the schematic, on the power bench at
all four corners unless another bench is named.

.. list-table:: First-landing findings on the signal path
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - L1
     - tt and fast_cold at the P1dB drive: both collectors sit at 0.20 to 0.23 V for a third of every cycle, and coln peaks at 1.781 V at fast_cold
     - blocks vce_peak
     - The pair's DC current is bounded at a shared tail (4.6 ohm sink, 20 pF, clamp QL through level shift QX) with the mirror diode referred to the tail, so the stage compresses on current
     - Lower trough at P1dB 0.349 V or more, peak Vce 1.398 V at most, P1dB within 0.9 dB of the saturated output at every corner. The trough and symmetry figures are printed but have no row yet
   * - L2
     - Any corner: coln sees 0.29 pF and a series 0.85 pF, colp 2.33 pF, so 2f0 and 3f0 loads differ and HD3 is -15 to -22 dBc
     - blocks vce_peak, stretch hd3
     - 2f0 common-mode trap (4 pF from each collector to 0.113 nH), lattice retuned for equal 3f0 loads and the same 44 ohm at every MIM corner
     - Peak above DC against trough below DC within 0.056 V, HD3 -39.0 dBc or lower, balun bench common mode 1.4 to 2.8 ohm at 2f0. Balun loss 1.42 to 1.49 dB, above the 1.0 dB budget of the plan
   * - L3
     - P1dB spreads 4.25 dB over the corners, 6.10 dBm at slow_hot, where the driver sets P1dB
     - blocks p1db at a crossing
     - Driver tails 1.4 to 3 mA a side with 125 ohm loads and 200 ohm degeneration, vb_in ratio 1.53 to 1.40, base feeds 700 to 400 ohm
     - P1dB 7.47 dBm (slow_hot) to 9.20 dBm (fast_cold), spread 1.73 dB, driver drop 0.36 dB at most. A 40 mV drop on the driver loads, as a supply switch would add, moves slow_hot P1dB by 0.02 dB (scratch run). The passives-against-transistors crossing has not been run

3 Findings of the power-down review
-----------------------------------

The bias block's power-down scheme was reviewed once the block was drawn. The
review's figures came from stand-in decks with other sizes, so each case was
repeated on the project's schematic in a transient of the whole macro without
drive, instantiated as in the powerdown bench. In it en rises at 146 ns, falls
at 1.5 us after the wake, rises again at 6.6 us and glitches low for 20 ns at
8 us. Times are taken from the fall of run_bias through mid-swing.

.. list-table:: Power-down review findings
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - P1
     - 85 C and the top supplies: once run_bias falls, p_gate is held by nothing and creeps back to vdd through M2 in subthreshold, so M3, M9 and M28 keep conducting
     - degrades margin
     - sg13_hv PMOS M33 (1 um by 0.4 um) from p_gate to vdd, gated by pd_b, so it is off in the run state
     - Whole-macro transient, vdd current at 0.5, 1, 2 and 5 us after en falls. Before: 395, 182, 104 and 60 nA at ff and 654, 156, 73 and 30 nA at ss, lower than the review's 1.6 to 1.9 uA at 0.5 us. After: 32.8 to 33.0 nA at ff and 6.4, 2.9, 2.8 and 2.8 nA at ss. powerdown bench at all four corners: 9.2 nA at tt and 33.1 nA at most (fast_cold)
   * - P2
     - Slow corners: M4 (1 um by 1 um) saturates, so pd rises slowly, and after a 20 ns en glitch the bias may not power down before it restarts
     - system hazard
     - M4 of 4 um by 0.4 um, R7 (about 26 kohm) kept. The order stays hold clamps, driver header, bias switches, with the follower's header opening beside the switches
     - Same transient. pd reaches 0.7 V 33 ns after run_bias at slow_cold (136 ns before) and 18 ns at fast_cold (49 ns before). The driver's rail is down to 10 % at 23 and 14 ns, the hold clamps pass mid-swing at 4.1 and 2.7 ns, the follower's header opens at 68 and 31 ns, and the bias outputs fall to half at 71 to 84 ns and 39 to 41 ns. In the glitch run_bias is low for 146 ns, and pd now peaks at 1.33 V at slow_cold (0.75 V before, when vb_tail never fell and only the driver's header cycled) and 1.58 V at fast_cold. In the run state M4 leaks 1.5 uA into M5 at ff, 85 C, vdd 1.6 V and vlogic 1.08 V (65 nA before). transitions bench: 1.407 V at fast_cold. At slow_cold the run stops with a time step too small (Design failures, section 1), which stays open
   * - P3
     - M25's gate and the follower Q1 in power-down
     - none shown
     - M25's gate is left on pd
     - transitions bench at fast_cold. Before M33 and the new M4, in the bench's own deck, Q1 peaked at 0.912 V during a wake and at 0.879 V in power-down, 67 ns after en fell. Now it peaks at 1.061 V, 33 ns after each fall of en, because pd pulls the bias down sooner. The worst device is still the driver pair, 1.407 V (1.408 V before)
