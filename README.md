# rigel-drive

rigel-drive is a 2.45 GHz differential power-amplifier driver hard macro on IHP SG13G2 for a Bluetooth-class transmitter. It amplifies the transmitter's differential drive in two npn13G2 stages and combines the output pair into a single-ended 50 Ω pad through an on-chip lumped LC lattice balun, whose centre-tapped shunt inductor also feeds both collectors from the 0.85 V buck rail. A small SystemVerilog sequencer wakes the macro from power-down within 1 µs, so the transmitter can sleep between 625 µs slots.

The signal path (input match, driver, output stage and balun) meets the specification at the four corners, with the output stage and the bias block drawn in Magic and simulated from their extraction. The output stage compresses on a bounded tail current with both collectors at least 0.3 V above ground, and the balun holds both collectors on equal, low loads at 2f0 and 3f0. The sequencer's RTL passes its self-checking bench and reset test in Icarus, and is routed through the stock OpenROAD flow with no violation and positive slack at both Liberty corners. A behavioural model, fitted at each corner from block benches of the same netlists, agrees with the transistors on P1dB within 0.21 dB and predicts the adjacent-channel power of a GFSK burst. The datasheet is doc/datasheet.rst.

## 1 Block diagram

The signal path and the control path are shown below.

```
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
```

## 2 Results

The figures below come from one run of `make check` on this release's circuits and benches (commit 64171e4, which runs `signoff run` on `signoff/rigel_core.toml` and `signoff/rigel_drive.toml`), at the four corners with the mismatch samples of each row. The output stage and the bias block are simulated from their extraction, the other cells from their schematics, so the source column reads extraction. The typical corner is tt with vdd 1.5 V, vcc 0.85 V, vlogic 1.2 V and 27 C, and the worst column gives the worst of the four corners (powerdown at 85 C and the top supplies). The logic rows come from the RTL in Icarus and the flow rows from the sequencer's routed layout at its own slow and fast Liberty corners, on which no analog corner bears, so each runs once. The model rows come from the model bench at each corner (section 7.4). Rows that are not met stand in `signoff/pending`, and the crossings outside the locked corners are in `doc/crossings.rst`.

