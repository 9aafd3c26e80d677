# howler-rx datasheet

howler-rx is the receive channel of a 60 GHz Doppler motion and presence radar, a hard macro in IHP
SG13G2. RF from a 50 ohm port at 59 to 63 GHz is amplified by a two-stage cascode LNA and handed to a
bipolar switching quad through a stacked-transformer balun. The quad's emitters sit on the balun
secondary, which is split at its centre tap by a MIM so that each quad pair is fed a fixed 4 mA from
its own tail. An emitter-follower buffer brings the LO to the quad bases. The quad collectors drive a
degenerated bipolar IF amplifier with emitter-follower outputs, DC-coupled to the pins. The IF offset
is trimmed once on the tester by a 6-bit current DAC that steers unit currents between the emitters of
the IF pair, so the correction passes through the same gain as an input offset.

All figures below come from the schematic (no block is drawn yet) and name the run that made them.
The whole-run figures are from `signoff run signoff/howler_rx.toml` (CI), the others from
`signoff sim signoff/howler_rx.toml BENCH` as named.

## Operation

The channel is off after reset, with the trim code at 32. The control logic (howler_ctrl, 1.2 V,
50 MHz clock) takes the code on the rising edge of en, turns the bias on and raises ready 256 clock
cycles (5.1 us) later, well after the bias has settled. A code written while en is high is ignored.
ready falls as soon as en falls, and any low level on en, however short, restarts the sequence with
the code present at the rising edge. The tester trims the channel in three steps: it measures the
output offset at code 32 and at a second code, which gives the DAC step, picks the code that cancels
the offset, and verifies it.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc | supply | 2.375 to 2.625 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | control logic, buffers and level-shifter inputs |
| vss | ground | 0 V | |
| rfin | input | 59 to 63 GHz, 50 ohm | RF, DC-blocked on chip |
| lop, lon | input | 0 dBm from 100 ohm differential | LO at 60.5 GHz, AC-coupled and terminated on chip |
| iref | input | 100 uA into the pin | bias reference |
| en | input | 1.2 V CMOS, asynchronous | channel enable; the code is taken on its rising edge |
| trim[5:0] | input | 1.2 V CMOS | offset trim code, 32 is mid-scale |
| clk, rst_n | input | 1.2 V CMOS, 50 MHz | control clock and asynchronous reset (active low) |
| ready | output | 1.2 V CMOS | high once the channel has settled after en |
| ifp, ifn | output | DC-coupled, about vcc - 1.3 V | IF from DC to 1 GHz into 2 pF and 10 kohm per side |

In the netlist the macro is split in two: howler_rx (spice/howler_rx.sp) holds every analog block
and takes the code and the bias enable at 1.2 V through kit buffers and level shifters, and
howler_ctrl (rtl/howler_ctrl.sv) drives those pins.

## Blocks

| Block | Contents | Current at tt |
|---|---|---|
| lna | two npn13G2 cascodes (Nx=8 at 4 mA, Nx=10 at 5 mA) with inductive emitter degeneration, 140 pH base coil, tuned interstage with a loaded Q near 1.2, cascode bases 0.45 V below vcc | 11.5 mA |
| balun | stacked transformer as coupled coils (200 pH primary, 2 x 70 pH secondary, k = 0.75, Q = 12), secondary split by a 1.35 pF MIM | |
| lo_buffer | 100 ohm termination, 1 pF MIM input coupling, two 6 mA emitter followers with degenerated sinks, 216 fF MIM to the quad bases, replica bias that holds the tail nodes near 0.5 V | 13.6 mA |
| mixer | quad of 4 x 4 npn13G2 units, split rppd load (70 ohm shared, 40 ohm a side, collectors 0.72 V below vcc), 150 fF LO filter a side | 8 mA from the tails |
| if_amp | differential pair of 8 npn13G2 units a side, 50 ohm rppd degeneration, 355 ohm rppd loads, emitter followers with degenerated sinks, about 13 dB | 2.5 + 2 x 2.5 mA |
| trim_dac | 63 sg13_hv nMOS unit sinks of 6 uA, each its own instance, plus one fixed unit, hv steering pairs on the IF pair emitters | 0.39 mA |
| bias | beta-helped reference, hv steering of the enable with a 0.1% trickle, hv pMOS sourced branches, hv nMOS sunk branches, the two 4 mA quad tails, a separate degenerated branch for the DAC reference | 1.2 mA |
| level_shift | lv inverter, hv cross-coupled pair with weak keepers, hv output inverters (seven copies) | |
| howler_ctrl | enable synchroniser cleared by en, code register, 256-cycle settling count, in sg13g2 standard cells at 1.2 V | |

