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

Every figure is from the schematic (no block is drawn yet), the worst over the corners, temperatures
and samples that its row runs. Rows marked CI come from the run of `make test` on a clean clone
(`signoff run signoff/howler_rx.toml`); the others come from single-bench runs (`signoff sim
signoff/howler_rx.toml BENCH --corner tt|slow|fast`) on the same circuit, and CI repeats each of
them. Stretch rows gate nothing. Open rows, and the parts not built yet, are in signoff/pending.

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

The system bench, the whole macro with howler_ctrl in co-simulation over 5.6 us, took 14 minutes of
wall time in the CI run, beside the other benches. A whole CI run takes about 50 minutes of wall time on 8 cores, most of
it in the 24 trim sessions.

## Set-up

Two commands, from a clone of this repository on a machine with the tools listed below:

| Command | What it does |
|---|---|
| `make run` | the main job: the whole receiver at typical, printing its conversion gain and power |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/ |

The project needs ngspice (with the XSPICE d_cosim model and Icarus' ivlng library), Icarus Verilog,
Python 3 with NumPy and pytest (`make test` installs the last two with pip where they are missing),
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, signoff/pending, which CI prints. CI (.ci/run) installs what it uses and then
runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; howler_rx.sp is the top level, howler_controls.sp its 1.2 V to 2.5 V control path |
| benches/ | plain ngspice benches, their post-processing scripts, and pins.sp, the supplies and control pins they share |
| rtl/, tb/ | howler_ctrl and its self-checking testbench; the co-simulation wrapper with its clock |
| trim/ | the production trim package (howler_trim) |
| signoff/ | the configuration, the copy of the locked limits, the open items |
| doc/ | datasheet, design review table, design notes |
| tests/ | unit tests of the project's measurement code, with their inputs in tests/cases/ |

The datasheet is doc/datasheet.md. doc/design_review.rst holds the review of the plan and the runs that
cover each finding, and doc/design-notes.md the failures met while designing, with their causes and fixes.
