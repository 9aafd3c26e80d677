# Design notes

Each entry is a failure met while building howler-rx, with its cause and the fix now in the design.

## Front end

- **LNA unstable between 6 and 13 GHz.** An emitter resistor with a bypass MIM, meant to set the
  mirror ratio, made the RF emitter capacitive below its resonance, and mu fell to -1.19. The RF
  emitter now has no resistor, and the ratio is set by device area at equal current density through
  a 500 uA intermediate mirror.
- **Stage 1 collapsed to 0.7 mA.** An hv pMOS mirror with W/L of 2 gave only about 9 uA at 1.2 V Vsg.
  The mirror devices are now 60u/0.5u.
- **Stage 2 current 15% low.** The coil's series loss is also a DC resistance, and 2.55 ohm in the
  stage 2 emitter cut it from 4.9 to 4.2 mA. The reference diodes now carry matching 10 and 25 ohm
  rppd emitter resistors.
- **Bias devices over 1.6 V Vce.** The beta helper with its collector on vcc reached 1.62 V at the
  fast corner and 125 C, the reference diode at two Vbe reached 1.68 V at -40 C, and the 500 uA mirror
  device reached 1.60 V. Each then dropped part of the supply in a collector resistor (14 kohm, 3 kohm
  and 600 ohm). The enable edges later moved the helpers to a diode rail and the reference's resistor
  to a series diode, and put an hv nMOS cascode over the mirror device (see Integration).
- **RF device current off by up to 50%.** Base current across the 1.5 kohm base feed shifted the RF
  device current. The reference diodes carry 12 and 15 kohm in their bases to cancel that drop.
- **Input match at -6 dB.** A 40 pH base inductor was far too small. 140 pH in the base and 46 pH in
  the emitter give -25 dB at tt.
- **Noise figure of 91 dB.** ngspice's inoise_spectrum is in V/rtHz, and the first bench used it as
  a power density. It is squared now.
- **No differential RF at the quad collectors with the LO off.** With both bases of a pair at one
  level each pair shares its current, and the RF cancels. The small-signal benches hold the quad
  bases apart by DC through the LO buffer's base feed.

## Core

- **Quad collector pole at 1.25 GHz.** At the slow corner and 125 C the 100 fF LO filter MIM, the
  loads' body capacitance and the IF pair's Miller capacitance put the pole under the 1.4 GHz
  budget. The MIM is now 30 fF a side and the load body capacitance does most of the filtering.
- **IF bandwidth at 1.07 GHz.** Larger IF pair units (Nx=4, for lower noise) added Miller
  capacitance at the quad collectors. The pair is back to eight Nx=1 units a side.
- **IF reference and beta helper over 1.6 V.** Two stacked Vbe gave the IF reference 1.69 V Vce at
  -40 C, and the beta helper reached 1.89 V at 2.625 V and 125 C. They then dropped part of the supply
  in 3 kohm and 10 kohm collector resistors, which the enable edges later replaced by a series diode
  and the bias block's diode rail (see Integration).
- **DAC gate filter that did nothing.** An RC filter on the DAC gates had its pole near 200 kHz,
  so it did not reach 1 kHz and only added thermal noise. It was removed.
- **LO peak stand-in reversed.** The series DC sources that hold the quad bases at the LO peak in
  if_path were written with the wrong sign. A floating source across lobp and lobn now sets the
  peak, so the base common mode stays the LO buffer's own.
- **rppd flicker orientation.** The unit deck tests/cases/rppd_flicker.sp shows +4.3 nV/rtHz of
  1/f noise at 1 kHz with DC in either direction at tt. The r3_cmc build on this machine takes the
  magnitude of the body current, so the sign trap does not occur here. Every DC-carrying rppd still
  has its current entering pin 1.
- **IF noise over the limit.** The quad switches' base current 1/f noise reaches the collectors
  one for one, because each pair's emitter current is fixed by its tail. Through 180 ohm loads it
  gave 15.7 nV/rtHz at tt and 47.6 at the slow corner and 125 C, against 4 in the budget. The load
  is now split: one 70 ohm rppd from vcc carries both sides' DC and each side has its own 40 ohm to
  its collector, so the collectors still sit 0.72 V below vcc while noise currents see only 40 ohm
  differentially. The shared resistor's own noise is common mode. The front end had gain to spare
  (31 dB conversion gain at slow and 125 C before, 22.5 dB after).
- **Single 60 ohm loads.** Lowering the loads without the shared resistor raised the collectors by
  about 0.5 V, which put the IF pair's base-collector junction into forward bias, would have taken
  the quad over 1.6 V Vce, and stopped the operating point at the slow corner and 125 C converging.
- **DAC reference noise at codes 0 and 63.** At the ends of the code the DAC puts 64 copies of its
  reference current on one side, and the small shared pMOS mirror in the bias block added about
  27 nV/rtHz there. The DAC now has a reference branch of its own with 0.35 V of rppd source
  degeneration in its pMOS mirror, about 4 nV/rtHz.