## Characteristics

Worst figure over the corners, temperatures and samples of each row. CI marks the run of
`make test` on a clean clone; single bench marks `signoff sim` runs of that bench on the same circuit.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| Conversion gain, 61 GHz at -50 dBm, LO 60.5 GHz at 0 dBm | at least 15 dB | 22.5 dB | slow, 125 C | CI |
| Conversion gain of the whole macro with its logic | at least 15 dB | 26.05 dB (conversion bench 26.01 dB) | tt | CI |
| Power | at most 125 mW | 107.3 mW | tt | CI |
| LNA S11, 59 to 63 GHz | at most -10 dB | -14.3 dB | fast, -40 C | CI |
| LNA and balun stability mu, 1 to 150 GHz | at least 1 | 1.096 | fast, -40 C | CI |
| LNA noise figure at 61 GHz | at most 8 dB | 6.79 dB | slow, 125 C | CI |
| IF input noise at 1 kHz, worst of codes 0, 32, 63 (.noise estimate) | at most 20 nV/rtHz | 16.2 nV/rtHz | slow, 125 C | CI |
| IF bandwidth | at least 1 GHz | 1.67 GHz | slow, 125 C | CI |
| Offset after trim, 27 C, 2.5 V | at most 4 mV | 1.38 mV in 22 samples; 2 samples did not converge (open) | tt, slow, fast | CI |
| Trim range beyond the untrimmed offset | at least 25% | 553% in 22 samples (open) | tt, slow, fast | CI |
| Offset drift with the code held | at most 15 mV | 6.51 mV in 22 samples (open) | slow | CI |
| Base-collector forward bias, 2.375 V, -40 C | at most 0.5 V | 0.374 V | fast | CI |
| Vce at 2.625 V, enabled | at most 1.6 V | 1.551 V | fast, 125 C | CI |
| Vce at 2.625 V, disabled | at most 1.6 V | 2.59 V (open) | fast, 125 C | CI |
| Bias start-up | at most 2 us | 0.050 us | fast | CI |
| Control logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL | CI |
| Control logic flow: route violations, setup and hold slack | 0, at least 0, at least 0 | 0, 8.66 ns, 0.116 ns | slow and fast, 5% derate | CI |
| Model against transistors | at most 1 dB | not built (open) | | |
| DSB noise figure, cascade estimate (stretch) | at most 12 dB | 6.33 dB | tt | CI |
| Input P1dB (stretch) | at least -35 dBm | measured by CI only | tt | |

The noise figure is a cascade estimate: ngspice has no periodic noise analysis, so the IF path is
run in .noise with the LO held at a peak, and its noise is counted unchopped. The IF input noise is
estimated the same way, as the worst of trim codes 0, 32 and 63.

## Curves

![IF output at tt](if_output.png)

![LNA input match at tt](input_match.png)

The plots are made by doc/plots.py (`make plots`, or `python3 doc/plots.py build/signoff/howler_rx`
after a whole run) from the benches at tt and 27 C, here from the CI run. The compression curve
comes with the next whole run.

## Known limitations

- No block is drawn yet. Every figure is from the schematic with estimated wire loads, and the rows
  that the specification holds on the extracted core are judged on its schematic.
- With the channel disabled at 2.625 V the quad sees about 2.6 V Vce, and other HBT stacks about
  2.1 V, above the 1.6 V limit. Clamps that hold the stacks while disabled are not built yet.
- The baseband model, and with it the 1 s Doppler record and its SNR, is not built yet. The trim
  picks its code from the measured offset and DAC step instead of a search on the model.
- The whole receiver's operating point does not converge for 2 of 24 trim sessions, stuck at the
  bias reference device, so the three trim rows are open. See doc/design-notes.md.
