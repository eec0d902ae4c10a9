* tia: folded-cascode transimpedance amplifier with R_F and C_F
.subckt tia vdd vss in vref out fb nb pb pc

* input pair
xm1 fold1 in tail vss sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=84.64u pd=84.64u ; gm/ID 25, 145 uS sets GBW, 80 um2 for about 0.6 mV of pair offset
xm2 fold2 vref tail vss sg13_lv_nmos w=40u l=2u ng=8 as=11.6p ad=11.6p ps=84.64u pd=84.64u ; gm/ID 25, matched to xm1
xmtail tail nb vss vss sg13_lv_nmos w=24u l=4u ng=12 as=6.96p ad=6.96p ps=54.96u pd=54.96u ; 12x unit, 12 uA for pair gm

* folding sources
xmsrc1 fold1 pb vdd vdd sg13_lv_pmos w=30u l=4u ng=8 as=8.7p ad=8.7p ps=64.64u pd=64.64u ; 7.5x unit, 7.5 uA
xmsrc2 fold2 pb vdd vdd sg13_lv_pmos w=30u l=4u ng=8 as=8.7p ad=8.7p ps=64.64u pd=64.64u ; 7.5x unit, 7.5 uA

* PMOS cascodes
* Each cascode sits in its own well on its source. With the well on vdd the body
* effect moved the folding nodes by a fifth of the rail ripple, and the pair's
* gate-drain capacitance carried that into in and vref.
xmcas1 out pc fold1 fold1 sg13_lv_pmos w=6u l=1u ng=3 as=1.74p ad=1.74p ps=13.74u pd=13.74u ; gm/ID 19, 1.5 uA
xmcas2 mirror pc fold2 fold2 sg13_lv_pmos w=6u l=1u ng=3 as=1.74p ad=1.74p ps=13.74u pd=13.74u ; gm/ID 19, 1.5 uA

* NMOS mirror
* Rail ripple reaches both folding branches as the same current through the
* PMOS sources' drain capacitance, and only the mirror takes it out again, so
* its pole sets the 10 MHz supply gain. A short mirror moves that pole up, at
* the cost of some offset. Its diode no longer sits exactly at Vref, but the
* Vds difference to the output costs only about 0.05 mV of input offset.
xmdiode mirror mirror vss vss sg13_lv_nmos w=0.3u l=1.8u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; fast pole, 1.5 uA
xmout out mirror vss vss sg13_lv_nmos w=0.3u l=1.8u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; fast pole, 1.5 uA

* feedback
* R_F is drawn as straight stripes joined in Metal1, because the kit's KLayout
* LVS deck reads a bent rhigh longer than the PCell draws it.
xrf1 fb rf1 vss rhigh w=0.5u l=34.92u b=0 m=1 ; 34.92 um so that the eight with their 16 contact heads give 0.907 MOhm at tt
xrf2 rf1 rf2 vss rhigh w=0.5u l=34.92u b=0 m=1
xrf3 rf2 rf3 vss rhigh w=0.5u l=34.92u b=0 m=1
xrf4 rf3 rf4 vss rhigh w=0.5u l=34.92u b=0 m=1
xrf5 rf4 rf5 vss rhigh w=0.5u l=34.92u b=0 m=1
xrf6 rf5 rf6 vss rhigh w=0.5u l=34.92u b=0 m=1
xrf7 rf6 rf7 vss rhigh w=0.5u l=34.92u b=0 m=1
xrf8 rf7 in vss rhigh w=0.5u l=34.92u b=0 m=1
xcf fb in cap_cmim w=6.2u l=6.2u ; 58 fF C_F, 57 deg margin at tt and 51 at fast on the extracted core
.ends tia