| Figure | Bench | Typical | Worst corner | Limit | Source | Status |
|---|---|---|---|---|---|---|
| small-signal gain near 2.45 GHz, interpolated between the sweep's points at 2.375 and 2.516 GHz | sparam | 18.77 dB | 17.08 dB, slow_hot | ≥ 12 dB | extraction | met |
| S11 near 2.45 GHz, interpolated between the same points | sparam | −29.8 dB | −13.23 dB, slow_hot | ≤ −10 dB (stretch) | extraction | met |
| stability factor µ, 0.1 to 20 GHz | sparam | 1.018 | 1.016, fast_cold | ≥ 1 (own) | extraction | met |
| gain over 10 mismatch samples, tt, read as above | sparam | 17.25 dB lowest | | ≥ 12 dB | extraction | met |
| output P1dB at the pad | power | 9.10 dBm | 7.53 dBm, slow_hot | ≥ 6 dBm | extraction | met |
| P1dB spread over the four corners | power | 1.63 dB | | | extraction | |
| PAE at P1dB | power | 23.5 % | 20.0 %, slow_hot | ≥ 12 % | extraction | met |
| peak Vce of every npn13G2 at P1dB | power | 1.281 V | 1.319 V, fast_cold | ≤ 1.6 V | extraction | met |
| peak Vce at P1dB over 5 mismatch samples, fast_cold | power | 1.403 V highest | | ≤ 1.6 V (own) | extraction | met |
| peak Vce 3 dB past P1dB | power | 1.315 V | 1.406 V, fast_cold | ≤ 1.6 V (own) | extraction | met |
| HD3 at P1dB | power | −47.8 dBc | −37.6 dBc, fast_cold | ≤ −30 dBc (stretch) | extraction | met |
| driver's own gain drop at the P1dB drive | power | −0.01 dB | 0.29 dB, slow_hot | ≤ 0.5 dB (own) | extraction | met |
| DC drop from vcc to each collector at P1dB | power | 3.4 mV | 3.5 mV, fast_cold | ≤ 30 mV (own) | extraction | met |
| collector swing imbalance at P1dB | power | 0.42 % | 1.90 %, slow_hot | ≤ 5 % (own) | extraction | met |
| lower collector trough at P1dB | power | 0.361 V | 0.361 V, tt | ≥ 0.3 V (own) | extraction | met |
| output pair's own Vce trough, collector to tail | power | 0.203 V | 0.203 V, tt | ≥ 0.3 V (own) | extraction | missed, pending |
| peak above DC against trough below DC | power | 0.048 V | 0.048 V, tt | ≤ 0.1 V (own) | extraction | met |
| overshoot after a drive step to +3 dBm | tail_step | 1.46 dB | 1.97 dB, slow_hot | ≤ 3 dB (own) | extraction | met |
| settling after the drive steps | tail_step | 14.5 ns | 26.4 ns, slow_hot | ≤ 40 ns (own) | extraction | met |
| balun swing imbalance, balun alone | balun | 0.25 % | 1.57 %, fast_cold | ≤ 5 % (own) | schematic | met |
| balun loss, differential load, common mode at f0 and 2f0 | balun | 1.41 dB, 41.0 Ω, 4.3 Ω, 1.9 Ω | 1.45 dB, slow_hot | | schematic | |
| centre-tapped inductor Q at 2.45 GHz | inductor | 9.95, 0.49 Ω a half | | 9.5 to 10.5 (own) | model | met |
| driver's own 1 dB point at its bases | driver | 795 mV | 723 mV, slow_hot | ≥ 340 mV (own stretch) | extraction | met |
| bias loop phase margin | bias_loop | 58.2° at 52 MHz | 49.6°, fast_cold | ≥ 45° | extraction | met |
| whole-circuit gain after wake-up, −20 dBm | system | 19.65 dB | 18.00 dB, slow_hot | ≥ 12 dB | extraction | met |
| wake-up, en rising to within 1 dB of final | system | 0.576 µs | 0.580 µs, slow_cold | ≤ 1 µs | extraction | met |
| peak Vce through power-down, hold and release | transitions | 1.341 V | 1.510 V, fast_cold | ≤ 1.6 V (own) | extraction | met |
| power-down current, both RF rails | powerdown | 9.2 nA | 33.0 nA, fast_cold | ≤ 2 µA | extraction | met |
| power-down current with vlogic at 0 | powerdown | 9.2 nA | 33.0 nA, fast_cold | ≤ 2 µA (own) | extraction | met |
| peak Vce as the RF rails ramp over 10 µs, en low, vlogic at 0 | vdd_ramp | 0.850 V | 0.923 V, slow_cold | ≤ 1.6 V (own) | extraction | met |
| iref pin voltage during that ramp | vdd_ramp | 1.797 V | 1.930 V, slow_cold | ≤ 2.0 V compliance (own) | extraction | met |
| quiescent power, both RF rails | quiescent | 16.33 mW | 19.29 mW, worst of 10 mismatch samples | ≤ 20 mW | extraction | met |
| sequencer mismatches against its model | logic | 0 | | ≤ 0 | RTL | met |
| unknown sequencer outputs after an en pulse | logic | 0 | | ≤ 0 | RTL | met |
| sequencer routing violations | flow | 0 | | ≤ 0 | layout | met |
| sequencer worst setup slack, 5 % derate | flow | 9.334 ns (slow Liberty corner) | 9.334 ns, slow | ≥ 0 | layout | met |
| sequencer worst hold slack, 5 % derate | flow | 0.407 ns (slow Liberty corner) | 0.141 ns, fast | ≥ 0 | layout | met |
| model P1dB against the transistors' P1dB | model | 0.09 dB | 0.25 dB, slow_cold | ≤ 0.5 dB | model against extraction | met |
| adjacent-channel power at 2 MHz, GFSK burst at the input P1dB | model | −65.5 dBc | −65.5 dBc, tt | | model | |
| adjacent-channel power at 3 MHz, same burst | model | −96.0 dBc | −96.0 dBc, tt | | model | |
| output noise floor at the pad | model | −145.7 dBm/Hz | −144.2 dBm/Hz, fast_cold | | extraction, estimate from .noise | |

