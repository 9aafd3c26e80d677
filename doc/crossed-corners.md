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

| Corner | Conversion gain (dB) | Power (mW) | S11 (dB) | mu | LNA NF (dB) | IF noise (nV/rtHz) | IF bandwidth (GHz) | Forward Vbc (V) | Vce (V) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | at least 15 | at most 125 | at most -10 | at least 1 | at most 8 | at most 20 | at least 1 | at most 0.5 | at most 1.6 | at most 2 |
| slow_high_supply | 27.9 | 113.4 | -25.2 | 1.038 | 3.63 | 8.6 | 1.98 | 0.286 | 1.478 | 0.86 |
| fast_low_supply | 23.3 | 102.7 | -23.5 | 1.027 | 4.84 | 8.2 | 2.25 | 0.194 | 1.284 | 1.15 |
| fast_slow_passives_cold | 30.6 | 110.0 | -14.7 | 1.037 | 2.42 | 7.1 | 2.37 | 0.261 | 1.414 | 0.86 |
| fast_slow_passives_hot | 26.7 | 111.0 | -23.7 | 1.037 | 4.52 | 9.5 | 1.95 | 0.082 | 1.410 | 1.15 |
| slow_fast_passives_cold | 24.7 | 104.8 | -25.2 | 1.028 | 3.87 | 7.3 | 2.35 | 0.396 | 1.447 | 0.86 |
| slow_fast_passives_hot | 19.4 | 105.1 | -17.7 | 1.028 | 7.10 | 14.2 | 1.96 | 0.245 | 1.412 | 1.15 |

Nothing failed at the crossed corners. The lowest margins are where slow devices meet fast
passives when hot: the conversion gain falls to 19.4 dB (against 22.6 dB at the locked slow corner
at 125 C, also from the schematic), the LNA noise figure rises to 7.1 dB and the IF noise to 14.2 nV/rtHz. The fast rppd
corner lowers the mixer and IF loads, and the slow HBTs lose current gain there, so both effects
add. The widest input match is at fast devices with slow passives and -40 C (-14.7 dB), where the
wcs MIMs detune the input network.

## Commands

The figures come from two runs. The first was made on commit 7d39bfe and the second on commit
417f46e. Between them only the disabled level of the cascode bases changed, which does not act
while the channel is enabled, and the lna_sp and startup benches were revised before the second.

```
signoff sim benches/crossed_corners.toml conversion headroom lna_noise if_path \
    --corner slow_high_supply,fast_low_supply,fast_slow_passives_cold,fast_slow_passives_hot,slow_fast_passives_cold,slow_fast_passives_hot \
    -j 2 --out build/crossed/run1
signoff sim benches/crossed_corners.toml lna_sp startup \
    --corner slow_high_supply,fast_low_supply,fast_slow_passives_cold,fast_slow_passives_hot,slow_fast_passives_cold,slow_fast_passives_hot \
    -j 2 --out build/crossed/run2
```

The two runs took 16.4 and 2.7 CPU-minutes.