- **Follower noise through the degeneration.** The followers' base current noise reached the input
  through the 100 ohm degeneration, 9 nV/rtHz at slow and 125 C. 50 ohm halves it and raises the IF
  gain to about 13 dB. The DAC units went from 5 to 6 uA to keep about 3 mV a code at the output.
- **Wider DAC mirror broke convergence.** A DAC reference mirror twice as wide was 0.3 nV/rtHz
  quieter, but the trim session's operating point then failed for some mismatch draws at 125 C.
  The narrower mirror is kept. The whole receiver's operating point still converges only through
  dynamic gmin stepping, so convergence margin remains thin.
- **Operating point lost for some mismatch draws.** With the new DAC branch the trim session's
  operating point failed for 2 of 8 samples at the slow corner and 1 of 8 at the fast corner, at
  code 16 and at code 32. 1e12 ohm from every node to ground (ngspice rshunt) let those converge,
  but two typical samples then failed (code 47 at 27 C, code 31 at 2.375 V and 125 C). 1e-10 S of
  gmin across every junction lets all of them converge. Together they draw 0.1 nA a volt at most,
  against the 0.13 uA trickle of a disabled branch, and they are set for every bench. Two more
  typical samples still failed, both with the solver stuck at the bias reference device. The cause
  was the bench's ideal 100 uA reference source, which left the reference node with no DC path
  but the reference device itself. Every bench now gives the reference source 1 Mohm of output
  resistance, as a real current source has, and the failing samples converge at once.
- **Trim sessions lost their operating point by chance.** A survey of 360 operating points (24
  samples, five supply and temperature points, three codes) on the drawn core found 15 that failed,
  spread over ten samples and every condition, 27 C included. The first plain Newton step at some
  draws hits "temperature limiting function received NaN" in the HBT model, and gmin stepping,
  source stepping and the transient operating point then start from that state. Which points fail
  is chaotic: skipping the first iteration changed nothing, and a larger gmin, a lower shunt or
  more iterations each moved the failures to other points. A ramped power-up with `uic` converged
  everywhere, but a 1 ps LO window cannot follow it in the same transient at an affordable cost
  (about three CPU-minutes a measurement, with step marks from a PWL source), and handing its
  state to a second transient by `.ic` or `.nodeset` failed on this circuit. Each measurement now
  tries its operating point with the base options and, if that fails, again with a larger junction
  gmin, a lower shunt and then both. Every point of the survey converged with one of them.
- **Trim session hung after an ngspice error.** After an error ngspice resets its prompt and
  prints the end-of-command echo behind it, so the session never saw the echo. The session now
  accepts the echo with or without the prompt.
- **Tail bias loop rang for several ns after the LO started.** The helper loop that drives the
  tails' base line had its second pole (the helper's emitter against cbt and the tail bases) near
  250 MHz, close to the loop's unity gain with the 1.35 pF dominant capacitor. When the LO started,
  the step on the quad emitters coupled into the base line and the tails rang, so the quad
  collectors' common mode moved by 60 mV and the IF offset by up to 1 mV, and at codes far from 32
  by several mV, for 6 ns and more. The trim's 3 ns runs read those offsets far from settled. The
  dominant capacitor became 8.4 pF, the ringing was gone, and the offset settled within a few
  hundredths of a mV 3.5 ns after the LO started. The trim runs 5 ns and reads the last 60 LO
  periods. The capacitor has a series resistor now (see the trim settling note below).

## Core layout

- **outp shorted to vcc at an LO filter MIM.** The via stack to the top plate had Metal4 and
  Metal5 pads, and the Metal5 feed to the bottom plate crossed that pad. The feed now runs 5 um
  higher.
- **NBL.a at the pMOS n tap.** The DRC deck derives a buried layer from the NWell (shrunk 1.5 um,
  grown 0.5 um), which left a sliver beside the ntap1's own buried layer. The NWell is now drawn
  large enough that the derived layer covers the tap's. A 2 um ntap1 instead left the well untied
  in LVS.
- **Latch-up ties (LU.b, LU.d1).** Every nMOS needs a substrate tie within 20 um, and a tie's
  Activ may reach at most 6 um beyond a contact. Ties sit under the vss tracks of each channel with
  a contact every 8 um.
- **Via collision on an HBT.** A via array placed on an npn13G2 emitter hit the fixed cell's own
  Via1s. Emitters are now reached on the cell's Metal2, away from its vias.
- **IF bandwidth at 1.21 GHz on the first layout.** The first core was one 873 um column, and its
  wiring put about 120 fF on each IF collector node (355 ohm), 150 fF on the quad collectors and
  140 fF on the outputs. if_path on the extraction read 1.21 GHz at the slow corner and 125 C,
  against 1.67 GHz on the schematic. The core now follows the planned floorplan (mirrored centre
  column with the followers, loads and sinks in two side columns, 276 x 470 um), which brought
  those nodes to 75 to 112 fF and the bandwidth to 1.39 GHz.
- **Shorts between mirrored rows.** A plain row and a flipped row fed one wiring channel, and
  stubs at the same x overlapped (ifp to ifn), and the degeneration's stubs met the IF pair's base
  stubs in one channel (outn to tapp). Flipped rows are now offset by half a pitch with their stubs
  in opposite halves of the cell, and the degeneration has a channel of its own.