The datasheet, doc/datasheet.rst, gives the same figures with the run that made each.

During the vdd_ramp bench's ramp the bias block partly wakes at slow_cold between 0.78 and 1.09 V of vdd, drawing up to 3.1 mA, before pd rises and holds it off (0.7 nA at the end of the ramp).

The quiescent power exceeds the first-cut budget of about 12 mW. The driver draws 5.8 mA, so that it swings the output stage's input linearly, and the output pair idles near 4 mA a side for its gain at slow_hot. The output pair's own Vce reaches the knee at P1dB although each collector stays above 0.3 V to ground, because the tail rises by about 0.13 V. A current bound that kept the pair above 0.3 V cost 1.3 dB of P1dB at slow_hot and missed 6 dBm at a crossing, so it was not kept (doc/failures.rst, section 1).

## 3 Ports

The macro's ports are listed below. The logic supply is taken as 1.2 V ±10 %, the kit's cell corners, and must be up with en low before en rises.

| Port | Direction | Level | Function |
|---|---|---|---|
| rfin_p, rfin_n | input | RF, AC-coupled inside | differential drive from a 100 Ω source |
| rfout | output | RF, DC-blocked inside | single-ended output into the 50 Ω pad |
| en | input | 1.2 V CMOS, asynchronous | 1 wakes the macro, 0 powers it down |
| clk | input | 1.2 V CMOS | 16 MHz sequencer clock |
| iref | input | analog, 1.1 to 1.75 V | 100 µA sourced into the pin, compliance 2.0 V |
| ready | output | 1.2 V CMOS | 1 once the output stage is released |
| vdd | supply | 1.4 to 1.6 V | driver and bias rail |
| vcc | supply | 0.8 to 0.9 V | collector rail |
| vlogic | supply | 1.08 to 1.32 V | sequencer |
| gnd | ground | 0 V | common ground and substrate |

## 4 Blocks

Each analog block is an xschem leaf schematic in `cells/`, with the reason for each size written beside the device. The levels above them are hand-written SPICE in `spice/`, and the sequencer is synthesisable SystemVerilog in `rtl/`.

| Block | Source | Contents |
|---|---|---|
| bias | cells/rigel_bias.sch | npn13G2 mirror fed from iref through an sg13_hv NMOS cascode, emitter-follower buffer, vb_in and vb_tail for the driver, a 0.49 mA current on vb_out for the output stage, damped on-chip vdd bypass, sg13_hv power-down switches with their gate inverters on vdd, an sg13_hv PMOS pull-up that holds the mirror's gate at vdd in power-down, sg13_hv PMOS headers that switch the driver rail (vdd_driver) and the follower's collector |
| input match | cells/rigel_input_match.sch | series cap_cmim, shunt inductor, rppd base feeds from vb_in |
| driver | cells/rigel_driver.sch | npn13G2 pair on split 3 mA tails with rppd degeneration between the emitters, 150 Ω rppd loads on vdd_driver, 50 kΩ from each emitter to ground |
| output stage | cells/rigel_output_stage.sch | class-AB npn13G2 common-emitter pair whose emitters share a tail node, coupling cap_cmim, a diode-connected npn13G2 fed from vb_out and referred to the tail that mirrors into the bases through 400 Ω rppd feeds, a bounded tail current (4.6 Ω rppd sink, 20 pF bypass and an npn13G2 clamp that takes vb_out once the tail passes about 0.1 V), hold clamps at the bases with slowed gate inverters |
| balun | cells/rigel_balun.sch | lattice whose shunt inductor is centre-tapped across the collectors with its tap on vcc, a 2f0 common-mode trap (4 pF from each collector to a 0.113 nH inductor), DC block, damped vcc bypass |
| inductors | spice/rigel_inductor.spice | lumped models whose coil has Q = 10 at 2.45 GHz, with a separate metal DC resistance and 10 fF per nH of substrate capacitance, plain and centre-tapped. The substrate capacitance lowers the Q and raises the inductance that the 18.3 nH input coil shows at its terminals, and the match is tuned with it |
| sequencer | rtl/rigel_sequencer.sv, spice/rigel_sequencer_cosim.spice, flow/ | enable synchroniser and release counter, run in ngspice's d_cosim with the kit's buffer cells on vlogic, and taken through the stock OpenROAD flow |
| top | spice/rigel_drive.spice | rigel_core (the analog chain) and rigel_drive (the macro) |

