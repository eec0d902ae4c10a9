* lvs_cell: nmos with an rhigh load and a MIM capacitor, as drawn by lvs_layout.py
.include lvs_load.sp

.subckt lvs_cell in out vdd vss ctop cbot
xmn out in vss vss sg13_lv_nmos w=2u l=1u ng=1
xload out vdd vss lvs_load
xc ctop cbot cap_cmim w=6u l=6u ; 55 fF
cw_out out vss 2f
.ends lvs_cell
