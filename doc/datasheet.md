# howler-rx datasheet

howler-rx is the receive channel of a 60 GHz Doppler motion and presence radar, a hard macro in IHP
SG13G2. RF from a 50 ohm port at 59 to 63 GHz is amplified by a two-stage cascode LNA and handed to a
bipolar switching quad through a stacked-transformer balun. The quad's emitters sit on the balun
secondary, which is split at its centre tap by a MIM so that each quad pair is fed a fixed 4 mA from
its own tail. An emitter-follower buffer brings the LO to the quad bases. The quad collectors drive a
degenerated bipolar IF amplifier with emitter-follower outputs, DC-coupled to the pins. The IF offset
is trimmed once on the tester by a 6-bit current DAC that steers unit currents between the emitters of
the IF pair, so the correction passes through the same gain as an input offset.

The core (quad, IF amplifier and trim DAC) is drawn, and every figure of a row that holds the core
comes from its extraction (capacitance only) with the other blocks as schematics. The figures name
the run that made them: CI is the run of `.ci/run` on a clean clone at commit 1c2c0f4, which ran
`signoff run` on signoff/howler_core.toml and signoff/howler_rx.toml, and single-bench runs are
`signoff sim signoff/howler_rx.toml BENCH` as named.

## Operation

The channel is off after reset, with the trim code at 32. The control logic (howler_ctrl, 1.2 V,
50 MHz clock) takes the code two to three clock cycles after en rises, once en has passed its
synchroniser, so trim must not change from the rising edge of en until three clock cycles later. It
then turns the bias on and raises ready 256 clock cycles (5.1 us) later, well after the bias has
settled. A code written while en is high is ignored. ready falls as soon as en falls, and any low
level on en, however short, restarts the sequence with the code present three clock cycles after
the rising edge.

The tester trims the channel once, at 27 C and 2.5 V. It measures the output offset at code 32 with
the LO running and RF terminated, and again at code 16 or 47, whichever side cancels that offset,
which gives the DAC step. The weight of each code bit comes from the output with the LO off, one bit
toggled at a time from code 32, scaled to that step. These fit the offset part of the baseband model
(v0 and one weight a bit), the code is binary-searched on the model, and the tester verifies it with
the LO running. Where the verified offset misses the model's prediction by more than 0.3 of a step,
v0 is refitted and the search and verification run once more, and the better code is kept. Because
each bit has its own weight, a major carry that is short of a unit is searched correctly. In the 24
sessions of the CI run, the LO-off weights were scaled by 0.9988 to 1.0023 to meet the step with the
LO, and the verified offset came within 0.095 mV of the model's prediction, so no refit was needed.
Most of the offset comes from Vbe mismatch and grows with absolute temperature, and so does the DAC
current, so the code found at 27 C keeps the offset within a few mV from -40 to 125 C (the offset
drift row below).

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 2.375 to 2.625 V | analog supply; it must take at least 1 ms to rise from 0 V, and vddd may rise with it or up to 0.2 ms after it |
| vddd | supply | 1.08 to 1.32 V | control logic, buffers and level-shifter inputs |
| vss | ground | 0 V | |
| rfin | input | 59 to 63 GHz, 50 ohm | RF, DC-blocked on chip |
| lop, lon | input | 0 dBm from 100 ohm differential | LO at 60.5 GHz, AC-coupled and terminated on chip |
| iref | input | 100 uA into the pin | bias reference |
| en | input | 1.2 V CMOS, asynchronous | channel enable; the code is taken two to three clock cycles after its rising edge |
| trim[5:0] | input | 1.2 V CMOS | offset trim code, 32 is mid-scale, steady from the rising edge of en until three clock cycles later |
| clk, rst_n | input | 1.2 V CMOS, 50 MHz | control clock and asynchronous reset (active low) |
| ready | output | 1.2 V CMOS | high once the channel has settled after en |
| ifp, ifn | output | DC-coupled, about vcc - 1.3 V | IF from DC to 1 GHz into 2 pF and 10 kohm per side |

