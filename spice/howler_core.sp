* howler_core: switching quad, IF amplifier and trim DAC (the drawn core)
.subckt howler_core vcc vss emp emn lobp lobn ifp ifn ibif ibdac vcasc hrail qmid d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0
Xmix vcc vss emp emn lobp lobn quadp quadn qmid mixer
Xif vcc vss quadp quadn ifp ifn tapp tapn ibif vcasc hrail if_amp
Xdac vcc vss tapp tapn ibdac d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 trim_dac
.ends howler_core
