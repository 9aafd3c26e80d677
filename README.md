# howler-rx

howler-rx is a 60 GHz Doppler receive channel, a hard macro in IHP SG13G2 for an industrial motion
and presence radar. It takes single-ended RF at 59 to 63 GHz from a 50 ohm port and a differential
LO at 0 dBm, and gives a DC-coupled differential IF from DC to 1 GHz. A two-stage cascode LNA drives
a stacked-transformer balun whose secondary feeds the emitters of a bipolar switching quad, so no RF
pair is stacked under the quad. The IF amplifier is bipolar because a Doppler sensor's sensitivity
is set by the 1/f noise at the IF. A 6-bit current DAC steered between the IF pair's emitters trims
the output offset once on the production tester.

```
 rfin ─▶ LNA stage 1 ─▶ LNA stage 2 ─▶ balun ═ emp/emn ═╗          ┌──────────── howler_core ───────────┐
 50 Ω                                 ct A ┤├ ct B       ╚═════════▶ quad ═▶ mixer loads ═▶ IF amp ══╪═▶ ifp/ifn
                                   tail A    tail B                   ▲                     ▲        │   2 pF, 10 kΩ
 lop/lon ─▶ LO buffer ═══════════ lobp/lobn ══════════════════════════╝                 trim DAC     │
 100 Ω                                                                                      ▲        │
 iref ─▶ bias ─▶ branch currents to every block                                             ║        │
 en, trim[5:0], clk, rst_n ─▶ howler_ctrl (1.2 V) ─▶ level shifters (2.5 V) ════════════════╝────────┘
```

## Results

The core (quad, IF amplifier, trim DAC) is drawn by layout/howler_core.py and passes DRC and LVS.
Every row whose block is the core simulates its extraction (capacitance only) with the other blocks
as schematics. The figures below are the worst over the corners, temperatures and samples that each
row runs, from the run of `.ci/run` on a clean clone at commit a3b9af7, which ran `signoff run` on
both configurations. Stretch rows gate nothing. Open rows, and the parts not built yet, are in
signoff/pending.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Conversion gain, 61 GHz at -50 dBm, LO 60.5 GHz at 0 dBm | at least 15 dB | 21.34 dB | slow, 125 C | extracted core |
| Conversion gain of the whole macro with its logic | at least 15 dB | 25.41 dB (conversion bench 25.41 dB) | tt | extracted core |
| Power | at most 125 mW | 108.5 mW | tt | extracted core |
| LNA S11, 59 to 63 GHz | at most -10 dB | -14.7 dB | fast, -40 C | schematic |
| LNA and balun stability mu, 1 to 150 GHz, with the real tails | at least 1 | 1.027 | fast, -40 C | schematic |
| LNA noise figure at 61 GHz | at most 8 dB | 7.10 dB | slow, 125 C | schematic |
| IF input noise at 1 kHz, worst of codes 0, 32, 63 (.noise estimate) | at most 20 nV/rtHz | 16.98 nV/rtHz | slow, 125 C | extracted core |
| IF input noise of the core alone, through its real neighbours (howler_core configuration) | at most 20 nV/rtHz | 16.98 nV/rtHz | slow, 125 C | extracted core |
| IF bandwidth | at least 1 GHz | 1.44 GHz | slow, 125 C | extracted core |
| Offset after trim, 27 C, 2.5 V, 24 samples | at most 4 mV | 1.47 mV | slow, sample 1 | extracted core |
| Trim range beyond the untrimmed offset | at least 25% | 416% | slow, sample 6 | extracted core |
| Offset drift with the code held | at most 15 mV | 6.11 mV | slow, sample 2 | extracted core |
| Base-collector forward bias, 2.375 V, -40 C | at most 0.5 V | 0.466 V | slow | extracted core |
| Vce at 2.625 V, enabled | at most 1.6 V | 1.514 V | slow, -40 C | extracted core |
| Vce at 2.625 V, disabled | at most 1.6 V | 1.548 V | slow, 125 C | extracted core |
| Vce through both enable edges, 2.625 V | at most 1.6 V | 1.528 V | slow, 125 C | extracted core |
| Bias start-up, code 0, latest branch or IF output within 1% | at most 2 us | 1.05 us | fast | extracted core |
| Phase margin of the beta-helper loops, .ac (signoff sim, not yet in a CI run) | at least 45 deg | 64.6 deg | fast, 125 C | extracted core |
| Control logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL | |
| Control logic flow: route violations, setup and hold slack | 0, at least 0, at least 0 | 0, 8.66 ns, 0.116 ns | slow and fast, 5% derate | |
| Core DRC errors, LVS | 0, match | 0, match (276 x 465 um) | | drawn core |
| Model against transistors | at most 1 dB | not built (open) | | |
| DSB noise figure, cascade estimate (stretch) | at most 12 dB | 6.72 dB | tt | extracted core |
| Input P1dB (stretch) | at least -35 dBm | -17.2 dBm | tt, 27 C | extracted core |