### 4.1 Compression and harmonic loads

The output pair's emitters share a tail node that sinks through 4.6 Ω of rppd to ground and is bypassed by 20 pF. The mirror diode QD sits on the same tail, so the pair keeps its bias while the rectified current lifts the tail. Once the tail passes about 0.1 V, QL, whose base follows the tail through the level-shift diode QX, takes the vb_out current away from QD and the pair's DC current stops rising near 24 to 29 mA. The stage therefore compresses on a bounded current with both collectors above 0.35 V, instead of on the knee. QL's threshold is about 3.7 VT, so the bound rises with temperature and offsets the lower gain of the hot corners.

The balun holds both collectors on the same harmonic loads. A 4 pF capacitor from each collector meets a 0.113 nH inductor to ground, which resonates their common mode at 2f0 (1.4 to 2.8 Ω) and carries no differential current. The lattice is tuned around it for 41 Ω differential at every MIM corner and for 3f0 loads under 6 Ω at both collectors, at 1.41 dB of loss. A 44 Ω lattice left the lower collector of the fast, hot pair on the 0.8 V rail at 0.295 V at P1dB, so the load was lowered, and the driver's loads were raised to 150 Ω because the output stage then needs more drive (doc/failures.rst, sections 2 and 3).

The table below gives, for each corner of the power bench, the state at the P1dB drive with the output stage and bias simulated from their extraction (the power runs of section 2). The driver's own gain has fallen by at most 0.29 dB (slow_hot).

| Corner | P1dB | vcc current | Driver's own drop |
|---|---|---|---|
| tt | 9.10 dBm | 29.5 mA | −0.01 dB |
| slow_cold | 7.54 dBm | 24.0 mA | −0.33 dB |
| slow_hot | 7.53 dBm | 25.0 mA | 0.29 dB |
| fast_cold | 9.17 dBm | 28.6 mA | −0.09 dB |

The sequencer synchronises a rising en in two flip-flops, raises run_bias on the third clock edge, and raises run_output and ready six clock cycles later. A falling en clears every output at once, since en is the asynchronous reset. The hold clamps' gate inverters ramp over about 5 ns. The driver's header then opens its rail, and only after it do the power-down switches pull the bias to ground, while the follower's header opens with them. The output stage therefore turns off before the driver and bias collapse, and no collector stands at vdd while its emitter is at ground. On wake the switches release the bias within about 25 ns. The follower's header closes about 0.1 µs later, while iref charges, and the driver's header closes once a mirror of the bias current has charged its delay capacitor, well before run_output.

### 4.2 Drawn core

The output stage and the bias block are drawn by the Magic Tcl scripts in `layout/`, from kit PCells that `layout/devices.py` writes with KLayout. The inductors stay outside the core as models. The output pair and its mirror diode sit in one common-centroid npn13G2 row, with the collector and base routes mirrored between the halves. In the bias block the reference sits between the follower and Q3, the PMOS mirror is one row of fingers on a common gate, and the driver's header M18 is an array of five rows of 48 fingers beside the damped vdd bypass. `signoff/rigel_core.toml` checks both cells (DRC, LVS, C-only extraction) and runs one row on each cell alone. `signoff/rigel_drive.toml` names both layouts, so every bench simulates the two cells from their extraction, after `rigel/fingers.py` has merged the fingers that Magic extracts one by one. The table below gives the area and the extracted wiring capacitance of each cell (signoff run of signoff/rigel_core.toml, checks drc, lvs and pex).

| Cell | Area | Wiring capacitance | Picture |
|---|---|---|---|
| rigel_output_stage | 36,065 µm² | 815 fF | doc/rigel_output_stage.png |
| rigel_bias | 64,550 µm² | 1,906 fF | doc/rigel_bias.png |