While en is low every bias branch runs at a trickle of about 0.1%, so no HBT sits at zero current.
Nothing but the reference's steering acts on en. Each HBT stack keeps itself under 1.6 V Vce at any
current from the disabled trickle up instead, so it stays there while disabled and through both
enable edges, however fast the bias currents come and go. The quad bases sit at 0.77 of the quad
load's centre, so the quad's base follows its collector, and the tails under it follow too. The LNA
cascode bases sit at a fixed 0.775 of vcc, which suits the cascodes at full current and the devices
under them at their trickle. The LO follower sinks are hv nMOS. hv nMOS cascodes with their gates at
0.78 of vcc sit over the IF sinks and the LNA's 500 uA mirror devices. Every beta helper's collector
is on a rail of two diode drops, and a diode in series with each reference's collector takes back
the helper's Vbe. Disabled at 2.625 V the channel draws 3.25 to 4.07 mA from vcc, most of it in the
helper rail, the quad base divider, the cascode level dividers and the DAC reference's always-on
diode, and the IF pins sit at 1.81 to 2.02 V, which drives about 200 uA into each 10 kohm load
(enable_edges bench, tt, slow and fast, CI).

At power-up the cascode bases, the quad base bias and the helper rail rise with vcc at once, while
the trickle of about 0.1 uA a branch must first charge the bias lines and their loop capacitors. A
faster ramp than the pin table allows therefore leaves stack devices unbiased above 1.6 V until the
trickle has charged the bias lines. With vcc and vddd rising together from 0 V to 2.625 V and 1.32 V
over 1 ms, the channel disabled and the reference rising with vcc, the largest Vce once vcc is up is
1.525 V (LNA, fast, 125 C). At the slow corner with -40 C it is 1.3775 V, with vddd alongside or 0.2
ms late (startup bench, CI). A 20 us ramp gives 1.72 to 1.79 V for 37 to 68 us after vcc is up
(single startup runs with supply_ramp=20u at tt, slow and fast at 1c2c0f4, the duration read from
their waveforms).

In the netlist the macro is split in two: howler_rx (spice/howler_rx.sp) holds every analog block
and takes the code and the bias enable at 1.2 V through kit buffers and level shifters, and
howler_ctrl (rtl/howler_ctrl.sv) drives those pins.

## Blocks

The currents are from a DC operating point of the schematic at tt, 27 C and 2.5 V, with an ammeter
in each block's supply (the LNA's second stage draws through the balun primary).

| Block | Contents | Current at tt |
|---|---|---|
| lna | two npn13G2 cascodes (Nx=8 at 4 mA, Nx=10 at 5 mA) with inductive emitter degeneration, 140 pH base coil, tuned interstage with a loaded Q near 1.2, cascode bases at 0.775 of vcc, hv nMOS cascodes over the 500 uA mirror devices, 2 pF on each stage's reference line for its helper loop | 11.5 mA |
| balun | stacked transformer as coupled coils (200 pH primary, 2 x 70 pH secondary, k = 0.75, Q = 12), secondary split by a 1.35 pF MIM | |
| lo_buffer | 100 ohm termination, 1 pF MIM input coupling, two 6 mA emitter followers with hv nMOS sinks, 216 fF MIM to the quad bases, quad base bias at 0.77 of the quad load's centre (tail nodes near 0.5 V at 2.375 V) | 12.0 mA |
| mixer (drawn) | quad of 4 x 4 npn13G2 units in interleaved common-centroid pairs, split rppd load (70 ohm shared, 40 ohm a side, collectors 0.72 V below vcc), 150 fF LO filter a side | 8 mA from the tails, 0.9 mA for the quad base divider |
| if_amp (drawn) | differential pair of 8 npn13G2 units a side, 50 ohm rppd degeneration, 355 ohm rppd loads, emitter followers of 16 units a side, sinks of 25 units each under hv nMOS cascodes, about 13 dB | 2.5 + 2 x 2.5 mA |
| trim_dac (drawn) | 63 sg13_hv nMOS unit sinks of 6 uA, each its own instance, plus one fixed unit, hv steering pairs on the IF pair emitters | 0.39 mA |
| bias | beta-helped reference, hv steering of the enable with a 0.1% trickle, hv pMOS sourced branches, hv nMOS sunk branches, the two 4 mA quad tails, a separate degenerated branch for the DAC reference whose current follows absolute temperature (VT ln 32 over rppd), the beta helpers' rail of two diode drops and the cascode gate level, 1 pF on the reference pin and 1.5 pF on the IF reference line for the helper loops | 2.2 mA |
| level_shift | lv inverter, hv cross-coupled pair with weak keepers, hv output inverters (seven copies) | |
| howler_ctrl | enable synchroniser cleared by en, code register, 256-cycle settling count, in sg13g2 standard cells at 1.2 V | |

