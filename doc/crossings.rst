.. ============================================================================
..  crossings.rst  Corner crossings outside CI and their results
.. ============================================================================

Corner crossings
================

1 Crossings
-----------

The four locked corners pair slow transistors with slow passives and fast
with fast. The crossings below take the combinations that the specification's
ranges also allow. They are defined in crossings/rigel_crossings.toml and run
outside CI by ``make -j4 crossings``, which runs each block's bench once at
each crossing with the output stage and the bias block simulated from their
extraction.

.. list-table:: Crossing corners
   :header-rows: 1
   :widths: 25 15 15 15 10 10 10

   * - Crossing
     - MOS
     - Passives
     - npn13G2
     - vdd
     - vcc
     - Temperature
   * - slow_cold_top
     - ss
     - wcs
     - wcs
     - 1.6 V
     - 0.9 V
     - -40 C
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.4 V
     - 0.8 V
     - 85 C
   * - fast_slowpassive_cold
     - ff
     - wcs
     - bcs
     - 1.6 V
     - 0.9 V
     - -40 C
   * - slow_fastpassive_hot
     - ss
     - bcs
     - wcs
     - 1.4 V
     - 0.8 V
     - 85 C

The fast, cold, 0.9 V case at 3 dB past P1dB is the locked row vce_overdrive
at fast_cold, run in CI (1.406 V on the extracted core), and the power bench
prints the same figure at each crossing below.

2 Results
---------

The table first held every figure of the run ``make -j4 crossings`` (each
crossing as ``signoff sim crossings/rigel_crossings.toml inductor balun
bias_loop driver sparam power tail_step transitions powerdown quiescent
--corner CROSSING --samples 0 -j 1``) on the design with a 44 ohm lattice and
140 ohm driver loads. The balun's lattice was then retuned for 41 ohm and the
driver's loads raised to 150 ohm (Design failures, sections 2 and 3), and the
power, sparam, balun and driver benches were run again at each crossing on
this release (``signoff sim crossings/rigel_crossings.toml power --corner
CROSSING --samples 0 -j 1``, and the same with ``sparam balun driver``). Their
rows give those runs. The inductor, bias_loop, tail_step, transitions,
powerdown and quiescent benches were not run again, and their rows still give
the first run. Each figure was read from the run's log. The powerdown figures
are set at 85 C and the top supplies by their rows, whatever the crossing.

.. list-table:: Figures at the crossings, extracted core
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure (bench)
     - slow_cold_top
     - fast_hot_low
     - fast_slowpassive_cold
     - slow_fastpassive_hot
   * - Gain near 2.45 GHz (sparam)
     - 18.54 dB
     - 18.93 dB
     - 19.97 dB
     - 17.57 dB
   * - S11 (sparam)
     - -13.77 dB
     - -15.18 dB
     - -14.36 dB
     - -16.29 dB
   * - Stability factor mu (sparam)
     - 1.021
     - 1.016
     - 1.021
     - 1.016
   * - P1dB (power)
     - 7.99 dBm
     - 9.26 dBm
     - 8.27 dBm
     - 7.79 dBm
   * - PAE at P1dB (power)
     - 19.2 %
     - 24.8 %
     - 20.3 %
     - 20.4 %
   * - Peak Vce at P1dB (power)
     - 1.305 V
     - 1.207 V
     - 1.257 V
     - 1.217 V
   * - Peak Vce 3 dB past P1dB (power)
     - 1.387 V
     - 1.236 V
     - 1.372 V
     - 1.241 V
   * - Driver's own gain drop (power)
     - -0.36 dB
     - 0.42 dB
     - -0.29 dB
     - 0.42 dB
   * - Lower collector trough (power)
     - 0.451 V
     - 0.307 V
     - 0.429 V
     - 0.370 V
   * - Pair's own Vce trough (power)
     - 0.302 V
     - **0.161 V, missed**
     - **0.279 V, missed**
     - **0.245 V, missed**
   * - Peak-to-trough symmetry (power)
     - 0.010 V
     - 0.074 V
     - 0.014 V
     - 0.029 V
   * - HD3 (power)
     - -37.1 dBc
     - -35.5 dBc
     - -34.7 dBc
     - -44.2 dBc
   * - Peak Vce through power-down (transitions)
     - 1.470 V
     - 1.267 V
     - 1.536 V
     - 1.267 V
   * - Overshoot after the drive step (tail_step)
     - 1.96 dB
     - 0.90 dB
     - 1.02 dB
     - 1.89 dB
   * - Settling after the drive steps (tail_step)
     - 24.7 ns
     - 9.6 ns
     - 19.4 ns
     - 20.6 ns
   * - Bias loop phase margin (bias_loop)
     - 55.5 deg
     - 57.8 deg
     - 48.2 deg
     - 69.0 deg
   * - Quiescent power (quiescent)
     - 16.07 mW
     - 16.35 mW
     - 16.00 mW
     - 16.01 mW
   * - Power-down current (powerdown)
     - 2.9 nA
     - 33.0 nA
     - 33.0 nA
     - 2.9 nA
   * - Balun imbalance (balun)
     - 1.26 %
     - 1.68 %
     - 1.26 %
     - 1.68 %
   * - Driver's own 1 dB point (driver)
     - 916 mV
     - 682 mV
     - 894 mV
     - 673 mV
   * - Centre-tapped inductor Q (inductor)
     - 9.95
     - 9.95
     - 9.95
     - 9.95

Every block works at every crossing, and every row of the specification is met
there. One own row is missed. The pair's own Vce trough misses at three
crossings, as at the locked corners, and stands in the pending list with its
attempts. It is met only at slow_cold_top (0.302 V).

With the 44 ohm lattice the lower collector trough at fast_hot_low was 0.295 V,
5 mV under its 0.3 V row, because the fast, hot pair carries the largest
bounded current into the 0.8 V rail. Three attempts were made (Design
failures, sections 2 and 3). The 41 ohm lattice alone lifted the trough to
0.310 V but raised the P1dB drive, and the driver's own drop reached 0.559 dB
against 0.5 dB. Less driver degeneration with that lattice gave 0.592 dB. The
41 ohm lattice with 150 ohm driver loads, which is kept, gives a trough of
0.307 V and a driver drop of 0.42 dB there, and P1dB 7.53 dBm at slow_hot. The
highest peak Vce through power-down in the first run, 1.536 V at
fast_slowpassive_cold, is on the driver pair and leaves 64 mV to the 1.6 V
rule.

An earlier run of the same crossings, on the design before the drawn core was
simulated from its extraction, stopped in the transitions bench at
slow_cold_top with a time step too small in the follower (Design failures,
section 1), and gave a driver drop of 0.503 dB at fast_hot_low against 0.5 dB.
The node shunt in the wake benches and the driver's 140 ohm loads mended both.
