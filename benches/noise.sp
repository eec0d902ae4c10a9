* noise: input-referred current noise at the follower outputs, 1 kHz to 2 MHz
.include benches/photodiode.sp
.include circuits/wakerx.sp

vsupply supply 0 {vdd}
rsupply supply vdd 5
iref vdd iref_source 1u
rref iref_source iref 5

xpd in 0 photodiode
isignal in 0 dc 0 ac 1
xdut vdd 0 iref in out vdd 0 0 0 0 wakerx
cload out 0 10f

.control
noise v(xdut.xchain.cmp_p, xdut.xchain.cmp_n) isignal dec 40 1k 2meg 1
setplot noise2
let inoise_na = inoise_total * 1e9
let onoise_uv = onoise_total * 1e6
echo "inoise_na = $&inoise_na"
echo "onoise_uv = $&onoise_uv"
.endc
.end