## Characteristics

Worst figure over the corners, temperatures and samples of each row, from the CI run named above.
The Netlist column says whether the row's run held the extracted core; the LNA rows run the LNA
and balun as schematics, loaded by the extracted core.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Conversion gain, 61 GHz at -50 dBm, LO 60.5 GHz at 0 dBm | at least 15 dB | 21.34 dB | slow, 125 C | extracted core |
| Conversion gain of the whole macro with its logic | at least 15 dB | 25.41 dB (conversion bench 25.41 dB) | tt | extracted core |
| Power | at most 125 mW | 108.5 mW | tt | extracted core |
| LNA S11, 59 to 63 GHz | at most -10 dB | -14.7 dB | fast, -40 C | schematic |
| LNA and balun stability mu, 1 to 150 GHz, with the real tails | at least 1 | 1.027 | fast, -40 C | schematic |
| LNA noise figure at 61 GHz | at most 8 dB | 7.10 dB | slow, 125 C | schematic |
| Phase margin of the beta-helper loops, .ac | at least 45 deg | 65.2 deg | fast, 125 C | extracted core |
| IF input noise at 1 kHz, worst of codes 0, 32, 63 (.noise estimate) | at most 20 nV/rtHz | 16.98 nV/rtHz | slow, 125 C | extracted core |
| IF input noise of the core alone, through its real neighbours (howler_core configuration) | at most 20 nV/rtHz | 16.98 nV/rtHz | slow, 125 C | extracted core |
| IF bandwidth | at least 1 GHz | 1.44 GHz | slow, 125 C | extracted core |
| Offset after trim, 27 C, 2.5 V, 24 samples | at most 4 mV | 1.57 mV | slow, sample 3 | extracted core |
| Trim range beyond the untrimmed offset | at least 25% | 262% | slow, sample 8 | extracted core |
| Offset drift with the code held | at most 15 mV | 6.60 mV | slow, sample 4 | extracted core |
| Base-collector forward bias, 2.375 V, -40 C | at most 0.5 V | 0.466 V | slow | extracted core |
| Vce at 2.625 V, enabled | at most 1.6 V | 1.514 V | slow, -40 C | extracted core |
| Vce at 2.625 V, disabled | at most 1.6 V | 1.548 V | slow, 125 C | extracted core |
| Vce through both enable edges, 2.625 V | at most 1.6 V | 1.526 V | slow, 125 C | extracted core |
| Vce once vcc is up, vcc and vddd rising from 0 V over 1 ms to 2.625 V, channel disabled | at most 1.6 V | 1.525 V | fast, 125 C | extracted core |
| The same with vddd 0.2 ms after vcc | at most 1.6 V | 1.3775 V | slow, -40 C | extracted core |
| Bias start-up, code 0, latest branch or IF output within 1% | at most 2 us | 1.05 us | fast | extracted core |
| Model conversion gain against the transistors, each corner at its own temperature | at most 1 dB | 0.16 dB | slow, -40 C | model and extracted core |
| Control logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL | |
| Control logic flow: route violations, setup and hold slack | 0, at least 0, at least 0 | 0, 8.66 ns, 0.116 ns | slow and fast, 5% derate | |
| Core DRC errors, LVS | 0, match | 0, match (276 x 465 um) | | drawn core |
| DSB noise figure, cascade estimate (stretch) | at most 12 dB | 6.72 dB | tt | extracted core |
| Input P1dB (stretch) | at least -35 dBm | -17.1 dBm | tt, 27 C | extracted core |
| Doppler SNR, 100 Hz at -90 dBm, 1 Hz to 1 kHz (make doppler, no row) | | 34.0 dB | fast, 125 C | model |

