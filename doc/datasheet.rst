==========================================
rigel-drive 2.45 GHz PA driver, datasheet
==========================================

1 Description
=============

rigel-drive is a 2.45 GHz differential power-amplifier driver hard macro on
IHP SG13G2 for a Bluetooth-class transmitter. Two npn13G2 stages amplify the
transmitter's differential drive, and an on-chip lumped LC lattice balun
combines the output pair into a single-ended 50 Ω pad. The balun's
centre-tapped shunt inductor also feeds both collectors from the 0.85 V buck
rail, so the output collectors swing about the low rail and no device sees
more than 1.6 V from collector to emitter. A small sequencer in
sg13g2_stdcell brings the macro out of power-down within 1 µs, so the
transmitter can sleep between 625 µs slots.

The signal path is shown below. The bias block feeds both stages, and the
sequencer turns the bias on and holds the output stage off until the driver
has settled.

.. code-block:: text

               +-------------+   +--------+   +--------------+   +-------+
    rfin_p ----|             |---|        |---|              |---|       |
               | input match |   | driver |   | output stage |   | balun |---- rfout (50 ohm pad)
    rfin_n ----|             |---|        |---|              |---|       |
               +-------------+   +--------+   +--------------+   +-------+
                      ^ vb_in        ^ vb_tail    ^ vb_out  ^ run_output ^ vcc
                      |              |            |         |
    iref -------------+------ bias --+------------+         |
                               ^ run_bias                   |
    en, clk ---- sequencer ----+----------------------------+---- ready

Every figure in this datasheet is marked with its source. *Extraction* means
that the output stage and the bias block (the drawn core) were simulated from
their C-only extraction and the other cells from their schematics, *schematic*
that every cell was simulated from its schematic, *model* that the figure
comes from the behavioural model, *RTL* that it comes from the sequencer's
SystemVerilog, and *layout* that it comes from the sequencer's routed layout
with its extracted parasitics. The runs are named in section 9.

2 Ports
=======

The macro's ports are listed below.

.. list-table:: Ports
   :header-rows: 1
   :widths: 18 12 25 45

   * - Port
     - Direction
     - Level
     - Function
   * - rfin_p, rfin_n
     - input
     - RF, AC-coupled inside
     - differential drive from a 100 Ω source
   * - rfout
     - output
     - RF, DC-blocked inside
     - single-ended output into the 50 Ω pad
   * - en
     - input
     - 1.2 V CMOS, asynchronous
     - 1 wakes the macro, 0 powers it down
   * - clk
     - input
     - 1.2 V CMOS
     - 16 MHz sequencer clock
   * - iref
     - input
     - analog, 1.1 to 1.75 V
     - 100 µA sourced into the pin, compliance 2.0 V
   * - ready
     - output
     - 1.2 V CMOS
     - 1 once the output stage is released
   * - vdd
     - supply
     - 1.4 to 1.6 V
     - driver and bias rail
   * - vcc
     - supply
     - 0.8 to 0.9 V
     - collector rail, from the transmitter's buck converter
   * - vlogic
     - supply
     - 1.08 to 1.32 V
     - sequencer; must be up with en low before en rises
   * - gnd
     - ground
     - 0 V
     - common ground and substrate

3 Operating conditions
======================

The macro is specified over the conditions below. The four corners at which
every figure is simulated combine them as the table in section 5 states.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - vdd
     - 1.4 V
     - 1.5 V
     - 1.6 V
   * - vcc
     - 0.8 V
     - 0.85 V
     - 0.9 V
   * - vlogic
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - −40 C
     - 27 C
     - 85 C
   * - Carrier frequency
     -
     - 2.45 GHz
     -
   * - Reference current into iref
     -
     - 100 µA
     -
   * - Clock frequency
     -
     - 16 MHz
     -
   * - Supply inductance from the board's decoupling (package model)
     -
     - 1 nH and 0.2 Ω
     -

4 Corners
=========

Each corner combines a process corner of the transistors and the passives
with the supplies and the temperature listed below. The slow corners take the
low end of every supply, and the fast corner the top. Power-down is also
simulated at 85 C and the top of every supply at each process corner.

.. list-table:: Simulation corners
   :header-rows: 1
   :widths: 16 24 12 12 12 12

   * - Corner
     - Process
     - vdd
     - vcc
     - vlogic
     - Temperature
   * - tt
     - typical, typical passives
     - 1.5 V
     - 0.85 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss, worst-case passives and bipolars
     - 1.4 V
     - 0.8 V
     - 1.08 V
     - −40 C
   * - slow_hot
     - ss, worst-case passives and bipolars
     - 1.4 V
     - 0.8 V
     - 1.08 V
     - 85 C
   * - fast_cold
     - ff, best-case passives and bipolars
     - 1.6 V
     - 0.9 V
     - 1.32 V
     - −40 C

