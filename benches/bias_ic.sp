bias_ic reference current released from a grid of initial conditions, and from its extremes every 10 C

* SUPPLY AND LOADS
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Csupply vdd 0 1n
Vref ref 0 0.5
Rref_tia ref inp_tia 50
Rref_buffer ref inp_buffer 50
Xbias vdd 0 ibias_tia ibias_buffer bias
Xtia vdd 0 inp_tia out_tia out_tia ibias_tia opamp
Xbuf vdd 0 inp_buffer out_buffer out_buffer ibias_buffer opamp

* SECOND COPY, START-UP NODE HELD
Rsupply_held supply vdd_held 1
Csupply_held vdd_held 0 1n
Rref_held_tia ref inp_held_tia 50
Rref_held_buffer ref inp_held_buffer 50
Xbias_held vdd_held 0 ibias_held_tia ibias_held_buffer bias
Xtia_held vdd_held 0 inp_held_tia out_held_tia out_held_tia ibias_held_tia opamp
Xbuf_held vdd_held 0 inp_held_buffer out_held_buffer out_held_buffer ibias_held_buffer opamp

* TEMPERATURE PROBE
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1k

* INITIAL CONDITIONS
* The operating point of each transient holds these nodes, and t = 0 releases them. The first copy
* leaves its start-up node free, the second holds it too.
.param ic_gate_n=0 ic_gate_p=0 ic_held_gate_n=0 ic_held_gate_p=0 ic_held_start=0
.ic v(xbias.gate_n)={ic_gate_n} v(xbias.gate_p)={ic_gate_p}
.ic v(xbias_held.gate_n)={ic_held_gate_n} v(xbias_held.gate_p)={ic_held_gate_p} v(xbias_held.start)={ic_held_start}
.nodeset v(xbias.gate_n)=0.55 v(xbias.gate_p)={vdd-0.7} v(xbias_held.gate_n)=0.55 v(xbias_held.gate_p)={vdd-0.7}
.options nodedamping

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xbias.res_top) v(xbias.gate_n) v(xbias.gate_p) v(xbias_held.res_top) v(xbias_held.gate_n)
save v(xbias_held.gate_p) v(xbias_held.start) v(temperature) v(supply)

* STORAGE
* kind 0 is the grid at the corner's temperature, kind 1 an extreme at a swept temperature.
let runs = 36 + 22*4
let all_kind = vector(runs)
let all_temperature = vector(runs)
let all_ic_gate_n = vector(runs)
let all_ic_gate_p = vector(runs)
let all_initial_gate_n = vector(runs)
let all_initial_gate_p = vector(runs)
let all_final = vector(runs)
let all_dc = vector(runs)
let all_ic_held_gate_n = vector(runs)
let all_ic_held_gate_p = vector(runs)
let all_ic_held_start = vector(runs)
let all_initial_held_gate_n = vector(runs)
let all_initial_held_gate_p = vector(runs)
let all_initial_held_start = vector(runs)
let all_held_final = vector(runs)
let all_held_dc = vector(runs)
let run = 0
let dc_current = 0
let held_dc_current = 0
let supply_volts = 0
let volts = 0
let last = 0

* GRID AT THE CORNER TEMPERATURE
* The held copy takes the same grid with its start-up node high, so its injector starts off.
op
let dc_current[0] = v(xbias.res_top)
let held_dc_current[0] = v(xbias_held.res_top)
let supply_volts[0] = v(supply)
foreach gate_n 0 0.2 0.4 0.6 0.8 1
  foreach gate_p 0 0.2 0.4 0.6 0.8 1
    let volts[0] = $gate_n*supply_volts
    alterparam ic_gate_n=$&volts
    alterparam ic_held_gate_n=$&volts
    let volts[0] = $gate_p*supply_volts
    alterparam ic_gate_p=$&volts
    alterparam ic_held_gate_p=$&volts
    alterparam ic_held_start=$&supply_volts
    reset
    tran 20n 10u
    let all_kind[run] = 0
    let all_ic_gate_n[run] = $gate_n*supply_volts
    let all_ic_gate_p[run] = $gate_p*supply_volts
    let all_ic_held_gate_n[run] = $gate_n*supply_volts
    let all_ic_held_gate_p[run] = $gate_p*supply_volts
    let all_ic_held_start[run] = supply_volts
    let all_dc[run] = dc_current
    let all_held_dc[run] = held_dc_current
    let last[0] = length(time) - 1
    let all_temperature[run] = v(temperature)[0]
    let all_initial_gate_n[run] = v(xbias.gate_n)[0]
    let all_initial_gate_p[run] = v(xbias.gate_p)[0]
    let all_initial_held_gate_n[run] = v(xbias_held.gate_n)[0]
    let all_initial_held_gate_p[run] = v(xbias_held.gate_p)[0]
    let all_initial_held_start[run] = v(xbias_held.start)[0]
    let all_final[run] = v(xbias.res_top)[last]
    let all_held_final[run] = v(xbias_held.res_top)[last]
    let run = run + 1
  end
