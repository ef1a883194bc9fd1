abovefloor supply current after power-up, both ranges

* LOW RANGE
Vsupply_low supply_low 0 pwl(0 0 10u {vdd})
Rsupply_low supply_low vdd_low 1
Cdecouple_low vdd_low 0 100n
Vref_low ref_low 0 0.5
Rref_low ref_low vref_low 50
Vrange_low range_src_low 0 pwl(0 0 10u {vdd})
Rrange_low range_src_low range_low 100
Iphoto_low 0 iin_low 0
Cdiode_low iin_low 0 10p
Xlow vdd_low 0 iin_low vref_low range_low out_low abovefloor
Cadc_low out_low 0 5p

* HIGH RANGE
Vsupply_high supply_high 0 pwl(0 0 10u {vdd})
Rsupply_high supply_high vdd_high 1
Cdecouple_high vdd_high 0 100n
Vref_high ref_high 0 0.5
Rref_high ref_high vref_high 50
Vrange_high range_src_high 0 0
Rrange_high range_src_high range_high 100
Iphoto_high 0 iin_high 0
Cdiode_high iin_high 0 10p
Xhigh vdd_high 0 iin_high vref_high range_high out_high abovefloor
Cadc_high out_high 0 5p

.include design/abovefloor.sp

.control
save i(Vsupply_low) i(Vsupply_high) v(out_low) v(out_high)

* The operating point is skipped and the supply ramps from 0 V, so the idle current is that of a real power-up.
tran 50n 200u 0 200n uic
meas tran idd_low avg i(Vsupply_low) from=180u to=200u
meas tran idd_high avg i(Vsupply_high) from=180u to=200u
meas tran out_low_v avg v(out_low) from=180u to=200u
meas tran out_high_v avg v(out_high) from=180u to=200u
let idd_low_ua = -idd_low * 1e6
let idd_high_ua = -idd_high * 1e6
echo "idd_low_ua = $&idd_low_ua"
echo "idd_high_ua = $&idd_high_ua"
echo "out_low_idle_v = $&out_low_v"
echo "out_high_idle_v = $&out_high_v"
.endc
.end
