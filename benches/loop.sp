abovefloor loop gain: TIA in both ranges and the output buffer, Tian probes at the amplifier outputs

* SUPPLY AND SOURCES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vref vref_source 0 0.5
rref vref_source vref 50
vrange range_low 0 {vdd}
* The photocurrent enters iin, so the TIA output falls and sinks it.
iphoto 0 iin 0
cphoto iin 0 10p

* FRONT END, WIRED AS IN ABOVEFLOOR
Xbias vdd 0 ibias_tia ibias_buffer bias
Xtia vdd 0 vref iin tia_amp ibias_tia opamp
Xfb iin tia_out range_low vdd 0 feedback
Xbuf vdd 0 tia_out out buffer_amp ibias_buffer opamp
cload out 0 5p

* PROBES
* Each pair breaks its loop at the amplifier output with no DC of its own.
vprobe_tia tia_out tia_amp dc 0 ac 0
iprobe_tia 0 tia_out dc 0 ac 0
vprobe_buffer out buffer_amp dc 0 ac 0
iprobe_buffer 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let supply_dc = v(supply)
set supply_value = "$&supply_dc"

* RANGES AND OPERATING POINTS
* The zero and 90% full-scale points are both probed, so the second stage is seen at the top and
* at the bottom of its output range.
foreach low 1 0
  if $low = 1
    alter vrange dc = $supply_value
    set range = low
    set full = 27e-6
  else
    alter vrange dc = 0
    set range = high
    set full = 270e-9
  end
  foreach loaded 0 1
    if $loaded = 1
      alter iphoto dc = $full
      set point = full
    else
      alter iphoto dc = 0
      set point = zero
    end

    alter vprobe_tia acmag = 1
    ac dec 20 100 1g
    wrdata tia_{$range}_{$point}_v.dat v(tia_amp) v(tia_out) i(vprobe_tia)
    alter vprobe_tia acmag = 0
    alter iprobe_tia acmag = 1
    ac dec 20 100 1g
    wrdata tia_{$range}_{$point}_i.dat v(tia_amp) v(tia_out) i(vprobe_tia)
    alter iprobe_tia acmag = 0

    alter vprobe_buffer acmag = 1
    ac dec 20 100 1g
    wrdata buffer_{$range}_{$point}_v.dat v(buffer_amp) v(out) i(vprobe_buffer)
    alter vprobe_buffer acmag = 0
    alter iprobe_buffer acmag = 1
    ac dec 20 100 1g
    wrdata buffer_{$range}_{$point}_i.dat v(buffer_amp) v(out) i(vprobe_buffer)
    alter iprobe_buffer acmag = 0
  end
end
.endc
.end
