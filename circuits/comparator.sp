* comparator: continuous-time comparator with an rhigh-set threshold and hysteresis
.subckt comparator vdd vss inp inn out pb trim4 trim3 trim2 trim1 trim0

* bias diode
* The PMOS devices on pb use an 8 um unit, four times the bias block's area, because
* tail mismatch flows through R_deg and was the largest comparator share of the threshold spread.
xbias_diode pb pb vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; 8 um unit diode, 1 uA sunk by the bias

* split tail
xtail_p source_p pb vdd vdd sg13_lv_pmos w=24u l=8u ng=3 as=6.96p ad=6.96p ps=49.74u pd=49.74u ; three unit fingers, 3 uA, 192 um2 for matching
xtail_n source_n pb vdd vdd sg13_lv_pmos w=24u l=8u ng=3 as=6.96p ad=6.96p ps=49.74u pd=49.74u ; three unit fingers, 3 uA, 192 um2 for matching

* degeneration
xrdeg source_p source_n vss rhigh w=0.5u l=40u b=0 m=1 ; 130k, R*gm near 10 so rhigh sets the threshold

* input pair
xinput_p drain_p inp source_p vdd sg13_lv_pmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=82.32u pd=82.32u ; gm/ID 25, 40 um2 for offset
xinput_n first inn source_n vdd sg13_lv_pmos w=40u l=1u ng=4 as=11.6p ad=11.6p ps=82.32u pd=82.32u ; gm/ID 25, 40 um2 for offset

* load mirror
xload_diode drain_p drain_p vss vss sg13_lv_nmos w=6u l=20u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; gm/ID 7, low Vgs leaves the pair room at ss and 70 C, long L keeps the offset low
xload_mirror first drain_p vss vss sg13_lv_nmos w=6u l=20u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; gm/ID 7, low Vgs leaves the pair room at ss and 70 C, long L keeps the offset low

* threshold and hysteresis currents
* The two narrow sources were sized in simulation, because their current is not proportional to W below the unit width.
* The hysteresis current is dumped to vss while out is high, so its source never starves.
xoffset drain_p pb vdd vdd sg13_lv_pmos w=3u l=8u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; threshold current, 24 nA rising at tt leaves room for 3 sigma at fast
xhyst hyst pb vdd vdd sg13_lv_pmos w=1.2u l=8u ng=1 as=0.35p ad=0.35p ps=2.98u pd=2.98u ; hysteresis current, 8 nA at tt
xswitch_low drain_p out hyst vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u ; minimum switch
xswitch_high hyst out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u ; minimum switch

* gain stage
xgain second first vss vss sg13_lv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u ; trips near the load diode voltage at 1 uA, small gate
xgain_load second pb vdd vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u ; unit device, 1 uA

* output inverter
xinv_n out second vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u ; minimum, drives 10 fF
xinv_p out second vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; minimum, drives 10 fF

* bias line bypass
xcpb pb vdd cap_cmim w=10u l=10u ; 150 fF, holds the sources' Vsg against ripple

* wiring
cw_source_p source_p vss 3f
cw_source_n source_n vss 3f
cw_drain_p drain_p vss 3f
cw_first first vss 3f
cw_second second vss 3f
cw_hyst hyst vss 2f
.ends comparator
