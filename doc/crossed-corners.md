# Crossed corners

The locked corners tie the process to one end of the supply and temperature range (slow with
2.375 V and -40 C, fast with 2.625 V and 125 C) and move the passives and the HBTs with the MOS
devices. We ran each block's shortest bench once more at the crossings that the specification's
ranges also allow, outside CI, to see whether any block stops working there. The corners are
defined in benches/crossed_corners.toml, which CI does not run.

| Corner | MOS | HBT | rppd and MIM | Supply | Temperature |
|---|---|---|---|---|---|
| slow_high_supply | ss | wcs | wcs | 2.625 V | -40 C |
| fast_low_supply | ff | bcs | bcs | 2.375 V | 125 C |
| fast_slow_passives_cold | ff | bcs | wcs | 2.5 V | -40 C |
| fast_slow_passives_hot | ff | bcs | wcs | 2.5 V | 125 C |
| slow_fast_passives_cold | ss | wcs | bcs | 2.5 V | -40 C |
| slow_fast_passives_hot | ss | wcs | bcs | 2.5 V | 125 C |

## Results

Every figure is from the schematic (the crossed configuration has no layout key, so the core is
simulated from its schematic), each at its corner's own supply and temperature. The limits are the
specification's, although the headroom rows are stated there at 2.375 V and 2.625 V only.

| Corner | Conversion gain (dB) | Power (mW) | S11 (dB) | mu | LNA NF (dB) | IF noise (nV/rtHz) | IF bandwidth (GHz) | Forward Vbc (V) | Vce (V) | Start-up (us) | Vce at the enable edges (V) | Bias loop margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | at least 15 | at most 125 | at most -10 | at least 1 | at most 8 | at most 20 | at least 1 | at most 0.5 | at most 1.6 | at most 2 | at most 1.6 | at least 45 |
| slow_high_supply | 27.8 | 112.0 | -25.4 | 1.038 | 3.64 | 8.5 | 2.01 | 0.278 | 1.514 | 0.97 | 1.514 | 79.6 |
| fast_low_supply | 23.3 | 105.4 | -24.0 | 1.027 | 4.87 | 9.2 | 2.30 | 0.161 | 1.293 | 1.00 | 1.334 | 71.8 |
| fast_slow_passives_cold | 30.5 | 107.2 | -14.9 | 1.037 | 2.42 | 6.7 | 2.40 | 0.325 | 1.452 | 1.01 | 1.452 | 78.9 |
| fast_slow_passives_hot | 26.6 | 111.7 | -23.9 | 1.037 | 4.53 | 10.0 | 1.98 | 0.086 | 1.325 | 1.09 | 1.430 | 75.0 |
| slow_fast_passives_cold | 24.6 | 105.8 | -25.6 | 1.028 | 3.89 | 7.5 | 2.40 | 0.295 | 1.483 | 0.89 | 1.483 | 76.5 |
| slow_fast_passives_hot | 19.2 | 109.1 | -17.6 | 1.028 | 7.10 | 15.0 | 2.00 | 0.247 | 1.388 | 0.98 | 1.436 | 76.5 |

Nothing failed at the crossed corners. The lowest margins are where slow devices meet fast
passives when hot: the conversion gain falls to 19.2 dB (against 21.3 dB at the locked slow corner
at 125 C on the extracted core), the LNA noise figure rises to 7.1 dB and the IF noise to
15.0 nV/rtHz. The fast rppd corner lowers the mixer and IF loads, and the slow HBTs lose current
gain there, so both effects add. The widest input match is at fast devices with slow passives and
-40 C (-14.9 dB), where the wcs MIMs detune the input network. The enable-edge transient, which the
locked corners run at 2.625 V only, stays at 1.51 V or less at every crossing, at its corner's own
supply. The beta-helper loops keep at least 71.8 degrees of phase margin, least at the fast devices
with the low supply and 125 C, where the IF reference loop crosses over highest.

## Commands

The figures come from one run on commit ab873a6, the circuit with the compensated beta-helper
loops. The run before the compensation (commit 73b7fb1, without the bias loop bench) gave the
same figures to the digits shown but for the forward Vbc and the enable-edge Vce (within 0.003 V)
and the start-up (within 0.01 us).

```
signoff sim benches/crossed_corners.toml conversion headroom lna_noise if_path enable_edges lna_sp startup bias_loop \
    --corner slow_high_supply,fast_low_supply,fast_slow_passives_cold,fast_slow_passives_hot,slow_fast_passives_cold,slow_fast_passives_hot \
    -j 3 --out build/crossed/run5
```

The run took 48 CPU-minutes (user time, three runs side by side on a loaded machine).
