* postamp: cascoded differential post-amplifier with diode loads and bleed sources
.subckt postamp vdd vss inp inn outp outn nb pb nc

* input pair
xm1 drain1 inp tail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u ; gm/ID 24, sets gain and tail headroom
xm2 drain2 inn tail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.64p ad=4.64p ps=34.32u pd=34.32u ; gm/ID 24, matched to xm1
xmtail tail nb vss vss sg13_lv_nmos w=20u l=4u ng=10 as=5.8p ad=5.8p ps=45.8u pd=45.8u ; 10x unit, 10 uA

* NMOS cascodes
* The loads tie both outputs to vdd, so without these the pair's gate-drain
* capacitance couples rail ripple straight into tia_out. The cascode gate is
* ground-referenced and holds the pair's drains still.
xmc1 outn nc drain1 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; gm/ID near 20, small Vgs
xmc2 outp nc drain2 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; gm/ID near 20, small Vgs

* bias diode
xmbias pb pb vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit PMOS diode, 1 uA sunk by the bias

* bleed sources
* The bleeds carry half of each branch, so the loads run near gm/ID 20 and
* the output common mode stays high enough for the follower sinks at slow.
xmbleed1 outn pb vdd vdd sg13_lv_pmos w=10u l=4u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u ; 2.5x unit, 2.5 uA
xmbleed2 outp pb vdd vdd sg13_lv_pmos w=10u l=4u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u ; 2.5x unit, 2.5 uA

* diode loads
xmload1 outn outn vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; gm/ID 19, sets gain 2.5
xmload2 outp outp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; gm/ID 19, sets gain 2.5
.ends postamp
