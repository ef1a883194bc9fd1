abovefloor input offset with no photocurrent, high range, one mismatch sample

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Cdecouple vdd 0 100n
Vref ref 0 0.5
Rref ref vref 50
Vrange range_src 0 0
Rrange range_src range_low 100
Iphoto 0 iin 0
Cdiode iin 0 10p
Xdut vdd 0 iin vref range_low out abovefloor
Cadc out 0 5p

.include design/abovefloor.sp

.control
save v(out) v(vref) v(xdut.tia_out)
dc Iphoto 0 1n 1n
let vos = (v(out)[0] - v(vref)[0]) * 1000
let vos_tia = (v(xdut.tia_out)[0] - v(vref)[0]) * 1000
echo "vos_mv = $&vos"
echo "vos_tia_mv = $&vos_tia"
.endc
.end