end

* EXTREMES EVERY 10 C
* The first copy takes the four corners of the grid. The held copy takes the zero-current state and
* the full-current state, each with its start-up node low and high.
foreach celsius -55 -45 -35 -25 -15 -5 5 15 25 35 45 55 65 75 85 95 105 115 125 135 145 150
  reset
  option temp=$celsius
  op
  let dc_current[0] = v(xbias.res_top)
  let held_dc_current[0] = v(xbias_held.res_top)
  foreach gate_n 0 1
    foreach gate_p 0 1
      let volts[0] = $gate_n*supply_volts
      alterparam ic_gate_n=$&volts
      alterparam ic_held_gate_n=$&volts
      let volts[0] = (1-$gate_n)*supply_volts
      alterparam ic_held_gate_p=$&volts
      let volts[0] = $gate_p*supply_volts
      alterparam ic_gate_p=$&volts
      alterparam ic_held_start=$&volts
      reset
      option temp=$celsius
      tran 20n 10u
      let all_kind[run] = 1
      let all_ic_gate_n[run] = $gate_n*supply_volts
      let all_ic_gate_p[run] = $gate_p*supply_volts
      let all_ic_held_gate_n[run] = $gate_n*supply_volts
      let all_ic_held_gate_p[run] = (1-$gate_n)*supply_volts
      let all_ic_held_start[run] = $gate_p*supply_volts
      let all_dc[run] = dc_current
      let all_held_dc[run] = held_dc_current
      let last[0] = length(time) - 1
      let all_temperature[run] = v(temperature)[0]
      let all_initial_gate_n[run] = v(xbias.gate_n)[0]
      let all_initial_gate_p[run] = v(xbias.gate_p)[0]
      let all_initial_held_gate_n[run] = v(xbias_held.gate_n)[0]
      let all_initial_held_gate_p[run] = v(xbias_held.gate_p)[0]
      let all_initial_held_start[run] = v(xbias_held.start)[0]
      let all_final[run] = v(xbias.res_top)[last]
      let all_held_final[run] = v(xbias_held.res_top)[last]
      let run = run + 1
    end
  end
end
echo "ic_end $&run"

* RESULTS
setplot new
let index = vector(runs)
setscale index
let kind = all_kind
let temp_c = all_temperature
let ic_gate_n = all_ic_gate_n
let ic_gate_p = all_ic_gate_p
let initial_gate_n = all_initial_gate_n
let initial_gate_p = all_initial_gate_p
let final = all_final
let dc = all_dc
let ic_held_gate_n = all_ic_held_gate_n
let ic_held_gate_p = all_ic_held_gate_p
let ic_held_start = all_ic_held_start
let initial_held_gate_n = all_initial_held_gate_n
let initial_held_gate_p = all_initial_held_gate_p
let initial_held_start = all_initial_held_start
let held_final = all_held_final
let held_dc = all_held_dc
wrdata releases.dat kind temp_c ic_gate_n ic_gate_p initial_gate_n initial_gate_p final dc ic_held_gate_n ic_held_gate_p ic_held_start initial_held_gate_n initial_held_gate_p initial_held_start held_final held_dc
.endc
.end