### 4.3 Sequencer flow

`flow/run.sh` takes the sequencer from its SystemVerilog through the stock OpenROAD-flow-scripts flow on sg13g2_stdcell at 1.2 V. Yosys reads the RTL with read_slang and maps it to 22 cells, seven of them flip-flops. OpenROAD places them in a 100 µm square die, builds the clock tree and routes on Metal2 to Metal5. The slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners are both loaded, so the flow repairs timing at both, and hold is repaired with a margin of 0.1 ns. The fillers go in before detailed routing. Every output is written under build/flow, and the tree under `$FLOW_HOME` is only read.

The clock is 16 MHz (62.5 ns) on clk. en is the asynchronous reset and has no clock, so its paths to the registers carry a 10 ns set_max_delay and no hold check. Only the first synchroniser stage has a 1 at its D input when en rises, so a late release upsets no other register. The three outputs drive the analog gate inverters, which have no clock either, and are bounded at 10 ns from the clock edge in the same way. After routing, OpenSTA times the design at each corner alone, with the routed layout's OpenRCX parasitics and a 5 % derate (early 0.95, late 1.05). The router's own check then runs again on the final layout.

The table below gives the figures of one run of the flow bench (`signoff sim signoff/rigel_drive.toml flow --corner tt`), from the routed layout's extraction. The worst setup slack lies on the 10 ns bounds at both corners, while the register-to-register paths have 61.2 ns at the slow corner and 61.8 ns at the fast one. The run took 51 s of wall time on two cores.

| Figure | Slow corner | Fast corner | Limit |
|---|---|---|---|
| routing violations | 0 | | 0 |
| worst setup slack | 9.334 ns | 9.724 ns | ≥ 0 |
| worst hold slack | 0.407 ns | 0.141 ns | ≥ 0 |

## 5 Building and testing