- **M1.e between the sink rows.** In rows of one orientation (the sinks) a unit's collector stub
  and the base stub of the unit above it reach one channel side by side, both 0.8 um wide. At
  0.2 um apart they broke M1.e (0.22 um beside a line over 0.3 um, run over 1 um) in 59 places,
  which signoff's DRC did not report: the kit's deck takes the rule as a separation between the
  metal and its own wide part, and that sees no pair of two wide lines. The stubs keep 0.24 um
  apart, and layout/wide_space.py (`make wide-space`, part of `make test`) checks M1.e, M1.f,
  Mn.e, Mn.f and TM2.bR on the core.
- **Metal1 current density on the sink switches.** 0.4 um drain strips on the 2.5 mA switches
  exceeded the kit's 1 mA/um for Metal1. They are drawn with 12 fingers (0.44 um strips), which
  LVS merges into the schematic's single device.

## Bias, LO buffer and level shifter

- **LO buffer references starved at -40 C.** The iblo and ibrep pins stacked a helper Vbe, a
  reference Vbe and degeneration to about 2.3 V, so the bias pMOS ran out of room (iblo 90 uA, ibrep
  82 uA at the slow corner). Both pins now land on hv nMOS diodes with local pMOS mirrors.
- **LO sink degeneration under 0.25 V at 125 C.** The Vbe gap between a dilute reference and the
  dense sinks grows with temperature. The reference then ran 300 uA into Nx=6 sinks with 0.35 V
  across its resistor. The sinks are hv nMOS now, for the enable edges (see Integration).
- **Diode references and helpers over 1.6 V.** Two stacked Vbe (about 1.7 V at -40 C) and helpers
  with their collectors on vcc exceeded the Vce limit at 2.625 V. They then dropped part of the supply
  in rppd collector resistors, replaced later for the enable edges (see Integration).
- **LO follower at 1.69 V Vce.** At the slow corner, 125 C and 2.625 V the follower base current
  pulled the termination level down. The centre resistor is now 3.5 kohm, which puts the termination
  level about 0.26 V below vcc at tt instead of the planned 0.35 V.
- **LO too large at the quad bases.** A 600 fF coupling MIM gave 0.21 V peak. 216 fF gives 0.17 to
  0.18 V.
- **Start-up read as 0.05 us, then as 5 us.** At code 32 the DAC's differential current is zero,
  so the bench missed the DAC gate line, which takes about 1 us. It now runs at code 0 and also
  times the IF output. The disabled holds then made the cascode and termination branches carry
  more current disabled (about 110 and 290 uA) than enabled (about 52 uA), and the old rule (a
  disabled current under 1% of the final one) read them as never stepping. A branch now counts as
  never stepped only when it moves by less than 1%.
- **Start-up read as 5 us.** Trapezoidal integration rang step by step on the DAC reference and read
  as a 2.5% error at the slow corner. The startup bench uses gear integration.
- **Operating point failed at 125 C.** The cross-coupled level-shifter latches had no defined state,
  and the whole macro gave NaN or timestep too small at 2.625 V and 125 C. Each latch node now has a
  1 uA long-channel pMOS keeper, and every bench runs with reltol=1e-4, without which the operating
  point at 2.625 V and 125 C still failed.
- **No trickle.** The first trickle chain fed an nMOS diode from an npn sink and carried almost
  nothing. A pMOS turn now sits between them.
- **Quad bases at 0.5 V.** The first replica stack left ibrep unconnected. The replica has since
  given way to a divider from the quad load's centre (see Integration).

## Integration

- **Trim transients failed to converge.** An operating point started from the end of a transient at
  another code failed (timestep too small). Each trim measurement now starts with a reset, and the
  fixed seed draws the same mismatch again, which the repeated 27 C measurement shows.
- **Co-simulated logic counted extra clock edges.** With 0.2 ns clock edges, ngspice rejected time
  steps across an edge, and d_cosim cannot take back an edge it has passed to Icarus, so an 8-bit
  counter ran about 20% fast. With the 2 ns edges of the system bench the count is right.
- **Channel disabled at 2.625 V.** With every branch at its trickle the resistor drops that
  share the supply vanish. The quad reached 2.59 V Vce, the IF tail sinks 2.1 V, the LNA devices
  2.1 to 2.3 V, the LO sinks 2.2 V and the beta helpers 1.8 to 1.9 V. The first fix held the middle
  node of each stack while enb was high: dividers on enb at the quad and LO follower emitters,
  switched pull-downs on the cascode bases and the LO termination, en-gated switches in the
  collectors of the IF sinks and the LNA's 500 uA mirror devices, and pMOS switches in the beta
  helpers' collectors. That met the disabled state (1.46 V) but not the edges below.
