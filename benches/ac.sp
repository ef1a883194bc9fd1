abovefloor ac bandwidth with the 10 pF photodiode, both ranges

* LOW RANGE
Vsupply_low supply_low 0 {vdd}
Rsupply_low supply_low vdd_low 1
Cdecouple_low vdd_low 0 100n
Vref_low ref_low 0 0.5
Rref_low ref_low vref_low 50
Vrange_low range_src_low 0 {vdd}
Rrange_low range_src_low range_low 100
Iphoto_low 0 iin_low dc 0 ac 1
Cdiode_low iin_low 0 10p
Xlow vdd_low 0 iin_low vref_low range_low out_low abovefloor
Cadc_low out_low 0 5p

* HIGH RANGE
Vsupply_high supply_high 0 {vdd}
Rsupply_high supply_high vdd_high 1
Cdecouple_high vdd_high 0 100n
Vref_high ref_high 0 0.5
Rref_high ref_high vref_high 50
Vrange_high range_src_high 0 0
Rrange_high range_src_high range_high 100
Iphoto_high 0 iin_high dc 0 ac 1
Cdiode_high iin_high 0 10p
Xhigh vdd_high 0 iin_high vref_high range_high out_high abovefloor
Cadc_high out_high 0 5p

.include design/abovefloor.sp

.control
save v(out_low) v(out_high)
set wr_singlescale
set wr_vecnames
option numdgt=7

* Each copy has its own AC source, so each output carries the sum of one copy only.
ac dec 50 100 100meg
wrdata ac_ranges.txt v(out_low) v(out_high)
.endc
.end
