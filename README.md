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

The core (quad, IF amplifier, trim DAC) is drawn by layout/howler_core.py and passes DRC and LVS,
and `make wide-space` finds no pair under the kit's wide-line spacing rules, which signoff's DRC
deck does not check between two wide lines. Every row whose block is the core simulates its
extraction (capacitance only) with the other blocks as schematics. The figures below are the worst
over the corners, temperatures and samples that each row runs, from the run of `.ci/run` on a clean
clone at commit 1c2c0f4, which ran `signoff run` on both configurations: both ended in SIGNOFF
PASS. Stretch rows gate nothing. signoff/pending lists no open row, cell or fault. The Doppler SNR
is the worst of the three records that `make doppler` made on the model at commit 75c4f5e, which no
row judges.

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

The disabled channel draws 3.25 to 4.07 mA from vcc, and its IF pins sit at 1.81 to 2.02 V, about
200 uA into each 10 kohm load (enable_edges bench, 2.625 V, CI). The trim measures the offset at
code 32 and at code 16 or 47 with the LO running, takes each bit's weight from operating points with
the LO off, fits the offset part of the baseband model and binary-searches the code on it, loaded as
a second circuit of the same ngspice session (trim/howler_trim/model.py), and verifies that code on
transistors. Each offset is read in the last 30 LO periods of a 2.25 ns run, in which every HBT's
self-heating is estimated from the 30 periods before 1 ns and set there
(trim/howler_trim/thermal.py). In the CI run the verified offset came within 0.095 mV of the model's
prediction in every one of the 24 sessions, so none needed its one refit, and the reading moved by
0.016 to 0.093 mV from the 30 periods before (settle_mv). Crossed corners (slow with the high
supply, fast with the low supply, passives against transistors) were run once outside CI, on the
circuit with the compensated bias loops, and nothing failed there: doc/crossed-corners.md has the
figures and the commands.

## Set-up

Two commands, from a clone of this repository on a machine with the tools listed below:

| Command | What it does |
|---|---|
| `make run` | the main job: the whole receiver at typical, printing its conversion gain and power |
| `make test` | the unit tests, the wide-line spacing check of the core's layout (`make wide-space`), then `signoff run` on every configuration in signoff/ |

`make all` builds everything that a bench needs from source (the co-simulated logic, the core's
GDS from its script and the baseband model from its Verilog-A), so that any bench can be run after
it with `signoff sim signoff/howler_rx.toml BENCH --corner tt`. `make plots` runs the datasheet's
curves (the gain over the band at tt and at the slow corner with 125 C, recorded in doc/results)
and `make doppler` the one-second Doppler record on the model. Neither runs in CI.

The project needs ngspice (with the XSPICE d_cosim and filesource models and Icarus' ivlng
library), Icarus Verilog, OpenVAF, KLayout with its Python module in `$PYTHON_EXE` (default
/opt/eda/bin/python3), Magic and netgen, Python 3 with NumPy, pytest and the klayout module
(`make test` installs them with pip where they are missing; `make plots` and `make doppler` add
matplotlib), the IHP SG13G2 PDK under `$PDK_ROOT`, the OpenROAD flow under `$FLOW_HOME`, and
`signoff`, the project's sign-off command. `make test` builds the core's GDS and the model before
the sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the list of open items, signoff/pending, which CI prints. CI (.ci/run) installs what it uses,
runs `make test`, and prints its wall time, the CPU time of everything that it ran and the time of
each sign-off run by bench (.ci/run_times.py).

## Run time