The disabled channel draws 3.25 to 4.07 mA from vcc, and its IF pins sit at 1.81 to 2.02 V, about
200 uA into each 10 kohm load (enable_edges bench, 2.625 V, CI). The trim reads each offset in
the last 30 LO periods of a short run with the LO, in which every HBT's self-heating is estimated
from the 30 periods before 1 ns and set there (trim/howler_trim/thermal.py). In that CI run the
runs ended at 2.5 ns, the DAC step came from two operating points with the LO off, and over the 24
sessions the reading moved by 0.007 to 0.050 mV from the 30 periods before (settle_mv). Since then
the trim takes the DAC step from a run of its own with the LO, 16 codes down or 15 up, and
binary-searches the code on the baseband model, which it loads as a second circuit of the same
ngspice session (trim/howler_trim/model.py), and its runs end at 2.25 ns. The trim rows in the
table are still those of the CI run. Crossed corners (slow with the high
supply, fast with the low supply, passives against transistors) were run once outside CI, and
nothing failed there: doc/crossed-corners.md has the figures and the commands.

## Set-up

Two commands, from a clone of this repository on a machine with the tools listed below:

| Command | What it does |
|---|---|
| `make run` | the main job: the whole receiver at typical, printing its conversion gain and power |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/ |

The project needs ngspice (with the XSPICE d_cosim model and Icarus' ivlng library), Icarus Verilog,
KLayout with its Python module in `$PYTHON_EXE` (default /opt/eda/bin/python3), Magic and netgen,
Python 3 with NumPy and pytest (`make test` installs the last two with pip where they are missing),
the IHP SG13G2 PDK under `$PDK_ROOT`, the OpenROAD flow under `$FLOW_HOME`, and `signoff`, the
project's sign-off command. `make test` builds the core's GDS from its script before the sign-off.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the list of open items, signoff/pending, which CI prints. CI (.ci/run) installs
what it uses and then runs `make test`; signoff/howler_core.toml ends in `SIGNOFF PASS` and
signoff/howler_rx.toml in `SIGNOFF OPEN`.

## Run time

CPU time of one run of each bench (one ngspice thread a run), and how many runs one CI run makes,
from the clean-clone run of `.ci/run` at a3b9af7 with 8 runs side by side: for the trim its own
figure (cpu_s, the ngspice process's CPU time), for the others the time from a run's command file to
its log in build/signoff/ (a single-threaded run's wall time). This machine is slower than the one
that gave 1657 s of make test at 73b7fb1 (the conversion bench took 101 s a run there), and its
speed varies from run to run: .ci/run took 2392 s at b44313e, with the same trim and a compression
sweep of five points, and 2902 s at a3b9af7, where the conversion bench took 173 to 214 s a run
against 152 to 200 s and the compression sweep 754 s for four points against 634 s for five. So the
45 minutes aimed at were met in the first run and missed in the second, and 12 of the 24 trim
sessions of the second took over 8 CPU-minutes (362 to 520 s, against 318 to 413 s in the first).
Most of a CI run is in the 24 trim sessions.

| Bench | CPU a run | Runs in CI | What a run covers |
|---|---|---|---|
| conversion | 173 to 214 s | 9 | one corner and temperature, 5 ns at 0.5 ps |
| system | 986 s | 1 | 5.6 us of the macro with howler_ctrl co-simulated |
| headroom | 88 to 114 s | 15 | one supply, temperature and enable state |
| startup | 36 to 40 s | 3 | 8 us with one enable edge |
| enable_edges | 60 to 69 s | 6 | 8 us with two enable edges |
| lna_sp | 27 to 50 s | 18 | 9 runs more for the LNA fault |
| lna_noise | 6 to 14 s | 9 | |
| if_path | 26 to 52 s | 9 | |
| bias_loop | 30 to 41 s | 9 | one operating point and ten .ac sweeps, each of which solves it again (signoff sim, not yet in a CI run) |
| trim | 362 to 520 s | 24 | one session: five or six 2.5 ns LO runs at 1 ps and up to six operating points |
| p1db | 754 s | 1 | four input powers |
| rx_noise | 334 s | 1 | |
| logic | under 1 s | 2 | one more for the enable fault |
| flow | 127 s | 1 | with two cores |
| core_noise | 31 to 51 s | 9 | howler_core configuration |
| core DRC, LVS, extraction | 22 s | 2 | one more for the layout fault |

The trim with the model search has not been through CI yet. A session now holds seven LO runs of
2.25 ns (six where the code is 32) and about a dozen operating points. Run with `signoff sim`, two
sessions at a time beside other work on this machine, its sessions took 526 to 647 CPU-s at tt, slow
and fast. Run side by side on one sample, it took 605 and 620 CPU-s against 516 and 528 for the trim
before (tt and slow sample 1), so the shorter runs pay for about half of the extra run
(doc/design-notes.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; howler_rx.sp is the top level, howler_controls.sp its 1.2 V to 2.5 V control path |
| layout/ | the core's layout script and the script that draws doc/core_layout.png |
| benches/ | plain ngspice benches, their post-processing scripts, pins.sp (the supplies and control pins they share), and crossed_corners.toml, the crossed corners run outside CI |
| rtl/, tb/ | howler_ctrl and its self-checking testbench; the co-simulation wrapper with its clock |
| flow/ | the OpenROAD flow of howler_ctrl and the reader of its reports |
| trim/ | the production trim package (howler_trim) |
| signoff/ | the two configurations, the copies of the locked limits, the open items |
| doc/ | datasheet, design review table, design notes, crossed corners, plots |
| tests/ | unit tests of the project's measurement code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

The datasheet is doc/datasheet.md. doc/design_review.rst holds the review of the plan and of the
first circuit, with the runs that cover each finding, and doc/design-notes.md the failures met
while designing, with their causes and fixes.