The noise figure is a cascade estimate: ngspice has no periodic noise analysis, so the IF path is
run in .noise with the LO held at a peak, and its noise is counted unchopped. The IF input noise is
estimated the same way, as the worst of trim codes 0, 32 and 63.

## Noise budget at 1 kHz

The IF input noise is set at the slow corner and 125 C, where the HBT current gain is lowest. The
.noise runs of if_path and core_noise give 16.98 nV/rtHz there on the extracted core (CI), with the
real tails and bias in the loop. They hold the LO at one peak, so they miss one term: the quad's
base-current 1/f noise at the LO port (through the LO buffer's 560 ohm base feeds), which switching
turns into IF noise through the mismatch of the two tails. We carry it as an estimate, not a
simulation: about 3 nV/rtHz at one sigma of tail mismatch and 9 nV/rtHz at three sigma at the slow
corner and 125 C. Added in power it gives 17.2 and 19.2 nV/rtHz, both under the 20 nV/rtHz limit.

| Term | nV/rtHz at 1 kHz | Source |
|---|---|---|
| IF path with the LO at its peak, worst code | 16.98 | if_path and core_noise, .noise, slow, 125 C (CI) |
| LO-port 1/f through tail mismatch, one sigma | 3 | estimate |
| LO-port 1/f through tail mismatch, three sigma | 9 | estimate |
| Total at three sigma | 19.2 | sum in power |

## Baseband model

The baseband model (model/howler_bb.va, compiled by OpenVAF with `make osdi`) is the channel seen
from the Doppler signal. Its input is the RF envelope on the matched input, so an echo at the LO
frequency plus fd with a peak of A volts on the input appears there as A cos(2 pi fd t), and a
one-second record needs microsecond steps instead of picoseconds. It drives the real IF load.

    vd = G H(s) (vin + nin) + Vos(code),   H(s) = 1 / (1 + s / (2 pi fp))
    Vos(code) = V0 + sum over bits k of w_k (b_k(code) - b_k(32))
    v(ifp) = Vcm + vd / 2 and v(ifn) = Vcm - vd / 2, each behind rout

The model bench (benches/howler_model) builds it at each corner from block runs of the transistors
with the core extracted. G is the product of the front end's differential current into the quad
emitters per volt on the matched input (.ac at 61 GHz, the LO held at its peak), the quad's
conversion (half the first Fourier coefficient of its switching function, from an LO-only
transient) and the IF transimpedance from the quad emitters to the pins. fp is the -3 dB point of
the same IF .ac, V0 the offset at code 32 in the LO-only run, w_k each bit toggled from code 32
with the LO held, Vcm and rout the IF pins' operating point and their move under a test current.
The noise input nin carries white and 1/f levels fitted to the IF path's .noise from 1 Hz to
1 MHz, with the front end's white noise from its noise figure, both referred to the model's input
through G. The bench then runs the whole receiver's conversion transient (61 GHz at -50 dBm, LO
60.5 GHz at 0 dBm) and the model on 1 mV at 500 MHz, and compares the two gains. G is never taken
from that transient.