- **Vce over 1.6 V at the enable edges.** The enable_edges bench takes the enable low and high again
  at 2.625 V with the LO off. The holds acted on en and enb at once, while the bias currents take 10
  to 100 ns to go or come back, so for 9 to 50 ns the beta helpers (2.50 V, their collector switches
  closed before any current flowed), the quad (2.04 V), the LNA mirror devices, the LO followers and
  sinks, the IF sinks and the reference diodes reached 1.7 to 2.5 V. Ten attempts with sequenced
  control lines (RC ramps that bring the stages on in order, the quad bases held up, thresholds on
  the helper switches) reached 1.68 to 1.79 V and made the operating points fragile. The fix removes
  the timing from the problem: every stack now holds itself at any current from the trickle up, and
  enable only steers the reference. The quad bases sit at 0.77 of the quad load's centre, so the
  quad's collector-base voltage follows its collector as the tail current changes. The LNA cascode
  bases sit at 0.775 of vcc, which keeps both the cascodes (large Vbe) and the devices under them
  (small Vbe) under 1.6 V. The LO sinks are hv nMOS. The LNA mirror devices and the IF sinks have hv
  nMOS cascodes whose gates sit at 0.78 of vcc, so their sources stop near 1.5 V when the current is
  gone. Every beta helper's collector is on a rail of two diode drops, and a diode in series with
  each reference's collector takes back the helper's Vbe, so a reference sits near one Vbe at any
  current (a collector resistor drops nothing while the current is changing). The worst figure over
  both edges is now 1.53 V (schematic, slow corner, 125 C), and the 125 C runs no longer stop at the
  disable edge.
