* supply: rail current in darkness at the nominal supply
.include benches/photodiode.sp
.include circuits/wakerx.sp

vsupply supply 0 {vdd}
rsupply supply vdd 5
iref vdd iref_source 1u
rref iref_source iref 5

xpd in 0 photodiode
xdut vdd 0 iref in out vdd 0 0 0 0 wakerx
cload out 0 10f

.control
tran 20n 20u
meas tran idd avg i(vsupply) from=10u to=20u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
