* headroom: Vds and Vdsat of every tail, sink, source, cascode and pair, from a dark transient
.include benches/photodiode.sp
.include circuits/wakerx.sp

vsupply supply 0 {vdd}
rsupply supply vdd 5
iref vdd iref_source 1u
rref iref_source iref 5

xpd in 0 photodiode
xdut vdd 0 iref in out wakerx
cload out 0 10f
bfour_ut four_ut 0 v=4*1.380649e-23*(temper+273.15)/1.602176634e-19

.control
tran 20n 20u
let four_ut = v(four_ut)[length(v(four_ut)) - 1]
echo "four_ut $&four_ut" > headroom.dat

* Diodes are saturated by construction. The comparator's gain stage, inverter and hysteresis
* switches sit at a rail in each output state, so they are left out.

* nmos
let vds = @n.xdut.xchain.xbias.xmsinkp.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xbias.xmsinkp.nsg13_lv_nmos[vdss]
echo "xbias.xmsinkp $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xbias.xmsinkpc.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xbias.xmsinkpc.nsg13_lv_nmos[vdss]
echo "xbias.xmsinkpc $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xbias.xmsinkc.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xbias.xmsinkc.nsg13_lv_nmos[vdss]
echo "xbias.xmsinkc $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xtia.xm1.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xcore.xtia.xm1.nsg13_lv_nmos[vdss]
echo "xcore.xtia.xm1 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xtia.xm2.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xcore.xtia.xm2.nsg13_lv_nmos[vdss]
echo "xcore.xtia.xm2 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xtia.xmtail.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xcore.xtia.xmtail.nsg13_lv_nmos[vdss]
echo "xcore.xtia.xmtail $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xtia.xmout.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xcore.xtia.xmout.nsg13_lv_nmos[vdss]
echo "xcore.xtia.xmout $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xpa.xm1.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xcore.xpa.xm1.nsg13_lv_nmos[vdss]
echo "xcore.xpa.xm1 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xpa.xm2.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xcore.xpa.xm2.nsg13_lv_nmos[vdss]
echo "xcore.xpa.xm2 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xpa.xmtail.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xcore.xpa.xmtail.nsg13_lv_nmos[vdss]
echo "xcore.xpa.xmtail $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xpa.xmc1.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xcore.xpa.xmc1.nsg13_lv_nmos[vdss]
echo "xcore.xpa.xmc1 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xpa.xmc2.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xcore.xpa.xmc2.nsg13_lv_nmos[vdss]
echo "xcore.xpa.xmc2 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xfollow_p.xm2.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xfollow_p.xm2.nsg13_lv_nmos[vdss]
echo "xfollow_p.xm2 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xfollow_n.xm2.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xchain.xfollow_n.xm2.nsg13_lv_nmos[vdss]
echo "xfollow_n.xm2 $&vds $&vdss" >> headroom.dat

* pmos
let vds = @n.xdut.xchain.xbias.xmpref.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xbias.xmpref.nsg13_lv_pmos[vdss]
echo "xbias.xmpref $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xbias.xmpnc.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xbias.xmpnc.nsg13_lv_pmos[vdss]
echo "xbias.xmpnc $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xtia.xmsrc1.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcore.xtia.xmsrc1.nsg13_lv_pmos[vdss]
echo "xcore.xtia.xmsrc1 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xtia.xmsrc2.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcore.xtia.xmsrc2.nsg13_lv_pmos[vdss]
echo "xcore.xtia.xmsrc2 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xtia.xmcas1.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcore.xtia.xmcas1.nsg13_lv_pmos[vdss]
echo "xcore.xtia.xmcas1 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xtia.xmcas2.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcore.xtia.xmcas2.nsg13_lv_pmos[vdss]
echo "xcore.xtia.xmcas2 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xpa.xmbleed1.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcore.xpa.xmbleed1.nsg13_lv_pmos[vdss]
echo "xcore.xpa.xmbleed1 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcore.xpa.xmbleed2.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcore.xpa.xmbleed2.nsg13_lv_pmos[vdss]
echo "xcore.xpa.xmbleed2 $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcmp.xtail_p.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcmp.xtail_p.nsg13_lv_pmos[vdss]
echo "xcmp.xtail_p $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcmp.xtail_n.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcmp.xtail_n.nsg13_lv_pmos[vdss]
echo "xcmp.xtail_n $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcmp.xinput_p.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcmp.xinput_p.nsg13_lv_pmos[vdss]
echo "xcmp.xinput_p $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcmp.xinput_n.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcmp.xinput_n.nsg13_lv_pmos[vdss]
echo "xcmp.xinput_n $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcmp.xoffset.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcmp.xoffset.nsg13_lv_pmos[vdss]
echo "xcmp.xoffset $&vds $&vdss" >> headroom.dat
let vds = @n.xdut.xchain.xcmp.xhyst.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xchain.xcmp.xhyst.nsg13_lv_pmos[vdss]
echo "xcmp.xhyst $&vds $&vdss" >> headroom.dat
.endc
.end