5 Electrical characteristics
============================

Input power is the available power of the 100 Ω differential source, gain is
transducer gain into the 50 Ω pad, and P1dB is the output power at which the
gain has fallen 1 dB below its small-signal value. PAE counts the current of
both RF rails. The table gives the typical corner and the worst of the four
corners with its name.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 30 14 20 12 12 12

   * - Parameter
     - Typical (tt)
     - Worst, corner
     - Limit
     - Source
     - Run
   * - Small-signal gain near 2.45 GHz, interpolated between the sweep's points at 2.375 and 2.516 GHz
     - 18.77 dB
     - 17.08 dB, slow_hot
     - ≥ 12 dB
     - extraction
     - A
   * - Gain over 10 mismatch samples, tt, read as above
     - 17.25 dB lowest
     -
     - ≥ 12 dB
     - extraction
     - A
   * - Input return loss S11 near 2.45 GHz, interpolated between the same points
     - −29.8 dB
     - −13.23 dB, slow_hot
     - ≤ −10 dB
     - extraction
     - A
   * - Stability factor µ, 0.1 to 20 GHz
     - 1.018
     - 1.016, fast_cold
     - ≥ 1
     - extraction
     - A
   * - Output P1dB at the pad
     - 9.10 dBm
     - 7.53 dBm, slow_hot
     - ≥ 6 dBm
     - extraction
     - A
   * - PAE at P1dB
     - 23.5 %
     - 20.0 %, slow_hot
     - ≥ 12 %
     - extraction
     - A
   * - Third harmonic at P1dB
     - −47.8 dBc
     - −37.6 dBc, fast_cold
     - ≤ −30 dBc
     - extraction
     - A
   * - Adjacent-channel power of a GFSK burst at P1dB drive, 2 MHz offset
     - −65.5 dBc
     - −65.5 dBc, tt
     -
     - model
     - A
   * - Adjacent-channel power, 3 MHz offset
     - −96.0 dBc
     - −96.0 dBc, tt
     -
     - model
     - A
   * - Output noise floor at the pad, an estimate from .noise
     - −145.7 dBm/Hz
     - −144.2 dBm/Hz, fast_cold
     -
     - model
     - A
   * - Model P1dB against the transistors
     - 0.09 dB
     - 0.25 dB, slow_cold
     - ≤ 0.5 dB
     - model
     - A
   * - Peak Vce of every npn13G2 at P1dB
     - 1.281 V
     - 1.319 V, fast_cold
     - ≤ 1.6 V
     - extraction
     - A
   * - Peak Vce at P1dB over 5 mismatch samples, fast_cold
     - 1.403 V highest
     -
     - ≤ 1.6 V
     - extraction
     - A
   * - Peak Vce 3 dB past the P1dB drive
     - 1.315 V
     - 1.406 V, fast_cold
     - ≤ 1.6 V
     - extraction
     - A
   * - Peak Vce through power-down, hold and release at full drive
     - 1.341 V
     - 1.510 V, fast_cold
     - ≤ 1.6 V
     - extraction
     - A
   * - Peak Vce as vdd and vcc ramp over 10 µs, en low, vlogic at 0
     - 0.850 V
     - 0.923 V, slow_cold
     - ≤ 1.6 V
     - extraction
     - A
   * - Wake-up, en rising to output within 1 dB of final
     - 0.576 µs
     - 0.580 µs, slow_cold
     - ≤ 1 µs
     - extraction
     - A
   * - Whole-circuit gain after wake-up, −20 dBm
     - 19.65 dB
     - 18.00 dB, slow_hot
     - ≥ 12 dB
     - extraction
     - A
   * - Quiescent power, both RF rails, 27 C
     - 16.33 mW (vdd 9.58 mW, vcc 6.74 mW)
     - 19.29 mW, worst of 10 mismatch samples
     - ≤ 20 mW
     - extraction
     - A
   * - Power-down current, both RF rails, 85 C, top supplies
     - 9.2 nA
     - 33.0 nA, fast_cold
     - ≤ 2 µA
     - extraction
     - A
   * - Power-down current with vlogic at 0, 85 C, top RF supplies
     - 9.2 nA
     - 33.0 nA, fast_cold
     - ≤ 2 µA
     - extraction
     - A
   * - Phase margin of the bias follower loop
     - 58.2°
     - 49.6°, fast_cold
     - ≥ 45°
     - extraction
     - A

The figures of each corner are given below for the rows that the corners
spread most.

