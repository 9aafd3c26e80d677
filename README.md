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

Figures from the schematic (no block is drawn yet), worst case over the corners and temperatures
that each row runs. They come from single-bench runs (`signoff sim signoff/howler_rx.toml BENCH
--corner tt|slow|fast`); the CI run of `make test` repeats every one of them.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Conversion gain, 61 GHz RF at -50 dBm, LO 60.5 GHz at 0 dBm | at least 15 dB | 22.5 dB | slow, 125 C |
| Conversion gain of the whole macro with its logic | at least 15 dB | see CI | tt |
| Power | at most 125 mW | 107.3 mW | tt |
| LNA S11, 59 to 63 GHz | at most -10 dB | -14.3 dB | fast |
| LNA and balun stability mu, 1 to 150 GHz | at least 1 | 1.096 | fast |
| LNA noise figure at 61 GHz | at most 8 dB | 6.79 dB | slow |
| IF amplifier input noise at 1 kHz, worst of codes 0, 32, 63 | at most 20 nV/rtHz | 16.2 nV/rtHz | slow, 125 C |
| IF bandwidth | at least 1 GHz | 1.67 GHz | slow, 125 C |
| Base-collector forward bias, 2.375 V, -40 C | at most 0.5 V | 0.376 V | fast |
| Vce at 2.625 V | at most 1.6 V | 1.555 V | fast |
| Bias start-up | at most 2 us | 0.050 us | fast |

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
