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

RESULTS_SECTION