.. list-table:: Figures at each corner (extraction, run A)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Gain near 2.45 GHz, interpolated as above
     - 18.77 dB
     - 18.40 dB
     - 17.08 dB
     - 20.72 dB
   * - P1dB
     - 9.10 dBm
     - 7.54 dBm
     - 7.53 dBm
     - 9.17 dBm
   * - PAE at P1dB
     - 23.5 %
     - 20.1 %
     - 20.0 %
     - 22.8 %
   * - Peak Vce at P1dB
     - 1.281 V
     - 1.165 V
     - 1.188 V
     - 1.319 V
   * - Wake-up
     - 0.576 µs
     - 0.580 µs
     - 0.576 µs
     - 0.576 µs
   * - P1dB from the model
     - 9.02 dBm
     - 7.29 dBm
     - 7.49 dBm
     - 8.97 dBm

6 Typical curves
================

The curves below are drawn by ``python3 -m rigel.plots`` from the run folders
of run A, with the drawn core simulated from its
extraction.

.. figure:: gain_frequency.png

   S21 and S11 from 1 to 5 GHz at the four corners (extraction, run A).

.. figure:: power_sweep.png

   Output power at the pad and PAE against available input power at the four
   corners (extraction, run A).

.. figure:: collectors.png

   Both collectors over two RF cycles at the swept level nearest the P1dB
   drive, at tt and fast_cold (extraction, run A).

.. figure:: gfsk_spectrum.png

   Spectrum of the GFSK burst through the behavioural model at tt (model,
   run A).

7 Sequencer
===========

The enable pin is the sequencer's asynchronous reset. While en is low,
run_bias, run_output and ready are 0. A rising en passes two synchroniser
flip-flops, run_bias then rises, and six clock cycles later run_output and
ready rise and release the output stage. A falling en returns every output to
0 at once. The wake-up budget is 0.58 µs at the worst corner (section 5).

.. list-table:: Sequencer figures
   :header-rows: 1
   :widths: 44 16 14 12 14

   * - Parameter
     - Value
     - Limit
     - Source
     - Run
   * - Mismatches against the reference model, 33,247 comparisons
     - 0
     - 0
     - RTL
     - A
   * - Unknown outputs after an en pulse from unknown flip-flops
     - 0
     - 0
     - RTL
     - A
   * - Routing violations after the stock OpenROAD flow
     - 0
     - 0
     - layout
     - A
   * - Worst setup slack, slow Liberty corner (1.08 V, 125 C), 5 % derate
     - 9.33 ns
     - ≥ 0
     - layout
     - A
   * - Worst hold slack, slow Liberty corner, 5 % derate
     - 0.407 ns
     - ≥ 0
     - layout
     - A
   * - Worst setup slack, fast Liberty corner (1.32 V, −40 C), 5 % derate
     - 9.72 ns
     - ≥ 0
     - layout
     - A
   * - Worst hold slack, fast Liberty corner, 5 % derate
     - 0.141 ns
     - ≥ 0
     - layout
     - A

8 Drawn core
============

The output stage and the bias block are drawn by short Magic Tcl scripts
from kit device cells, with the output pair and its mirror diode in one
common-centroid row. The inductors stay outside the core as models. Both
cells pass the kit's DRC with zero errors and match their schematics in LVS
(run A, ``signoff run signoff/rigel_core.toml``).

.. list-table:: Drawn cells
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell
     - Area
     - Extracted wiring capacitance
     - Picture
   * - rigel_output_stage
     - 36,065 µm²
     - 815 fF
     - rigel_output_stage.png
   * - rigel_bias
     - 64,550 µm²
     - 1,906 fF
     - rigel_bias.png

.. figure:: rigel_output_stage.png

   Layout of rigel_output_stage.

.. figure:: rigel_bias.png

   Layout of rigel_bias.

9 Runs and open figures
=======================

Every figure above comes from the run below.

.. list-table:: Runs
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command and state
   * - A
     - ``make check`` on commit 64171e4 on 2026-12-22, which runs ``signoff run`` on ``signoff/rigel_core.toml`` and ``signoff/rigel_drive.toml``: every bench at the four corners, 10 mismatch samples of gain and quiescent power, 5 of peak Vce at fast_cold, the model bench at each corner, the sequencer's bench and its flow once, and DRC, LVS and extraction of the drawn core. The circuits and benches of this release are those of that commit

One own row does not meet its limit. It stands in the project's pending list
with its best figure and three recorded attempts.

.. list-table:: Open figures
   :header-rows: 1
   :widths: 30 20 15 35

   * - Row
     - Best figure
     - Limit
     - Status
   * - Output pair's own Vce, collector to tail, at P1dB
     - 0.203 V at tt, 0.239 V at slow_cold (extraction, run A)
     - ≥ 0.3 V
     - out of reach after three recorded attempts. Each collector stays at least 0.361 V above ground, and every row of the specification is met
