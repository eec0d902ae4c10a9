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

* threshold current
* Code 10000 gives the untrimmed threshold. There the fixed source and trim4's two devices are
* three 2 um wide sources, which keep the single source's ratio to the tails over the corners.
* The narrower trim sources were sized in simulation, because their current is not proportional to W.
xfixed drain_p pb vdd vdd sg13_lv_pmos w=2u l=23.1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 94 nA at tt, so code 10000 keeps the 24.5 nA rising threshold
xtrim4_0 steer4 pb vdd vdd sg13_lv_pmos w=2u l=14.3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 8 LSB, 152 nA at tt
xtrim4_1 steer4 pb vdd vdd sg13_lv_pmos w=2u l=14.3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 8 LSB
xtrim3 steer3 pb vdd vdd sg13_lv_pmos w=2u l=14.3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 8 LSB
xtrim2_0 steer2 pb vdd vdd sg13_lv_pmos w=1u l=30.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 2 LSB, 38 nA at tt
xtrim2_1 steer2 pb vdd vdd sg13_lv_pmos w=1u l=30.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 2 LSB
xtrim1 steer1 pb vdd vdd sg13_lv_pmos w=1u l=30.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 2 LSB
xtrim0 steer0 pb vdd vdd sg13_lv_pmos w=0.5u l=33.2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; 1 LSB, 19 nA at tt, 0.75 nA at the input

* trim steering
* A high trim bit turns its dump switch off, and its source flows through the steering diode into drain_p.
* A low bit holds the steer node near drain_p with the switch's gate at ground, so the diode, at zero Vsg,
* takes none of the current. Every source keeps flowing, and the trim pins reach only the steer nodes.
* The diodes sit in one well on drain_p, tied to their gates, which lowers their Vsg. The sources then
* keep 90 mV of headroom at slow, against 19 mV with the well on the steer node and none on vdd.
xsteer4 drain_p drain_p steer4 drain_p sg13_lv_pmos w=8u l=1u ng=16 as=2.32p ad=2.32p ps=25.28u pd=25.28u ; one finger per LSB, Vsg 0.18 V at fast to 0.32 V at slow
xsteer3 drain_p drain_p steer3 drain_p sg13_lv_pmos w=4u l=1u ng=8 as=1.16p ad=1.16p ps=12.64u pd=12.64u ; one finger per LSB
xsteer2 drain_p drain_p steer2 drain_p sg13_lv_pmos w=2u l=1u ng=4 as=0.58p ad=0.58p ps=6.32u pd=6.32u ; one finger per LSB
xsteer1 drain_p drain_p steer1 drain_p sg13_lv_pmos w=1u l=1u ng=2 as=0.29p ad=0.29p ps=3.16u pd=3.16u ; one finger per LSB
xsteer0 drain_p drain_p steer0 drain_p sg13_lv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; one finger per LSB
xdump4 vss trim4 steer4 vdd sg13_lv_pmos w=8u l=2u ng=16 as=2.32p ad=2.32p ps=25.28u pd=25.28u ; one finger per LSB, well on vdd so a trim pin at vdd moves nothing
xdump3 vss trim3 steer3 vdd sg13_lv_pmos w=4u l=2u ng=8 as=1.16p ad=1.16p ps=12.64u pd=12.64u ; one finger per LSB
xdump2 vss trim2 steer2 vdd sg13_lv_pmos w=2u l=2u ng=4 as=0.58p ad=0.58p ps=6.32u pd=6.32u ; one finger per LSB
xdump1 vss trim1 steer1 vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.29p ad=0.29p ps=3.16u pd=3.16u ; one finger per LSB
xdump0 vss trim0 steer0 vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; one finger per LSB

* hysteresis current
* The narrow source was sized in simulation, because its current is not proportional to W below the unit width.
* The hysteresis current is dumped to vss while out is high, so its source never starves.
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
cw_steer4 steer4 vss 2f
cw_steer3 steer3 vss 2f
cw_steer2 steer2 vss 2f
cw_steer1 steer1 vss 2f
cw_steer0 steer0 vss 2f
.ends comparator
