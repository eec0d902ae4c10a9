* lvs_load: rhigh pull-up of lvs_cell
.subckt lvs_load out vdd vss
xr out vdd vss rhigh w=0.5u l=5u b=0 m=1 ; 15 kOhm
.ends lvs_load