| Corner | Front end | Quad | IF | G | fp | V0 | Noise at the input, white and 1/f at 1 Hz | Transistors | Model | Error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 85.3 mA/V | 0.602 | 380 ohm | 19.55 | 1.83 GHz | -0.78 mV | 1.34 nV/rtHz, 43 nV/rtHz | 25.41 dB | 25.48 dB | 0.07 dB |
| slow, -40 C | 89.6 mA/V | 0.608 | 439 ohm | 23.95 | 1.66 GHz | -0.80 mV | 1.27 nV/rtHz, 38 nV/rtHz | 27.02 dB | 27.18 dB | 0.16 dB |
| fast, 125 C | 77.9 mA/V | 0.586 | 321 ohm | 14.66 | 1.90 GHz | -0.70 mV | 1.51 nV/rtHz, 49 nV/rtHz | 22.87 dB | 22.98 dB | 0.12 dB |

The figures are from the model bench in the CI run named above, with the core extracted. The
quad converts 0.4 to 0.7 dB below ideal switching (2/pi = 0.637), and the product of the block
figures needed no refinement to meet the 1 dB limit. Each bit weighs within 0.2% of its binary
share (about 2.97 mV a code at tt). The white level holds the front end's noise figure
(4.3 dB at tt) and the IF path's white noise; the 1/f level is the IF path's, and it crosses the
white level near 1 kHz at the model's input.

The trim uses the same model for its offset part: it fits V0 and the w_k from its own measurements
of each sample and searches the code on it (Operation, above).

## Doppler record

`make doppler` builds the model at tt with 27 C, slow with -40 C and fast with 125 C (the model
bench through `signoff sim`, with the conditions at which CI checks the model), trims it to the
code that best cancels its offset, and runs it for one second (and one beat period before it)
with a 100 Hz beat at -90 dBm, 10 uV peak on the matched input. The noise input plays a record
made in Python with a fixed seed, shaped in the frequency domain to the corner's white and 1/f
levels, through XSPICE's filesource at 20 kHz (model/doppler.py). The IF is resampled at 20 kHz
over the last second, its mean is removed, and its spectrum is taken with a rectangular window,
which suits the beat because it has exactly 100 periods in the record. The beat is bin 100 alone
and the noise is the sum of bins 1 to 1000 without it. The mean is removed because the trimmed
offset, up to 4 mV against about 0.2 mV of beat, would otherwise dominate the bins next to DC.

| Corner | Code | Offset left (mV) | Beat at the IF (uV peak) | Noise, 1 Hz to 1 kHz (uV rms) | SNR (dB) |
|---|---|---|---|---|---|
| tt, 27 C | 32 | -0.78 | 195.4 | 2.44 | 35.0 |
| slow, -40 C | 32 | -0.80 | 239.4 | 2.64 | 36.1 |
| fast, 125 C | 32 | -0.70 | 146.4 | 2.06 | 34.0 |

These are from `make doppler` at commit 75c4f5e, recorded in doc/results/doppler.csv. The model
was built from the nominal circuit without mismatch, so its offset is under 1 mV at code 32 and
the trim leaves the code there. The SNR is set by the noise referred to the model's input, and the
1/f part holds about seven eighths of it in the band (at tt, 1.9e-15 V^2 times ln 1000 against
1.8e-18 V^2/Hz over 1 kHz). That noise is lowest at the slow corner with -40 C and highest at the
fast corner with 125 C.

![Doppler spectrum](doppler_spectrum.png)

The figures are from the model, not from transistors, and the same seeded record is shaped to
each corner's levels, so the three spectra share their shape. The model carries no noise that
the LO or the trim DAC fold into the IF beyond what the IF path's .noise holds (see the noise
budget above).

## Curves

![Conversion gain over the band](conversion_gain.png)

