* follower: NMOS source follower from the post-amplifier output to the comparator input
.subckt follower vdd vss in out nb

* follower device
* A longer gate would match better, but its capacitance to the post-amplifier output
* raises the follower's impedance at 10 MHz and with it the comparator's supply kickback.
xm1 vdd in out vss sg13_lv_nmos w=12u l=6u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; gm/ID near 15, 72 um2 for matching

* sink
xm2 out nb vss vss sg13_lv_nmos w=8u l=4u ng=4 as=2.32p ad=2.32p ps=17.74u pd=17.74u ; four unit fingers, 4 uA
.ends follower
