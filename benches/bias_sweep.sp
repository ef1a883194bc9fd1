bias_sweep reference current from -55 C to 150 C, rising and falling, from two seeds

* SUPPLY AND LOADS
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Csupply vdd 0 1n
Vref ref 0 0.5
Rref_tia ref inp_tia 50
Rref_buffer ref inp_buffer 50
Xbias vdd 0 ibias_tia ibias_buffer bias
Xtia vdd 0 inp_tia out_tia out_tia ibias_tia opamp
Xbuffer vdd 0 inp_buffer out_buffer out_buffer ibias_buffer opamp

* SEEDS
* Signoff runs ngspice in HSPICE mode, where .dc solves every point from scratch and so follows no
* branch. The sweep is therefore a loop of operating points, each seeded with the point before.
* The opamps' inner nodes x1, x2 and tail are seeded too. Without them Newton fails on their
* high-gain nodes at many seeded points (ff_hot from 35 C up) and falls back to gmin stepping.
.param seed_bias_gate_n=0 seed_bias_gate_p=0 seed_bias_start=0 seed_bias_mid_diode=0
.param seed_bias_mid_wide=0 seed_bias_res_top=0
.param seed_tia_ibias=0 seed_tia_out=0 seed_tia_x1=0 seed_tia_x2=0 seed_tia_tail=0
.param seed_buffer_ibias=0 seed_buffer_out=0 seed_buffer_x1=0 seed_buffer_x2=0 seed_buffer_tail=0
.nodeset v(xbias.gate_n)={seed_bias_gate_n} v(xbias.gate_p)={seed_bias_gate_p} v(xbias.start)={seed_bias_start}
.nodeset v(xbias.mid_diode)={seed_bias_mid_diode} v(xbias.mid_wide)={seed_bias_mid_wide}
.nodeset v(xbias.res_top)={seed_bias_res_top}
.nodeset v(ibias_tia)={seed_tia_ibias} v(out_tia)={seed_tia_out} v(xtia.x1)={seed_tia_x1}
.nodeset v(xtia.x2)={seed_tia_x2} v(xtia.tail)={seed_tia_tail}
.nodeset v(ibias_buffer)={seed_buffer_ibias} v(out_buffer)={seed_buffer_out} v(xbuffer.x1)={seed_buffer_x1}
.nodeset v(xbuffer.x2)={seed_buffer_x2} v(xbuffer.tail)={seed_buffer_tail}

* Node damping keeps Newton from overshooting on the opamps' high-gain nodes (tt near 75 C).
.options nodedamping

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(supply) v(xbias.gate_n) v(xbias.gate_p) v(xbias.start) v(xbias.mid_diode) v(xbias.mid_wide)
save v(xbias.res_top) v(ibias_tia) v(out_tia) v(xtia.x1) v(xtia.x2) v(xtia.tail)
save v(ibias_buffer) v(out_buffer) v(xbuffer.x1) v(xbuffer.x2) v(xbuffer.tail)

* STORAGE
* Vectors made here live in the constant plot, where every later plot can find them.
let points = 42
let runs = 4
let all_direction = vector(runs*points)
let all_working = vector(runs*points)
let all_temperature = vector(runs*points)
let all_current = vector(runs*points)
let run = 0
let k = 0
let index = 0
let point_temp = 0
let volts = 0
let seed_value = 0
let supply_volts = 0
op
let supply_volts[0] = v(supply)

* SWEEPS
* direction 1 rises from -55 C and -1 falls from 150 C, in steps of 5 C. working 0 starts from the
* zero-current state with the start-up node high, working 1 from the working point.
foreach direction 1 -1
  foreach working 0 1
    let volts[0] = 0.55*$working
    alterparam seed_bias_gate_n=$&volts
    let volts[0] = supply_volts - 0.7*$working
    alterparam seed_bias_gate_p=$&volts
    let volts[0] = supply_volts - 0.02*$working
    alterparam seed_bias_start=$&volts
    let volts[0] = 0.095*$working
    alterparam seed_bias_mid_diode=$&volts
    let volts[0] = 0.15*$working
    alterparam seed_bias_mid_wide=$&volts
    let volts[0] = 0.048*$working
    alterparam seed_bias_res_top=$&volts
    foreach amplifier tia buffer
      let volts[0] = supply_volts - 1.1*$working
      alterparam seed_{$amplifier}_ibias=$&volts
      alterparam seed_{$amplifier}_out=0.5
      let volts[0] = 0.57*$working
      alterparam seed_{$amplifier}_x1=$&volts
      alterparam seed_{$amplifier}_x2=$&volts
      let volts[0] = 0.5 + 0.45*$working
      alterparam seed_{$amplifier}_tail=$&volts
    end

    let k[0] = 0
    while k < points
      let index[0] = run*points + k
      let point_temp[0] = 47.5 + $direction*(5*k - 102.5)
      reset
      option temp=$&point_temp
      echo "sweep_point $&run $&k"
      op
      let all_direction[index] = $direction
      let all_working[index] = $working
      let all_temperature[index] = point_temp
      let all_current[index] = v(xbias.res_top)

      foreach node gate_n gate_p start mid_diode mid_wide res_top
        let seed_value[0] = v(xbias.{$node})
        alterparam seed_bias_{$node}=$&seed_value
      end
      foreach amplifier tia buffer
        let seed_value[0] = v(ibias_{$amplifier})
        alterparam seed_{$amplifier}_ibias=$&seed_value
        let seed_value[0] = v(out_{$amplifier})
        alterparam seed_{$amplifier}_out=$&seed_value
        foreach node x1 x2 tail
          let seed_value[0] = v(x{$amplifier}.{$node})
          alterparam seed_{$amplifier}_{$node}=$&seed_value
        end
      end
      let k[0] = k + 1
    end
    let run[0] = run + 1
  end
end
echo "sweep_end"

* RESULTS
setplot new
let point = vector(runs*points)
setscale point
let direction = all_direction
let working = all_working
let temperature = all_temperature
let current = all_current
wrdata sweep.dat direction working temperature current
.endc
.end
