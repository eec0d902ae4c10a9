Crossings
=========

The sign-off corners put slow transistors with a low supply and cold, and fast ones with a high supply and hot.
The crossings below mix them, and each block's shortest benches were run once at each of them on the extracted core, with the bias, followers and comparator as schematics.
The run was ``make crossings`` on 2026-12-25, which calls ``signoff sim signoff/crossings/wakerx.toml BENCH --corner CROSSING`` for the headroom, ac, loop, psr, thresh, powerup and link benches, with 30 mismatch samples on the rows that have them.
Its log is ``build/crossings/log.txt`` and is not kept in the project.

=================== ======= ==== ====== ========
Crossing            Process Temp Supply Passives
=================== ======= ==== ====== ========
ss_hot_low          ss      70 C 1.08 V wcs
ff_hot_low          ff      70 C 1.08 V bcs
ff_cold_low         ff      0 C  1.08 V bcs
ss_cold_low_bcs     ss      0 C  1.08 V bcs
ff_hot_high_wcs     ff      70 C 1.32 V wcs
ss_cold_high        ss      0 C  1.32 V wcs
tt_hot_low          tt      70 C 1.08 V typical
=================== ======= ==== ====== ========

Every row of the specification is met at every crossing.
Our own rows miss in two places, both listed in ``signoff/pending``.
The post-amplifier's cascode is 5.9 mV short of its headroom at ss, 70 C, 1.08 V (5.1 mV with bcs passives).
The 10 MHz supply gain at mean plus 3 sigma of mismatch misses our -26 dB target at ss with bcs passives and at ff, 0 C, 1.08 V, while the specification's row is -20 dB.
The crossing with bcs passives is now also a corner of ``signoff/wakerx.toml``, and the ff, 0 C, 1.08 V case is an own row there.

====================================== ========== ========== =========== =============== =============== ============ ==========
Figure                                 ss_hot_low ff_hot_low ff_cold_low ss_cold_low_bcs ff_hot_high_wcs ss_cold_high tt_hot_low
====================================== ========== ========== =========== =============== =============== ============ ==========
Transimpedance (dBOhm)                 127.0      122.5      124.6       124.7           127.1           129.3        125.0
Bandwidth (MHz)                        2.35       3.66       3.64        3.60            2.42            2.22         2.91
Phase margin (deg)                     61.3       53.3       56.4        56.1            61.6            66.2         57.2
Supply gain, 1 MHz (dB)                -29.6      -28.1      -27.5       -26.9           -31.3           -30.4        -28.7
Supply gain, 10 MHz (dB)               -29.1      -28.8      -28.8       -28.4           -30.1           -29.7        -29.0
Supply gain, 10 MHz, mean + 3 sigma    -27.1      -26.7      -25.8       -25.4           -27.9           -26.4        -27.0
Supply gain, 1 MHz, mean + 3 sigma     -21.8      -24.1      -22.3       -21.7           -23.2           -20.0        -22.8
Rising threshold, mean + 3 sigma (nA)  28.6       35.1       31.5        31.3            28.4            25.7         31.2
Rising threshold, mean - 3 sigma (nA)  18.0       18.1       16.9        16.8            17.8            16.6         18.1
Falling threshold, mean - 3 sigma (nA) 10.0       8.6        8.9         9.2             9.5             10.0         9.5
Least headroom margin (mV)             -5.9       34.1       13.4        1.6             36.1            13.9         27.6
Start-up after the ramp (us)           22.8       10.7       12.2        13.3            21.6            26.5         16.3
Link: bits in error, dark toggles      0, 0       0, 0       0, 0        0, 0            0, 0            0, 0         0, 0
====================================== ========== ========== =========== =============== =============== ============ ==========

Supply gains are from the psr bench, the 10 MHz and 1 MHz mismatch figures from its 30 samples.
The headroom margin is at the crossing itself; the same bench at 70 C and 1.08 V with bcs passives gives -5.1 mV.
Noise and supply current were not run at the crossings.
