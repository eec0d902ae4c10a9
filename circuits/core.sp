* core: TIA and post-amplifier with local bypass
.include tia.sp
.include postamp.sp

* The post-amplifier has its own supply pin (vdd_pa), so its rail path can be
* measured apart from the TIA's. The top level joins the two.
.subckt core vdd vdd_pa vss in vref_tia vref_pa tia_out fb outp outn nb_tia pb_tia pc_tia nb_pa pb_pa nc_pa

* amplifiers
xtia vdd vss in vref_tia tia_out fb nb_tia pb_tia pc_tia tia
xpa vdd_pa vss tia_out vref_pa outp outn nb_pa pb_pa nc_pa postamp

* PMOS line bypass
xcpb_tia pb_tia vdd cap_cmim w=12u l=12u ; 220 fF
xcpc_tia pc_tia vss cap_cmim w=12u l=12u ; 220 fF, the cascode line is held to ground
xcpb_pa pb_pa vdd_pa cap_cmim w=16u l=16u ; 380 fF, the line's only bypass

* NMOS line and Vref bypass
xcnb_tia nb_tia vss cap_cmim w=12u l=12u ; 220 fF
xcnb_pa nb_pa vss cap_cmim w=12u l=12u ; 220 fF
xcnc_pa nc_pa vss cap_cmim w=12u l=12u ; 220 fF
xcvref_tia vref_tia vss cap_cmim w=6u l=6u ; 55 fF, part of the Vref filter
xcvref_pa vref_pa vss cap_cmim w=6u l=6u ; 55 fF, part of the Vref filter

* supply bypass
xcsupply vdd vss cap_cmim w=30u l=30u ; 1.35 pF

* output load
* C_F was set with 200 fF on tia_out, about half of it from this capacitor.
* It also filters the ripple current that reaches tia_out at 10 MHz, so it
* stays although a smaller C_F without it would give more bandwidth.
xcout tia_out vss cap_cmim w=8u l=8u ; 95 fF

.ends core