![IF noise at tt](if_noise.png)

![Offset against code at tt](offset_code.png)

![IF output at tt](if_output.png)

![LNA input match at tt](input_match.png)

![Compression at tt](compression.png)

The gain over the band comes from the conversion bench run by the commands of `make plots` (through
`signoff sim` with rf_hz swept and the LO 500 MHz below, the core extracted) at commit f3c933b,
before the beta-helper loops were compensated, and is recorded in doc/results/conversion_tt.csv and
doc/results/conversion_slow_125.csv: 25.34 to 25.44 dB at tt and 21.02 to 21.61 dB at the slow
corner with 125 C, lowest at 63 GHz. At 61 GHz it reads 25.41 and 21.34 dB, as the CI run does on
the compensated circuit. The other curves are from the CI run named above at tt and 27 C, drawn by
`python3 doc/plots.py build/signoff/howler_rx`. The IF noise is a .noise estimate at code 32 with
the LO held at its peak (if_path), recorded in doc/results/if_noise_tt.csv: its white floor is 16.8
nV/rtHz at the IF pins and its 1/f corner, where the density is sqrt(2) times the floor, is at 2.5
kHz. The offset against code is the model's, with V0 and the bit weights that the model bench took
from the transistors at tt (no mismatch).

## Core layout

![Core layout](core_layout.png)

The core is 276 x 465 um. The quad sits under the RF and LO ports at the top edge with the LO filter
MIMs beside it, the mixer loads, the IF pair, its degeneration and the DAC follow down the axis,
and the followers, IF loads and sinks fill two mirrored side columns. Every matched array is
centred on the axis, with both sides' units on both halves. `make gds` builds it from
layout/howler_core.py and `make layout-plot` draws the picture.

## Known limitations

- signoff's DRC runs the kit's KLayout deck, which takes the wide-line spacing rules (M1.e, M1.f,
  Mn.e, Mn.f, TM2.bR) as a separation between a metal and its own wide part and so reports no pair
  in which both lines are wide. `make wide-space` (layout/wide_space.py, in `make test`) checks
  those rules on the core from the kit's own figures and finds no pair.
- While disabled the IF followers keep a trickle, the IF pins sit near 2 V and each drives about
  200 uA into its 10 kohm load. A receiver that needs the pins low while the channel is off must
  disconnect its own inputs.
- The model is linear and has one pole. It holds no compression, no LO leakage or self-mixing
  beyond the offset at code 32, and no noise that the LO folds into the IF beyond what the IF
  path's .noise with the LO held at a peak holds. Its Doppler record is built from the nominal
  circuit, without mismatch.
- ngspice's VBIC model puts the HBTs' self-heating into .ac with the wrong sign (an npn13G2 unit's
  output conductance comes out negative at low frequency where DC and transient give it
  positive). The bias loop bench holds every thermal node with 1 F in .ac, so its margins are those
  of isothermal devices, 0.3 degrees at most from the native figure at the crossings. if_path's
  1 kHz noise moves by about 1% with it.
- CI took 20 minutes on 8 cores at 1c2c0f4 (150 CPU-minutes), and the same benches took 416
  CPU-minutes and an hour on the machine of the run at df0e1a4, so whether CI stays inside the 30
  minutes that it aims at depends on the machine. The trim's 24 sessions take 60% of it (README,
  Run time).
- Every HBT self-heats, and from an operating point without the LO the units' temperatures take
  tens of ns to reach those with the LO running. The trim bench estimates them within each run and
  sets them at 1 ns (trim/howler_trim/thermal.py); a bench that starts the LO from a plain
  operating point reads offsets that drift by up to about 0.1 mV a ns for tens of ns
  (doc/design-notes.md).
- The whole receiver's operating point fails a plain Newton start for a few percent of mismatch
  draws and conditions. The trim tries such a point again with other convergence options, and
  every one of the 24 sessions converged in CI.
