* bias: reference mirror, bias lines, cascode line and the filtered Vref
.subckt bias vdd vss iref vref_tia vref_pa nb_tia pb_tia pc_tia nb_pa pb_pa nc_pa nb_sf pb_cmp

* reference diode
* The reference is cascoded, so the sink under the PMOS diode copies its Vds
* as well as its Vgs and the PMOS lines carry 1 uA at every corner.
xmref nref nref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit NMOS diode, 1 uA
xmrefc iref iref nref vss sg13_lv_nmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u ; weak inversion, low Vdsat at 1.08 V
cw_nref nref vss 2f

* NMOS lines
xrnb_tia nref nb_tia vss rhigh w=0.5u l=68u b=0 m=1 ; 200 kOhm, isolates the blocks
xcnb_tia nb_tia vss cap_cmim w=10u l=10u ; 4.8 MHz corner
xrnb_pa nref nb_pa vss rhigh w=0.5u l=68u b=0 m=1 ; 200 kOhm
xcnb_pa nb_pa vss cap_cmim w=10u l=10u ; 4.8 MHz corner
xrnb_sf nref nb_sf vss rhigh w=0.5u l=68u b=0 m=1 ; 200 kOhm
xcnb_sf nb_sf vss cap_cmim w=10u l=10u ; 4.8 MHz corner

* PMOS diode
xmsinkp sinkp nref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit copy, 1 uA
xmsinkpc pdiode iref sinkp vss sg13_lv_nmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u ; cascode, copies the reference Vds
xmpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit PMOS diode, 1 uA
cw_pdiode pdiode vss 5f

* PMOS lines
xrpb_tia pdiode pb_tia vss rhigh w=0.5u l=68u b=0 m=1 ; 200 kOhm
xcpb_tia pb_tia vdd cap_cmim w=10u l=10u ; holds Vsg against ripple

* post-amplifier and comparator currents
* These two blocks have their own supply pins and make their PMOS gate lines
* in a local diode, so the bias sends them a current, not a voltage, and each
* line follows the rail of the block that uses it.
xmsinkpa sinkpa nref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit copy, 1 uA
xmsinkpac pb_pa iref sinkpa vss sg13_lv_nmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u ; cascode, high output resistance
xmsinkcmp sinkcmp nref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit copy, 1 uA
xmsinkcmpc pb_cmp iref sinkcmp vss sg13_lv_nmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u ; cascode, high output resistance

* cascode line
* A long, strongly inverted diode gives pc a Vsg about 0.3 V above the
* cascodes' own, which leaves that much across the PMOS sources and tracks
* process and temperature far better than a resistor drop.
xmsinkc pc_diode nref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit copy, 1 uA
xmpc pc_diode pc_diode vdd vdd sg13_lv_pmos w=1.5u l=10u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; strong inversion, Vsg near 0.75 V
* The line is filtered to vss, so above its corner the cascode gates and the
* folding nodes stand still against ground and rail ripple leaves only common
* -mode current from the PMOS sources, which the mirror takes out.
xrpc pc_diode pc_tia vss rhigh w=0.5u l=550u b=0 m=1 ; 1.6 MOhm
xcpc pc_tia vss cap_cmim w=36.5u l=36.5u ; 2 pF, 50 kHz corner

* post-amplifier cascode line
* A long NMOS diode like the Vref one, so nc_pa tracks Vref with about 0.2 V
* more overdrive. The pair and its cascode share about 0.38 V when slow and hot
* at 1.08 V, which leaves only a few mV each above max(Vdsat, 4 UT) + 50 mV.
xmpnc nc_pa pdiode vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit copy, 1 uA
xmnnc nc_pa nc_pa vss vss sg13_lv_nmos w=0.36u l=18u ng=1 as=0.104p ad=0.104p ps=1.3u pd=1.3u ; Vgs near Vref + 0.2 V, splits the room between pair and cascode
cw_nc_pa nc_pa vss 5f

* reference level
xmpref vref pdiode vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit copy, 1 uA
xmnref vref vref vss vss sg13_lv_nmos w=0.36u l=5u ng=1 as=0.104p ad=0.104p ps=1.3u pd=1.3u ; strong inversion, Vgs near 0.5 V
cw_vref vref vss 5f

* Vref filters
* Each reference input gets its own RC. One shared node would close a positive
* loop from tia_out through the post-amplifier's gate capacitance.
* The TIA side uses 2 pF, like the photodiode on in, so ripple that the pair's
* gate-drain capacitance couples into in and vref_tia largely cancels.
xrvref_tia vref vref_tia vss rhigh w=0.5u l=550u b=0 m=1 ; 1.6 MOhm
xcvref_tia vref_tia vss cap_cmim w=36.5u l=36.5u ; 2 pF, 42 kHz corner with the core's bypass
xrvref_pa vref vref_pa vss rhigh w=0.5u l=676u b=0 m=1 ; 2 MOhm
xcvref_pa vref_pa vss cap_cmim w=32u l=32u ; 1.5 pF, 43 kHz corner with the core's bypass
.ends bias
