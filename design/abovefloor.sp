.subckt abovefloor vdd vss iin vref range_low out
Xbias vdd vss ibias_tia ibias_buffer bias
Xtia vdd vss vref iin tia_out ibias_tia opamp
Xfb iin tia_out range_low vdd vss feedback
Xbuf vdd vss tia_out out out ibias_buffer opamp
.ends abovefloor