.ci/run took 1225 s of wall time on 8 cores at 1c2c0f4, and make test used 150 CPU-minutes of user
time, inside the 30 minutes that CI aims at. The table gives each bench's time a run as
.ci/run_times.py read it in that run, from a run's command file to its log (one ngspice thread a
run, eight side by side), how many runs a CI run makes and each bench's share of the CPU time of all
runs. Budget by the shares and the CPU time, not by the wall time of one run: the run at df0e1a4,
the same work without the four power-up runs, took 416 CPU-minutes and 3603 s on the machine of
that run, 2.7 times as long. The trim takes 60% of it. Its sessions print their own CPU time too
(cpu_s, 205 to 239 s), and of that the seven LO runs of 2.25 ns take nearly all, the model's
searches under 0.1 s. signoff starts the runs in the order of the locked rows, which list the whole
macro's run, the compression sweep and the noise cascade ahead of the trim, so those started
together at the start of the receiver's runs, and eight runs stood side by side until the last
enable_edges and startup runs ended 1082 s in. The sum of the runs below, 150 CPU-minutes, agrees
with make test's user time. The unit tests and the wide-line spacing check take about a second
each. A second clean-clone run at f0ca003, whose changes from 1c2c0f4 are in the docs alone, gave
every figure the same, both SIGNOFF PASS, in 1623 s and 202 CPU-minutes on the same machine, the
spread between runs of the same work that the shares above are meant to look past.

| Bench | CPU a run | Runs in CI | CPU in CI | Share | What a run covers |
|---|---|---|---|---|---|
| trim | 206 to 240 s | 24 | 89.6 min | 59.6% | one session: seven 2.25 ns LO runs at 1 ps (six at code 32), about 15 operating points and the searches on the model |
| conversion | 66 to 89 s | 9 | 11.2 min | 7.5% | one corner and temperature, 5 ns at 0.5 ps |
| headroom | 31 to 42 s | 15 | 8.9 min | 5.9% | one supply, temperature and enable state |
| system | 366 s | 1 | 6.1 min | 4.1% | 5.6 us of the macro with howler_ctrl co-simulated |
| model | 115 to 124 s | 3 | 5.9 min | 3.9% | block runs, a 2 ns LO-only run, the conversion transient and the model |
| if_path | 12 to 30 s | 9, and 9 for the IF reference fault | 5.5 min | 3.7% |  |
| lna_sp | 10 to 24 s | 9, and 9 for the LNA fault | 4.9 min | 3.3% |  |
| p1db | 267 s | 1 | 4.5 min | 3.0% | four input powers |
| core_noise | 17 to 28 s | 9 | 3.4 min | 2.3% | howler_core configuration |
| bias_loop | 13 to 20 s | 9 | 2.5 min | 1.7% | one operating point and ten .ac sweeps |
| enable_edges | 20 to 27 s | 6 | 2.2 min | 1.4% | 8 us with two enable edges |
| startup | 16 to 20 s | 7 | 2.1 min | 1.4% | 8 us with one enable edge (3 runs), or 2 ms of power-up (4 runs) |
| rx_noise | 118 s | 1 | 2.0 min | 1.3% |  |
| flow | 52 s | 1 | 0.9 min | 0.6% | with two cores |
| lna_noise | 4 to 5 s | 9 | 0.7 min | 0.4% |  |
| logic | under 1 s | 2 | | | one more for the enable fault |
| core layout fault, rebuilt and checked | 2 s | 1 | | | howler_core configuration |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; howler_rx.sp is the top level, howler_controls.sp its 1.2 V to 2.5 V control path |
| layout/ | the core's layout script, its wide-line spacing check (wide_space.py) and the script that draws doc/core_layout.png |
| model/ | the baseband model in Verilog-A and the Doppler record on it |
| benches/ | plain ngspice benches and their post-processing scripts, the command benches of the model (howler_model) and of the bias loops, pins.sp (the supplies and control pins they share), and crossed_corners.toml, the crossed corners run outside CI |
| rtl/, tb/ | howler_ctrl and its self-checking testbench; the co-simulation wrapper with its clock |
| flow/ | the OpenROAD flow of howler_ctrl and the reader of its reports |
| trim/ | the production trim package (howler_trim), with its search on the model |
| signoff/ | the two configurations, the copies of the locked limits, the open items |
| doc/ | datasheet, design review table, design notes, crossed corners, plots and the recorded curves (doc/results) |
| tests/ | unit tests of the project's measurement code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |

The datasheet is doc/datasheet.md. doc/design_review.rst holds the review of the plan and of the
first circuit, with the runs that cover each finding, and doc/design-notes.md the failures met
while designing, with their causes and fixes.
