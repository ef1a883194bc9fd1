# abovefloor

abovefloor is a low-noise photodiode transimpedance front end for a microcontroller's optical-sensing
input, on SKY130 at transistor level. A transimpedance amplifier (TIA) holds the photodiode node at
0.5 V, and the photocurrent leaves that node through the feedback network into the TIA output, which
falls from 0.5 V to 0.2 V at full scale. A unity-gain buffer drives the ADC's 5 pF sampling load. A pin
selects the range: 1 MOhm for up to 300 nA, or 10 kOhm switched in parallel for up to 30 uA. It runs
from 1.62 V to 1.98 V over -40 C to 85 C.

```
                       range_low
                           |
                 +---- feedback ----+
                 |  1M || C_high    |
                 |  TG + 10k || C_low
  photodiode     |                  |
  (bench)  iin --+--[- opamp  ]-----+-- tia_out --[+ opamp ]--+-- out --> ADC, 5 pF
  10 pF    vref ----[+  (TIA) ]               +---[- buffer]--+
  0.5 V                 ^                                ^
                        | ibias_tia       ibias_buffer   |
                        +------------- bias -------------+
```

| cell | ports | file |
|---|---|---|
| `bias` | `vdd vss ibias_tia ibias_buffer` | `design/bias.sp`, self-biased beta multiplier (K = 4, weak inversion) with start-up, two 5 uA sinks |
| `opamp` | `vdd vss inp inn out ibias` | `design/opamp.sp`, two-stage Miller amplifier with a pfet_01v8_lvt input pair |
| `feedback` | `iin tia_out range_low vdd vss` | `design/feedback.sp`, 1 MOhm res_high_po and C_high, transmission gate adding 10 kOhm and C_low |
| `abovefloor` | `vdd vss iin vref range_low out` | `design/abovefloor.sp`, the top level |

`range_low` high selects the low range. It is a static CMOS level on the same supply.

## Results

Every figure below comes from `signoff run signoff/abovefloor.toml` on 2026-12-23, on the schematic
with estimated wire loads, because no block is drawn yet. The worst corner is the one closest to
the limit.

| row | limit | typical | worst (corner) | from |
|---|---|---|---|---|
| transimpedance, low range, 90% of full scale | 7.5 to 12.5 kOhm | 9.92 kOhm | 8.52 kOhm (ff_cold) | schematic |
| transimpedance, high range, 90% of full scale | 0.75 to 1.25 MOhm | 0.996 MOhm | 0.854 MOhm (ff_cold) | schematic |
| -3 dB bandwidth, low range | at least 800 kHz | 1.24 MHz | 0.97 MHz (ss_hot) | schematic |
| -3 dB bandwidth, high range | at least 80 kHz | 164 kHz | 124 kHz (ss_hot) | schematic |
| input noise, high range, 1 to 100 kHz | at most 90 pA rms | 43.6 pA | 49.4 pA (ff_hot) | schematic |
| input noise at typical (stretch) | at most 55 pA rms | 43.6 pA | | schematic |
| phase margin, TIA low range | at least 55 deg | 90.9 deg | 87.0 deg (ff_cold) | schematic |
| phase margin, TIA high range | at least 55 deg | 80.5 deg | 77.6 deg (ff_cold) | schematic |
| phase margin, buffer into 5 pF | at least 55 deg | 111 deg | 108 deg (ff_cold) | schematic |
| bias sweeps up and down, two seeds, -55 to 150 C | at most 1% | 0.10% | 0.10% (ff_cold) | schematic |
| bias initial-condition grid and extremes every 10 C | at most 1% | 0.033% | 0.097% (ff_cold) | schematic |
| start-up after 1.62 V, 1 us ramp | at most 20 us | 0.43 us | 0.65 us (ss_hot) | schematic |
| start-up after 1.62 V, 1 ms ramp | at most 20 us | 0 us | 0 us (every corner) | schematic |
| input offset sigma, 40 seeds | at most 2.5 mV | 1.28 mV | | schematic |
| supply current, low range | at most 550 uA | 359 uA | | schematic |
| supply current, high range | at most 550 uA | 359 uA | | schematic |
| main function, high range, output step over nominal | 0.75 to 1.25 | 0.996 | 0.854 (ff_cold) | schematic |
| main function, low range after the range change | 0.75 to 1.25 | 0.992 | 0.852 (ff_cold) | schematic |
| model's integrated noise against transistor .noise | at most 15% | not built | | |

The bias sweeps read 0.10% because that is Newton's tolerance between the seeds. The curves lie on
each other. The 1 ms start-up reads zero because the reference settles before the ramp reaches
1.62 V. The model, the layouts and the extracted runs are not built yet, and `signoff/pending`
lists them, so the verdict is SIGNOFF OPEN.

Budget lines that the first cut does not follow, with their reasons:
- The opamp's tail is 70 uA, not 60 uA, to reach gm1 = 640 uS. The whole front end draws 359 uA.
- The NMOS mirror runs at gm3/gm1 = 0.6, not 0.5, because its gate-source voltage must stay low
  for the buffer at 0.15 V at ff_hot. Its area is doubled to 600 um^2 a device to pay for the flicker
  noise, and the drain-gate margin there is 0.063 V (`make size`).
- The bias generator draws about 21 uA, not 30 uA.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice,
the SKY130 kit under `$PDK_ROOT` and Python 3 with numpy, matplotlib, pytest and gdstk
(`python3 -m pip install -r requirements.txt`). Only a run of `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The whole front end at typical, with its figures printed, on a fresh machine:

    python3 -m pip install -r requirements.txt && make typical

The tests:

    make test

CI (`.ci/run`) installs what it uses, builds the gm/ID tables and the sizing printout
(`make all`), runs `make test`, runs `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. One bench at one corner while designing:

    signoff sim signoff/abovefloor.toml loop --corner ff_hot

## Layout of the tree

| folder | contents |
|---|---|
| `design/` | one SPICE subcircuit a block, with the reason for each size beside the device |
| `benches/` | plain ngspice decks, one a figure group, named as in the locked limits |
| `measure/` | Python that turns bench output into figures (bandwidth, loop gain, bias sweeps and start-up) |
| `sizing/` | model headers of the corners, the gm/ID tables (`make gmid`, written to `build/gmid/`) and the sizing printout (`make size`) |
| `signoff/` | the locked limits, the configuration, and `pending` |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and a short note on each design failure met |