- **Vce over 1.6 V after a fast power-up.** The startup, headroom and enable_edges benches all began
  from an operating point with the trickle already flowing, and none ramped the supply. Ramped from
  0 V with the channel disabled, each bias branch has only its trickle of about 0.1 uA to charge the
  bias lines (8.4 pF on the tail reference and 1.35 pF on the tail bases, 2 pF on each LNA reference
  line, 1 pF on iref), while the cascode bases, the quad base bias and the helper rail rise with vcc
  at once. Until the lines are charged, the device under each of them sits near zero current with
  the whole level across it. In single startup runs with the power-up case at 1c2c0f4 (extracted
  core, 2.625 V, code 0), a 20 us ramp gave 1.72 V at tt, 1.79 V at the slow corner with -40 C
  (the helpers on the rail) and 1.77 V at the fast corner with 125 C (the LNA's lower devices),
  above 1.6 V for 37 to 68 us after vcc was up, and a 1 us ramp 1.79 V at the slow corner. A
  200 us ramp gave 1.41 to 1.52 V and a 1 ms ramp 1.3775 to 1.525 V (CI), with the same 1.3775 V at
  the slow corner when vddd came 0.2 ms late or the ramp took 5 ms. The circuit is unchanged. The datasheet asks for a vcc rise of 1 ms or
  more with vddd alongside or up to 0.2 ms later, and the startup bench's power-up case holds that
  ramp in the rows vce_power_up (three corners) and vce_power_up_vddd_late (slow). Its figure is
  read from the moment vcc is up, because while vcc rises the bench's ideal reference source lifts
  the iref pin above vcc (1.70 V with vcc at 0.75 V, slow corner), which a reference drawn from vcc
  cannot do. With vddd 0.2 ms late, the same single runs came within 2 mV of those with vddd
  alongside at 20 us (tt, slow and fast), 200 us (slow and fast) and 1 us (slow), and at tt with a
  200 us ramp the run stopped with "timestep too small" at the IF reference (xcore.xif_xqr) as
  vddd came up. That case is outside the rows and was not pursued.
- **LNA cascodes at 1.65 V while disabled.** With the cascode bases pulled down to 1.72 V by the
  disabled hold, the LNA's trickle of about 40 uA at -40 C left the first cascode 1.65 V. A hold
  at 1.92 V had earlier left the device under it at 1.65 V at 125 C. A fixed fraction of vcc,
  0.775, sits inside the window at both temperatures and every current (1.51 V worst).
- **IF tail sink forward biased by 0.52 V.** With its series hv nMOS gated at 0.78 of vcc instead
  of the full supply, the 60 um device at 2.5 mA left 0.27 V across itself at the slow corner,
  -40 C and 2.375 V, and the tail sink's collector sat at 0.40 V under a 0.92 V base. The three
  sink cascodes are now 120 um wide, and the largest forward bias of any HBT there is 0.47 V
  (the quad tails).
- **Trimmed offset drift at 16 mV.** After the enable-edge rework one mismatch draw at the slow
  corner had 39 mV of untrimmed offset, and with the code held its offset moved by -8 mV at -40 C
  and +16 mV at 125 C. The offset comes mostly from Vbe mismatch, which grows with absolute
  temperature, while the DAC current was flat, so about 40% of every correction came back as
  drift. The DAC reference is now a Vbe-difference current (VT ln 32 across an rppd resistor),
  about three quarters of a pure PTAT slope. The worst drift over the 24 draws fell to 5 mV. With
  100 uA in its diode the new reference added 0.7 nV/rtHz to the IF noise at codes 0 and 63 (slow
  corner, 125 C), and at 400 uA it adds 0.35 nV/rtHz against the flat reference.
- **DAC reference lost in an edit.** Rewriting the reference's comment deleted its four devices,
  and the start-up bench stopped with "the IF output settles at -8E-05 V at code 0, too small to
  time", because the DAC had no current. The devices were put back and the bench reads 1.05 us.
- **Trim offset still moving at the end of its window.** After the enable-edge
  rework up to four of the 24 sessions read more than 0.1 mV between the last two 60-period
  windows (settle_mv). Two causes were found. The IF sink cascodes run in triode, and through
  their gate-drain capacitance the IF common-mode step at LO start moved their 24 kohm gate line
  by 7 mV within 2 ns (headroom bench); the line now has 5.4 pF under 12 kohm and moves by about
  1 mV. The tail bias
  loop with its 8.4 pF took over 10 ns to recover from the LO start, and the quad base level,
  which now follows the quad load's centre, carried that into the offset. 3.75 pF alone brought
  the two worst draws from 0.11 to 0.04 and 0.06 mV, but the loop rang at about 200 MHz at -40 C
  and another draw read 0.13 mV, so the 8.4 pF now has 300 ohm in series, a zero near 60 MHz.
  Every netlist change redraws the mismatch samples, so these runs compare different draws. In
  the CI run at 73b7fb1 three sessions still read 0.13 to 0.14 mV, with a steady ramp of about
  0.11 mV a ns at every code, which goes on to at least 9 ns. In the worst of those draws, holding
  one node at a time with an ideal source (the cascode gate line, the LO termination, the quad base
  level, the pMOS bias line, the helper rail) left the ramp unchanged to 0.03 mV.
- **Trim reading drifted with the quad's self-heating.** The ramp above is thermal. Each npn13G2
  has a thermal node behind rth and cth; for one unit the model's set-up gives 11.35 kK/W and
  1 pF (showmod), 11 ns. From the operating point without the LO, each pair of the quad splits its
  tail by the units' mismatch; with the LO running, by the switching duty. In slow sample 2 at mid
  code the quad's units then moved by +0.11 to -0.32 K, and the IF offset followed with about
  12 ns: 11.51 mV at 3 ns, 11.26 mV at 5 ns (the old reading), 9.95 mV at 40 ns, and 9.88 mV from
  an exponential fitted to 10 to 40 ns (one ngspice run of 40 ns, outside CI). So the 5 ns
  readings were up to about 1.4 mV from the steady offset that the chip trims against, which
  the settling figure understated. Copies of the netlist with the self-heating switched off
  (selft=0) in one block at a time located it: off in the quad's 16 units alone, the ramp fell
  from -0.12 to under 0.002 mV a ns; off in the LO buffer, the bias block or the LNA, it stayed.
  Fix, in the trim bench and not the circuit: at each new supply and temperature a 1.5 ns run
  with the LO from the operating point gives each quad unit's mean dissipation, from which its
  settled temperature follows (trim/howler_trim/thermal.py), and every run starts with the
  quad's thermal nodes there (.ic). Slow sample 2 then read 9.98 mV at mid code, within 0.02 mV
  of that from 2.5 to 5 ns, and its settle_mv fell from 0.137 to 0.012 mV. Over the eight slow
  sessions (signoff sim, slow corner) settle_mv read 0.018 to 0.036 mV, and a reading at 3.5 ns
  stayed within 0.015 mV of one at 4 ns, so the runs now end at 3.5 ns in place of 5 ns, which
  pays for the five short runs: for tt sample 1, run side by side on an idle machine outside CI,
  a session took 617 s against 625 s of wall time before. In the first CI run with the preset, settle_mv read
  0.008 to 0.094 mV over the 24 sessions with 60-period windows, the highest in the runs at code
  16 at the fast corner, whose offset near -45 mV still creeps by about 0.08 mV a ns at 3 ns with
  the self-heating of the whole core switched off, so that creep is electrical. The same runs
  give 0.049 mV at most with 40-period windows, and the reading itself moves by 0.009 mV at
  most, so the trim now reads 40 periods; the CI run at 9efda0e read 0.012 to 0.049 mV. A 2 ps
  step in the short runs cut a session by 17%, but moved the preset temperatures by 0.05 K and
  the offsets by up to 0.03 mV, so they keep 1 ps.
- **Trim sessions over 8 CPU-minutes on a slower machine.** The clean-clone runs at 9efda0e and
  3efaacd took 3854 s and 3981 s of make test, against 1657 s at 73b7fb1, on a machine where the
  conversion bench alone took 161 s in place of 101 s; beside seven others a trim session took 758
  to 883 s of CPU. A session held twelve LO runs at a 1 ps step, five of 1.5 ns that found the
  quad's temperatures with the LO running and seven of 3.5 ns, 32 ns in all. Fix, in the trim
  bench: the DAC step now comes from two operating points with the LO off, 16 codes apart on the
  side that cancels the offset. The step is the DAC current's transfer through the IF pair's
  degeneration, and in the six sessions compared (tt, slow and fast, samples 1 and 2) it read
  within 0.08% of the step that the LO runs gave in the CI run at 9efda0e; the run at the far code
  was also the one that rang longest (0.11 mV between windows at 2.75 ns). Each run now finds and
  sets the temperatures itself (the next two notes), so the short runs are gone, and a run ends at
  2.5 ns. A session is five or six LO runs and six operating points; tt sample 1 took 389 s of
  CPU with 2.75 ns runs, against 854 s before (three sessions side by side, outside CI).
- **CI time still over its limit when the machine runs slow (open).** With the trim above, .ci/run
  took 2392 s at b44313e (trim sessions 318 to 413 CPU-s) and 2902 s at a3b9af7 (362 to 520 CPU-s,
  12 of 24 over 8 minutes). The trim code was the same; the machine was slower in the second run
  (conversion 173 to 214 s a run against 152 to 200 s, and the compression sweep 754 s for four
  points against 634 s for five). Next: end the runs at 2.25 ns. Over the 138 LO runs of the first
  of these CI runs, the reading over 30 periods ending at 2.25 ns was within 0.020 mV of that at
  2.5 ns and moved by at most 0.064 mV from the 30 periods before, which cuts a session by about
  a tenth; not done yet.
- **Setting the quad's temperatures alone left a slow tail.** Runs of 40 ns at mid code, with the
  quad's temperatures set at 1 ns, ended 0.05, 0.15, 0.04 and 0.28 mV from their reading at
  2.75 ns (tt samples 1 and 2, slow sample 1, fast sample 2) and still moved by up to 0.005 mV a
  ns. With the self-heating of every HBT but the quad's switched off (selft=0), fast sample 2
  moved by 0.07 mV from 3 to 20 ns and settled, so most of the tail was the other units'
  self-heating: their dissipation moves with the bias lines when the LO starts, with time
  constants of 5 to 11 ns, and their mismatch turns it into offset. The settling figure, taken
  over the last two windows, could not see it. Fix: every HBT's thermal node is set in the run,
  177 units in 43 groups of units in parallel, each group from one estimate (the 9 dummy units
  dissipate nothing). Runs of 30 ns at mid code then read 0.037 mV (tt sample 2) and 0.017 mV
  (fast sample 2) from their value at 30 ns at 2.75 ns, and in four sessions the reading at 2.5 ns
  was within 0.009 mV of that at 2.75 ns. With the quad alone set, its units had stayed within
  0.036 K of where they were set; some units outside the quad move on by up to 0.33 K within the
  run (CI run at a3b9af7), as their dissipation follows the bias lines, and each session prints
  the largest such move.
- **Temperatures set by pausing the run corrupted ngspice's memory.** The first version paused
  each run at 1 ns (stop, then resume), read the temperatures and set them by altered sources.
  One session of about ten stopped with 'malloc(): unsorted double linked list corrupted' on a
  resume, and the same session passed when run again. Under valgrind, two short paused runs of
  this circuit in ngspice 45 gave 2232 invalid reads and writes of freed memory, the first right
  after the first resume (none in small test circuits with KLU, OSDI devices, coupled inductors,
  VBIC or B sources). A resume can thus corrupt a run without stopping it, so the trim does not
  pause: elements in the deck (thermal_lines in trim/howler_trim/bench.py) integrate each group's
  temperature over the 30 LO periods before 1 ns, hold its values at the window's ends, and tie
  the units to the estimate through 0.1 ohm switches for 20 ps. The bench makes the same estimate
  from the waveform and fails a run where the two differ by over 10 mK; they differed by 5.0 mK at
  most in the CI run at a3b9af7.
- **Faster thermal nodes ran away.** A helper capacitor sensed each quad unit's thermal node, and
  a fraction of its current (0.5 to 0.98) was fed back to cancel part of the unit's 1 pF, so that
  the temperatures would settle within a nanosecond. Two units of one pair ran away in opposite
  directions within 0.5 ns (one to -280 K), and the run stopped with 'timestep too small' at any
  fraction tried. The temperatures are set by the estimate above instead.
- **Reference steering saturated while disabled.** The dump switches that take Q1's and the DAC
  reference's 100 uA to vcc had a W/L of 1 and could not carry it, so both transistors saturated
  with their collectors near 0.2 V while disabled, and the disabled operating point at the fast
  corner and 125 C failed once. At a W/L of 3 the collectors sit between 0.8 and 1.1 V.
- **Convergence options set for every bench.** With reltol 1e-4, rshunt and gmin set for the whole
  configuration, every run paid the tight tolerance. Without any of them the operating point
  failed at the fast corner and 125 C in conversion, if_path and headroom, and the enable edge
  stopped the start-up and enable-edge transients. Each deck now sets only what it needs: rshunt
  and gmin for the operating points, reltol 1e-4 where a transient crosses an enable edge.
- **Compression sweep 0.4 dB low.** With 2 ps steps and the default tolerance the gain at -50 dBm
  read 24.4 dB against 24.8 dB from the conversion bench. The sweep keeps reltol 1e-4.

## Control logic flow

- **First flow run stopped at its last step.** The report reader did not exist yet. flow/run.sh now
  runs the flow, then OpenSTA at each corner on the routed design, then flow/flow_reports.py, and it
  exits non-zero with no figures when any report is missing, cut short or unconstrained.
- **Hold margin at the outputs is thin.** The worst hold slack at the fast corner, 0.116 ns, is at
  the code outputs, whose minimum output delay is zero. The flow's one extraction serves both
  corners, so the margin could shrink with minimum RC.

## Bias loops

The bias_loop bench breaks each beta-helper loop at its helper's base and finds its loop gain by
double injection in .ac, with the whole receiver at its operating point. There are five such loops:
the bias reference (xqh0) and the tail reference (xqht) in bias, one per LNA stage (XQh1, XQh2), and
the IF reference in the drawn core (XQH). The LO buffer, mixer and trim DAC have no helper loops,
only MOS and HBT diodes.

- **Helper loops crossed unity at gigahertz.** Only the tail reference had compensation. The bias
  reference crossed at 11.6 GHz with 25 degrees of margin, the LNA helpers at 5.7 GHz with 47
  degrees and the IF reference at 730 MHz with 31 degrees (tt, 27 C), each with its dominant pole
  on a node of a few tens of fF. A MIM on each of those nodes now sets the crossing between 70 and
  350 MHz: 1 pF on iref, 2 pF on ib1 and ib2 in the LNA, and 1.5 pF on ibif. The ibif capacitor
  sits in the bias block at its output pin, so the drawn core is unchanged. The least margin is
  now 65.2 degrees (IF reference, fast corner, 125 C). The extraction costs that loop about 6
  degrees (70.9 in CI against 76.7 in an earlier single bias_loop run with the core's schematic,
  tt, 27 C).
- **Loop gain negative at low frequency.** ngspice's VBIC puts the electrothermal coupling into .ac
  with the wrong sign. For one npn13G2 unit at 0.1 mA and Vce 0.77 V, the output conductance is
  +4.6 uS from two operating points and from a transient step, but -3.5 uS in .ac below 1 MHz
  (+0.3 uS above the thermal corner, where self-heating drops out). In the loops whose reference
  collector sits on a diode, that flipped the sign of the loop gain at low frequency, and the bench
  read them as positive feedback. The bench now puts 1 F on every HBT thermal node, which keeps
  the self-heating in the operating point and takes it out of the small signal, so the loop gain is
  that of isothermal devices. At the crossings the two differ by 0.3 degrees of phase at most
  (fast corner, 27 C), because the thermal corner of a unit is near 30 MHz and the crossings lie at
  40 to 350 MHz. The if_path bench reads its gain and noise at 1 kHz with the same error. Its deck
  at tt and 27 C with the thermal nodes held gave 8.58 nV/rtHz against 8.67, 13.61 dB of IF gain
  against 13.54 and 1.83 GHz against 1.84, so its figures move by about 1%.

## Baseband model

The model bench (benches/howler_model, bench `model`) takes the model's parameters from block runs
of the receiver at each corner, with the core extracted, and writes them to model.json in its run
folder. The gain is the product of three block figures: the front end's differential current into
the quad emitters per volt on the matched input (.ac at 61 GHz, the LO held at its positive peak by
DC through the buffer's base feed), the quad's conversion (half the first Fourier coefficient of its
switching function, from its units' collector currents in a 2 ns LO-only run), and the IF
transimpedance from the quad emitters to the pins at 1 kHz. The model then runs on 1 mV at 500 MHz
into the real IF load, and its gain is compared with the conversion transient. The figures below
are from `signoff sim signoff/howler_rx.toml model --corner C`, each at its corner's own temperature,
with other simulations running beside it on the same machine.

| Corner | Front end | Quad | IF | fp | Extracted core | Model | Error | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 85.3 mA/V | 0.602 | 380 Ω | 1.83 GHz | 25.41 dB | 25.48 dB | 0.07 dB | 306 s |
| slow, -40 C | 89.6 mA/V | 0.608 | 439 Ω | 1.66 GHz | 27.03 dB | 27.18 dB | 0.16 dB | 326 s |
| fast, 125 C | 77.9 mA/V | 0.586 | 321 Ω | 1.90 GHz | 22.87 dB | 22.98 dB | 0.12 dB | 354 s |

The quad converts 0.4 to 0.7 dB below ideal switching (2/pi = 0.637), and the product needed no
refinement. Taken with the IF .ac's own value at 500 MHz, the product reads 0.23 to 0.30 dB above
the transient. We put that down to holding the quad at one phase and to a quasi-static switching
function, and have not separated the two. The model takes 0.15 to 0.19 dB more at 500 MHz than
the IF path does (its one pole, and rout into the 2 pF), so it lands closer than the product. A
bench run took 306 to 354 CPU seconds. A repeat at tt took 331 s, of which 49 s went to the block
runs, 65 s to the LO-only run and 216 s to the conversion transient.

- **Offset read before the IF had settled.** The first LO-only run ended at 1.5 ns and read the
  offset over its last 30 LO periods. The IF common mode was still rising there (about 30 mV over
  the first nanosecond, as the bias lines take up the LO), and the offset moved by 0.42 mV between
  the last two windows at tt. The run now ends at 2 ns and reads 20 periods, and the offset moves
  by 0.004 mV (tt), 0.016 mV (slow) and 0.007 mV (fast) between the last two windows.
- **A single-frequency .noise leaves one plot.** A .noise sweep leaves its spectrum and then the
  integrated noise, which becomes the current plot, while a single frequency leaves only the
  spectrum, so the first read of the IF spectrum found no vector. The bench reads the sweep after
  `setplot previous` and checks the number and span of the points that it read.
- **Decks of the bench fail when run by hand.** ngspice finds the kit's OSDI devices and the
  compiled model through the .spiceinit that signoff writes (SPICE_USERINIT_DIR), so a deck run
  outside it stops at the first MOS with "Unable to find definition of model". Run the bench
  through `signoff sim`, or point SPICE_USERINIT_DIR at build/signoff/howler_rx.sim.model/spice.

## Trim on the model

The trim now takes the DAC step from a run of its own with the LO, fits the model's offset against
code (v0 and one weight a bit) and binary-searches the code on the model, which is a second circuit
of the trim's ngspice session (trim/howler_trim/model.py). After the searches each session reads
code 32 again with the LO off and stops if the reading has moved, so a circuit switch that redrew
the mismatch would not pass unseen.

- **Model search altered the receiver.** The first session with the search stopped with "no such
  device or model name bbmod". ngspice numbers its circuits newest first, and every reset of the
  receiver loads it again as the newest, so the number that the model had when it was sourced
  named the receiver after the first measurement. The trim now looks both numbers up in setcirc's
  listing before each switch and checks the title that setcirc prints back.
- **altermod set one parameter a line.** In a small deck with the compiled model,
  `altermod bbmod v0=1m w5=10m` changed v0 and left w5 as it was, with no message (showmod shows
  it). Each parameter now gets its own altermod, and each search first reads the model at codes
  32, 0 and 63 against its fit, so a lost parameter stops the session.
- **The step's own LO run cost a sixth of a session.** A session now holds seven LO runs in place of
  six (six in place of five where the code is 32), and seven operating points more for the bit
  weights and a repeat of code 32, while the model's searches take under 0.3 CPU-s. The LO runs are
  nearly all of it (566 of 620 CPU-s in slow sample 1). Run side by side outside CI, the trim before
  took 516 CPU-s (tt sample 1) and 528 (slow sample 1) with 2.5 ns runs, and the new one 605 and 620
  with 2.25 ns runs. The runs end at 2.25 ns now, as the earlier note on CI time proposed, and on tt
  sample 2, side by side, the new trim took 552 CPU-s with them against 603 with 2.5 ns runs. Over
  26 runs at tt (samples 1 and 2, with both trims) the reading at 2.25 ns was within 0.009 mV of
  that at 2.5 ns. The step's run, 15 or 16 codes from mid-scale, settles last: it moved by up to
  0.080 mV from the 30 periods before at 2.25 ns, about 0.2% of the 45 mV change that it measures.
  Runs ending at 2.0 ns would not do: in seven sessions of 2.5 ns runs (tt and slow, 45 runs) the
  reading at 2.0 ns was up to 0.060 mV from that at 2.5 ns and up to 0.30 mV from the 30 periods
  before. So the shorter runs pay for about half of the extra run, a session costs about 17% more
  than before, and CI stays over its aim (open).

## Doppler record, curves and CI times

- **The Doppler SNR first failed its own test.** The resampling grid started one second before the
  record's last point, so a record of exactly one second at 20 kHz, whose points span one sample
  less, was refused as too short. The grid now ends at the last point and starts one second before
  it, less one sample.
- **The IF noise spectrum was not where .noise leaves it.** A .noise sweep ends with its integrated
  noise as the current plot, so `wrdata` found no onoise_spectrum. if_path now steps back with
  `setplot previous` before writing the spectrum.
- **The first run-time report missed the command benches.** Decks leave run.log.cmd and run.log,
  but command benches (trim, model, bias_loop, logic, flow) leave command.log.cmd and
  command.log, so the trim, most of a CI run's CPU, was not counted. .ci/run_times.py reads both.
- **Listing the long benches first did not start them first.** The configuration was reordered so
  that the system bench and the compression sweep came first, to keep the sweep from running alone
  at the end. In the next CI run signoff started the conversion runs first, then the system bench
  and the LNA benches, in the order of the locked rows that use them, so the order of the benches
  in the configuration changes nothing. The locked rows now list the long single runs first, and in
  the CI run at 81d6bc2 the system bench, the compression sweep and the noise cascade started with
  the first trim sessions.
- **The IF reference fault stopped applying.** The planted fault's patch was made against the bias
  block before its helper loops were compensated. The 1.5 pF on ibif, placed right after the
  mirror device that the patch narrows, changed the patch's context, and patch refused it. The
  patch was made again against the compensated block and rerun through if_path at tt and at the
  fast corner, where it still fails if_bandwidth (0.78 to 0.97 GHz at tt, 0.84 GHz at fast, 125 C).
- **The LO hold of if_path and core_noise is a floating DC source across the quad bases.** The
  model bench and lna_noise hold the quad bases through resistors to the rails instead. The floating
  source keeps the bases' common mode where the LO buffer puts it, which the resistor hold does not,
  so it was kept. The two holds' figures have not been compared.
