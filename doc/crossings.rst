Crossings
=========

The sign-off corners put slow transistors with a low supply and cold, and fast ones with a high supply and hot.
The crossings below mix them, and each block's shortest benches were run once at each of them on the extracted core, with the bias, followers, comparator and canceller as schematics.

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

With the canceller
------------------

After the canceller was added, the benches were run again at each crossing with ``signoff sim signoff/crossings/wakerx.toml BENCH --corner CROSSING --samples 0`` for the headroom, ac, loop, psr, thresh, powerup, link and servo benches (2026-12-25), the same as ``make crossings`` but without mismatch samples, to save time.
Every binding row of the specification is met at every crossing, and so is every row of the canceller that these benches hold. The -30 dB stretch row at 10 MHz is missed at ss with bcs passives (-29.4 dB).
Our own headroom row misses where it did before: the post-amplifier's cascode is 5.8 mV short at ss, 70 C, 1.08 V (5.1 mV with bcs passives), and it is listed in ``signoff/pending``.

====================================== ========== ========== =========== =============== =============== ============ ==========
Figure                                 ss_hot_low ff_hot_low ff_cold_low ss_cold_low_bcs ff_hot_high_wcs ss_cold_high tt_hot_low
====================================== ========== ========== =========== =============== =============== ============ ==========
Transimpedance (dBOhm)                 126.9      122.3      124.5       124.5           127.0           129.2        124.9
Bandwidth (MHz)                        2.42       3.71       3.73        3.68            2.50            2.33         2.97
Phase margin (deg)                     58.9       51.1       53.9        53.6            59.3            63.9         54.9
Supply gain, 1 MHz (dB)                -41.9      -44.2      -41.4       -40.2           -45.0           -41.3        -43.8
Supply gain, 10 MHz (dB)               -32.0      -30.9      -30.0       -29.4           -33.5           -31.7        -31.5
Supply gain, 1 MHz, 1 and 5 pF         -29.6      -30.7      -29.3       -28.3           -31.9           -28.5        -31.4
Supply gain, 1 MHz, canceller, 1 uA    -25.4      -27.0      -27.6       -25.9           -27.7           -24.9        -28.4
Supply gain, 10 MHz, canceller, 1 uA   -28.9      -29.6      -28.5       -28.1           -31.5           -29.5        -29.4
Rising threshold (nA)                  24.1       28.2       25.5        25.1            24.1            21.8         25.7
Falling threshold (nA)                 16.0       18.5       17.4        17.4            15.7            15.2         17.0
Least headroom margin (mV)             -5.8       6.9        13.4        1.6             12.5            13.9         27.6
Canceller's headroom, 1 uA (mV)        58.3       28.4       89.0        129.8           42.1            150.6        46.1
Start-up after the ramp (us)           26.9       13.2       15.0        16.6            25.0            30.7         19.6
Link: bits in error, dark toggles      0, 0       0, 0       0, 0        0, 0            0, 0            0, 0         0, 0
Link, canceller, 0 and 1 uA            0, 0       0, 0       0, 0        0, 0            0, 0            0, 0         0, 0
Servo crossover (kHz)                  8.3-8.6    7.2-10.2   13.8-15.3   12.7-13.0       8.7-9.9         12.7-13.7    8.2-9.5
Servo margin, worst (deg)              73.3       76.0       70.6        70.7            74.5            68.0         75.0
Flicker rejection, 1 uA (dB)           38.6       36.8       42.4        42.3            38.9            43.0         38.3
====================================== ========== ========== =========== =============== =============== ============ ==========

The canceller's supply gains are the worst of the 1, 2 and 5 pF photodiodes with ``amb_en`` high and 1 uA of light, and the canceller's link figures the worse of no steady light and 1 uA.
Noise, supply current, the trim search and the mismatch samples were not run at the crossings in this run.

Before the canceller
--------------------

The run was ``make crossings`` on 2026-12-25, after R_F was drawn straight and the bias lines and the trim were added, with 30 mismatch samples on the rows that have them.
Its log is ``build/crossings/log.txt`` and is not kept in the project.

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
