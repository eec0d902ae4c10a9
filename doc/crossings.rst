Crossings
=========

The sign-off corners put slow transistors with a low supply and cold, and fast ones with a high supply and hot.
The crossings below mix them, and each block's shortest benches were run once at each of them on the extracted core, with the bias, followers and comparator as schematics.
The run was ``make crossings`` on 2026-12-25, after R_F was drawn straight and the bias lines and the trim were added, which calls ``signoff sim signoff/crossings/wakerx.toml BENCH --corner CROSSING`` for the headroom, ac, loop, psr, thresh, powerup and link benches, with 30 mismatch samples on the rows that have them.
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
The post-amplifier's cascode is 5.8 mV short of its headroom at ss, 70 C, 1.08 V (5.1 mV with bcs passives).
The 10 MHz supply gain at mean plus 3 sigma of mismatch misses our -26 dB target at ss with bcs passives (-25.7 dB), while the specification's row is -20 dB.
The rising threshold at plus 3 sigma is highest at ff, 70 C, 1.08 V with 37.1 nA, against the 40 nA row.

====================================== ========== ========== =========== =============== =============== ============ ==========
Figure                                 ss_hot_low ff_hot_low ff_cold_low ss_cold_low_bcs ff_hot_high_wcs ss_cold_high tt_hot_low
====================================== ========== ========== =========== =============== =============== ============ ==========
Transimpedance (dBOhm)                 127.0      122.5      124.6       124.7           127.1           129.3        125.0
Bandwidth (MHz)                        2.44       3.74       3.76        3.71            2.52            2.35         2.99
Phase margin (deg)                     59.0       51.1       53.9        53.6            59.3            64.0         54.9
Supply gain, 1 MHz (dB)                -38.7      -38.8      -37.5       -36.7           -41.1           -39.2        -39.2
Supply gain, 10 MHz (dB)               -30.7      -29.6      -29.1       -28.5           -32.0           -30.8        -30.2
Supply gain, 1 MHz, 5 pF photodiode    -28.5      -29.0      -27.9       -27.0           -30.6           -27.8        -29.7
Supply gain, 10 MHz, mean + 3 sigma    -28.3      -27.2      -26.2       -25.7           -29.2           -26.9        -27.8
Supply gain, 1 MHz, mean + 3 sigma     -31.5      -35.8      -33.0       -32.7           -31.8           -28.4        -33.9
Rising threshold, mean + 3 sigma (nA)  30.0       37.1       33.5        33.2            29.9            27.0         32.8
Rising threshold, mean - 3 sigma (nA)  18.0       18.9       17.5        17.1            18.1            16.4         18.5
Falling threshold, mean - 3 sigma (nA) 10.3       9.7        9.8         9.8             10.1            10.2         10.2
Least headroom margin (mV)             -5.8       34.1       13.4        1.6             36.1            13.9         27.6
Start-up after the ramp (us)           26.7       13.2       14.9        16.4            24.8            30.6         19.5
Link: bits in error, dark toggles      0, 0       0, 0       0, 0        0, 0            0, 0            0, 0         0, 0
====================================== ========== ========== =========== =============== =============== ============ ==========

Supply gains are from the psr bench, the 5 pF figure the worse of the 1 pF and 5 pF photodiodes, and the mismatch figures from its 30 samples.
The headroom margin is at the crossing itself; the same bench at 70 C and 1.08 V with bcs passives gives -5.1 mV.
Noise, supply current and the trim search were not run at the crossings.