The project needs these tools on the machine: `signoff`, the sign-off command, which judges every figure against the specification's limits; xschem; Magic, Netgen and KLayout for the drawn core; ngspice with its d_cosim model and the Icarus library ivlng; Icarus Verilog; OpenROAD-flow-scripts at `$FLOW_HOME`, with OpenROAD, OpenSTA (sta) and Yosys, for the sequencer's flow; and Python 3 with NumPy, pytest and Matplotlib (for the datasheet's curves). The kit is ihp-sg13g2 under `$PDK_ROOT`. Only a last line SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | netlists the cells, builds the RTL and the probe lists, runs every bench at the typical corner and prints the table of rows; it exits non-zero while a row is missed |
| `make check` | the test command: pytest on the measurement code, then `signoff run` on each configuration in signoff/, then prints `signoff/pending` |
| `.ci/run` | installs what CI uses and runs `make check` |
| `signoff sim signoff/rigel_drive.toml BENCH --corner tt --samples 0` | one bench at one corner, while designing |
| `make layout` | writes the drawn cells' GDS under build/layout from the Magic scripts |
| `make extracted` | extracts both drawn cells and merges their MOS fingers, for the benches |
| `make flow` | runs the sequencer through the stock OpenROAD flow into build/flow and prints its routing violations and worst slack |
| `make plots` | draws the datasheet's curves in doc/ from the last `signoff run signoff/rigel_drive.toml` (rigel/plots.py) |
| `make -j4 crossings` | runs each block's bench at the four crossings outside CI (doc/crossings.rst) |

xschem finds the project's symbols through `XSCHEM_USER_LIBRARY_PATH`, which the Makefile sets to `cells/`. To open a schematic by hand, run `PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$PWD/cells xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc cells/rigel_driver.sch`; the kit's xschemrc needs PDK to find its device symbols.

## 6 Benches

Every bench but model, logic and flow is a plain ngspice deck in `benches/`. The model bench is a command that runs three decks of its own (section 7.2). vdd and vcc reach the macro through a package model of 1 nH and 0.2 Ω from the board, the RF drive comes from a 100 Ω differential source, and en and clk have real edges through 50 Ω. Input power is the available power of the source, and gain is transducer gain into the 50 Ω pad. The Python package `rigel/` reads the raw files that the decks write and prints their figures.

| Bench | Measures |
|---|---|
| sparam | S21 and S11 near 2.45 GHz, stability factor µ from 0.1 to 20 GHz |
| power | swept tone: P1dB, PAE at P1dB, peak Vce of every npn13G2, HD3, each collector's DC level, trough, peak and fundamental, the driver's own compression |
| balun | balun alone: loss, differential and common-mode impedance at f0 and 2f0, swing balance, DC drop |
| inductor | Q, inductance and DC resistance of both inductor models |
| driver | input match and driver loaded by the output stage: gain, the driver's own 1 dB point, headroom |
| bias_loop | loop gain of the bias follower loop by Tian's method |
| system | whole circuit with the sequencer, −20 dBm tone, en rising: gain and wake-up |
| transitions | drive near P1dB, en falling at four RF phases and a 20 ns glitch: peak Vce of every npn13G2 |
| powerdown | rail current with en low and the clock running, also with vlogic at 0 |
| quiescent | rail power 1.5 µs after en rises, no drive |
| vdd_ramp | vdd and vcc ramped from 0 over 10 µs with en low and vlogic at 0: peak Vce of every npn13G2, iref pin voltage, rail current |
| logic | the sequencer's RTL in Icarus: mismatches against a reference model, unknown outputs after an en pulse |
| flow | command `flow/run.sh`: the sequencer through the stock OpenROAD flow, routing violations, worst setup and hold slack at the slow and fast corners |
| model (command) | block sweeps of the driver and of the output stage with the balun, their AM-AM and AM-PM fits, the cascade's P1dB against the chain's, GFSK adjacent-channel power, .noise at the pad |

The logic bench is a command (`python3 -m rigel.logic`) that compiles the two testbenches in `benches/logic/` with `rtl/rigel_sequencer.sv` in Icarus Verilog and runs them. The first drives a 16 MHz clock and compares run_bias, run_output and ready with a reference model just before and 1 ps after every clock and en edge. The model raises run_bias on the third rising clock edge after en rises, and run_output and ready six cycles later, and clears every output when en falls. Where en rises within 0.5 ns of a rising clock edge, the model accepts either synchroniser latency and then holds the RTL to the one that its outputs show. The directed cases raise en at seven points of the clock period, drop it after each count of edges, apply one-cycle glitches of both polarities and stop the clock for up to 50 µs while en moves. They are followed by 1,500 random en events from a fixed seed, some within the window of a clock edge and some with the clock stopped. The second testbench starts with en high and every flip-flop unknown, pulses en low for 20 ns between clock edges, and counts unknown outputs at every clock edge over the next 500 cycles. Icarus starts every register unknown, and an en held low from time zero gives the asynchronous reset no edge, so the first testbench drives en from its unknown state to low at 5 ns, before any clock. The bench prints failures (mismatched outputs over 33,247 comparisons of all three) and reset_unknowns, both 0 in the run of section 2. The planted fault `tests/faults/sequencer_release_early.patch` ends the release count one cycle short, and the same bench on a patched copy counts 1,804 failures.

## 7 Behavioural model

The model treats the chain as two memoryless blocks, the input match with the driver and the output stage with the balun. Each block has an AM-AM and an AM-PM law, fitted by least squares at the corner being judged from block benches of the same netlists as every other bench, so the drawn core is simulated from its extraction. The command bench `model` (`python3 -m rigel.model`) runs the block decks through the corner's header and cells, fits the laws, cascades them and prints its figures. It fails when a simulation or a fit fails.

### 7.1 Laws and cascade

Each block's output phasor depends on the amplitude r of its input phasor. With x = r / s, the laws are

```
A(r)   = g r (1 + e x^2 / (1 + x^2)) / (1 + x^(2p))^(1/(2p))
phi(r) = phi0 + phi1 x^2 + phi2 x^4 + phi3 x^6
```

A(r) is a Rapp law of gain g, input scale s and smoothness p, whose gain may first rise towards (1 + e) as a class-AB stage does. The AM-AM law is fitted to the output level in dB by Levenberg-Marquardt from six starting points, over the levels up to the highest output, and the AM-PM law is then a linear fit. A block whose laws miss its sweep by more than 0.25 dB or 2 degrees rms fails the bench.

The driver's law runs from the open-circuit differential amplitude of the 100 Ω source to the differential voltage at drvp-drvn, read in the whole chain with the real output stage as its load. The output stage's law runs from that same voltage to the pad voltage, read with the driver's own output impedance as its source. The drvp-drvn voltage is the only quantity passed between the blocks, and each block was measured with the real impedance on its far side, so the cascade is the plain composition of the two laws. Input power is the available power of the source, a²/800 for an open-circuit peak a across 100 Ω, and output power is v²/100 for a peak v at the 50 Ω pad.

The model's P1dB is the output power at which the cascade's gain falls 1 dB below its gain at −30 and −27 dBm, the small-signal levels of the power bench. It is found on 0.02 dB steps with the power bench's interpolation.

### 7.2 Block benches

The model bench runs the decks below in order at each corner, on one thread.

| Deck | Circuit | Sweep | Gives |
|---|---|---|---|
| benches/model_chain.sp | the whole chain, as in the power bench | 10 levels from −30 to −3 dBm, 30 cycles each, the last 8 kept | the driver's law and the transistors' own P1dB |
| benches/model_output.sp | bias, output stage and balun, driven through the driver's own 150 Ω rppd load and 89 fF a side from vdd_driver | 9 levels from 0.025 to 0.52 V a side, open circuit | the output stage's law |
| benches/model_noise.sp | the whole chain into a noiseless 50 Ω pad resistor | .noise at 2.4, 2.45 and 2.5 GHz | the output noise floor |

The chain deck keeps the power bench's source, pad, time steps and levels from −13 dBm up, so its P1dB is the power bench's own. In the run of section 2 the chain's P1dB equals the power bench's at every corner (9.101, 7.536, 7.532 and 9.165 dBm). The 89 fF holds the driver's collector capacitance and wire loads, from an ac run of the driver alone at tt with its earlier 140 Ω loads (140 − j26 Ω a side at 2.45 GHz), and the rppd follows the resistor corner.

### 7.3 Burst and noise

The burst is 1 Mbit/s GFSK with BT 0.5 and modulation index 0.5, carrying two periods of PRBS9 from the all-ones seed at 16 samples a symbol, with 2 µs raised-cosine ramps and 32 µs of silence on either side. Its plateau is the source amplitude at the model's input P1dB, and again 3 dB below. The adjacent-channel power is the power in 1 MHz centred 2 MHz and 3 MHz from the carrier, on the higher side, against the power in 1 MHz centred on the carrier, as in the in-band emissions measurement of the Bluetooth Core Specification (Volume 6, Part A, section 3.2.2). GFSK has a constant envelope, so the laws act on the burst only during its ramps, and both figures are set by the modulation itself. They move by 0.3 dB at most between the two levels.

The noise floor is the noise power density that the chain and its 100 Ω source deliver into the pad at 2.45 GHz, from .noise with the sparse solver, because KLU gives wrong .noise results. ngspice's devices are silent in transient, so the floor is an estimate from .noise and takes no part in the swept tones or the burst. A noise source that reads negative, as the kit can give a fully-on switch, fails the bench. None did at the four corners.

### 7.4 Figures

The model bench prints the figures below, and the row model_agreement judges p1db_error_db.

| Figure | Meaning |
|---|---|
| p1db_dbm, pin_1db_dbm | the model's output and input P1dB |
| chain_p1db_dbm, chain_pin_1db_dbm | the transistors' P1dB, from the chain deck |
| p1db_error_db | the difference between the two output P1dB figures, unsigned |
| gain_ss_db | the model's small-signal gain at −30 dBm |
| driver_fit_rms_db, driver_phase_rms_deg, output_fit_rms_db, output_phase_rms_deg | rms misfit of each block's laws |
| acp_2mhz_dbc, acp_3mhz_dbc | adjacent-channel power of the burst at the model's input P1dB |
| acp_2mhz_backoff_dbc, acp_3mhz_backoff_dbc | the same, 3 dB below the model's input P1dB |
| noise_floor_dbm_hz, noise_floor_dbm_1mhz | the output noise floor, an estimate from .noise |

The table below gives the model bench at each corner in the run of section 2. The model P1dB, input P1dB and adjacent-channel power come from the model. The chain P1dB comes from the transistors with the drawn core extracted, and the noise floor is an estimate from .noise on the same netlist. The run time is the bench's wall time on one thread while seven other benches ran beside it. The architecture budgets 300 s a corner, and slow_cold took 360 s under that load (251 s in a run of its own on the earlier lattice).

| Corner | Model P1dB | Chain P1dB | Error | Model input P1dB | ACP 2 MHz | ACP 3 MHz | Noise floor | Run time |
|---|---|---|---|---|---|---|---|---|
| tt | 9.02 dBm | 9.10 dBm | 0.09 dB | −9.21 dBm | −65.5 dBc | −96.0 dBc | −145.7 dBm/Hz | 184 s |
| slow_cold | 7.29 dBm | 7.54 dBm | 0.25 dB | −10.45 dBm | −65.5 dBc | −96.0 dBc | −145.5 dBm/Hz | 360 s |
| slow_hot | 7.49 dBm | 7.53 dBm | 0.04 dB | −8.98 dBm | −65.5 dBc | −96.2 dBc | −147.2 dBm/Hz | 222 s |
| fast_cold | 8.97 dBm | 9.17 dBm | 0.20 dB | −11.35 dBm | −65.5 dBc | −96.2 dBc | −144.2 dBm/Hz | 240 s |

The model reads P1dB low at every corner. The output stage has a little less gain in its own deck than in the chain, where the real driver feeds it, at the same drvp-drvn amplitude, and a little more near saturation (0.22 dB and 0.16 dB at tt on the earlier lattice). The model bench was not run at the crossings of `doc/crossings.rst`.

### 7.5 Planted faults

Each planted fault is a patch in `tests/faults/` that the faults check applies to a copy of the project. The table below lists them.

| Patch | Slip | Must fail |
|---|---|---|
| match_inductor_decade.patch | the input match's shunt inductor L1 entered as 1.83 nH for 18.3 nH | row gain, sparam bench |
| balun_series_inductor_decade.patch | the balun's series-arm inductor L2 entered as 0.339 nH for 3.39 nH | row gain, sparam bench |
| centroid_collector.patch | one centroid unit's collector strapped to the other side's bus | LVS of rigel_output_stage (signoff/rigel_core.toml) |
| sequencer_release_early.patch | the sequencer's release count ended one cycle short | row logic_bench, logic bench |

The balun slip moves the model. On a patched copy of this release the model bench at tt gave a model P1dB of 2.32 dBm against 9.02 dBm on the design (run of section 2), and a chain P1dB of 2.12 dBm against 9.10 dBm (`signoff sim signoff/rigel_drive.toml model --corner tt --samples 0 -j 1` on the copy). The sparam bench on a patched copy of this release gave gains of 11.29, 10.22, 8.79 and 14.19 dB at tt, slow_cold, slow_hot and fast_cold, so the gain row fails at three corners, and the balun bench on that copy gave a differential load of 7.6 Ω at −71° at tt, against 41.0 Ω at 1.7° on the design (`signoff sim signoff/rigel_drive.toml sparam balun --corner C --samples 0 -j 1` at each corner).

Six other slips were tried on the sparam bench at tt and slow_hot, on the design before the lattice retune, and left the gain above 12 dB at both. They were the balun's C1 a decade low or high in one dimension (16.77 and 18.24 dB at tt), L2 a decade high (15.05 dB), the centre-tapped L1 a decade high (14.66 dB), one dimension of the DC block C4 a decade low (18.64 dB), and one driver load R3 a decade long (16.49 dB, with S11 at −5.4 dB).

## 8 Open items

Every row that is not met, and every part of the specification that is not built yet, stands in `signoff/pending` with its reason and best figure. CI prints that list after the sign-off run. The design review and its runs are in `doc/design_review.rst`, and each design failure met so far is in `doc/failures.rst`.
