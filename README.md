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

RESULTS_TABLE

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
