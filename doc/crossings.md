# Crossings

The sign-off corners pair slow devices with slow passives at the low supply and fast
devices with fast passives at the high supply. The runs below cross those ranges once,
outside CI: fast devices at the low supply, passives at the other end from the devices,
and the high supply with the cold end of the temperature range, with the logic supply at
either end. Slow devices at 0 C and 3.0 V with slow passives are the sign-off's own
ss_cold corner and are not repeated here.

The configuration `crossings/rubis_crossings.toml` includes `signoff/rubis.toml`, so it
has the project's cells, benches and rows, and adds the corners below. CI runs only the
configurations in `signoff/`.

| crossing | MOS | vdd | temperature | res and cap | vdd_lv |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 3.0 V | 0 C | bcs | 1.08 V |
| ss_hot_bcs | ss | 3.0 V | 85 C | bcs | 1.08 V |
| ff_hot_lv | ff | 3.0 V | 85 C | bcs | 1.08 V |
| ff_hot_lv_wcs | ff | 3.0 V | 85 C | wcs | 1.08 V |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs | 1.32 V |
| ff_cold_hv | ff | 3.6 V | 0 C | bcs | 1.32 V |
| ff_cold_hv_lv108 | ff | 3.6 V | 0 C | bcs | 1.08 V |
| tt_cold_hv | tt | 3.6 V | 0 C | typical | 1.32 V |
| tt_cold_hv_lv108 | tt | 3.6 V | 0 C | typical | 1.08 V |
| ss_cold_hv | ss | 3.6 V | 0 C | wcs | 1.32 V |

The flag's trip moves furthest from vdd where the supply is high and the devices are cold
or slow, so ss_cold_hv is its worst case; the crossings at 3.6 V and 0 C were added for it.

## Run

`make crossings` runs the block benches (switches, flag, stab), the two short
whole-driver benches (testload, power) and the compliance sweep at the ten crossings, two
simulations at a time:

    signoff sim crossings/rubis_crossings.toml switches flag stab testload power compliance \
        --corner ss_cold_bcs,ss_hot_bcs,ff_hot_lv,ff_hot_lv_wcs,ff_hot_wcs,ff_cold_hv,\
        ff_cold_hv_lv108,tt_cold_hv,tt_cold_hv_lv108,ss_cold_hv -j 2 --out build/crossings

The figures below come from runs of these benches on the circuit of this landing (the
flag detector with its limiters as stacks of 10 um devices, the OTA with its cascode bias
sink as two 8 um devices), made with `signoff sim` and the same configuration: flag,
compliance, testload and stab at the four sign-off corners and the ten crossings, then
switches and power at the ten crossings, two simulations at a time. The flag bench
simulates the flag detector alone, as its schematic. Every other bench simulates the store
cell, the cascode and the OTA as extracted from their layouts (make's extraction), the
other cells as schematics, as the sign-off does ("extracted core"). The compliance sweep
took about 3 minutes a corner, the flag bench about a minute. The longer whole-driver
benches (cycles, copy, rout, settle, hold) were not run at the crossings.

## Compliance flag

The flag rows at every sign-off corner and crossing. "Before" is the detector with single
150, 120 and 40 um limiters, run on the same benches and core (the flag bench at every
corner, the compliance sweep at the sign-off corners and three crossings). The trip is
the flag bench's (schematic flag detector, vc ramped over 2 ms); the losses, the output
voltages at which the flag rises and the test loads are from the compliance and testload
benches (extracted core). Limits: trip 0.75 to 1.25 V below vdd, supply at most 2 uA,
loss at most 5 %, flag low down to 0.3 V at most, flag low into 3 kohm and high into
12 kohm.

| corner | trip below vdd, V (before) | trip below vdd, V | supply, uA | loss at the flag, 500 uA, % | loss at the flag, 31 uA, % (before) | loss at the flag, 31 uA, % | flag low down to, 500 uA / 31 uA, V | test loads, 3 k / 12 k |
|---|---|---|---|---|---|---|---|---|
| tt | 1.185 | 1.108 | 1.00 | 1.24 | 2.85 | 2.92 | 0.148 / 0.082 | low / high |
| ss_cold | 1.164 | 1.104 | 0.77 | 0.60 | 1.66 | 1.72 | 0.164 / 0.091 | low / high |
| ss_hot | 1.105 | 1.035 | 0.60 | 0.65 | 2.07 | 2.14 | 0.190 / 0.093 | low / high |
| ff_hot | 1.186 | 1.091 | 1.11 | 2.08 | 4.66 | 4.71 | 0.142 / 0.074 | low / high |
| ss_cold_bcs | 1.165 | 1.104 | 0.76 | 0.77 | not run | 2.60 | 0.147 / 0.074 | low / high |
| ss_hot_bcs | 1.105 | 1.035 | 0.59 | 0.81 | not run | 3.20 | 0.172 / 0.076 | low / high |
| ff_hot_lv | 1.054 | 0.978 | 0.74 | 1.14 | not run | 3.59 | 0.156 / 0.075 | low / high |
| ff_hot_lv_wcs | 1.053 | 0.978 | 0.75 | 0.91 | not run | 2.39 | 0.174 / 0.092 | low / high |
| ff_hot_wcs | 1.186 | 1.091 | 1.12 | 1.67 | 3.12 | 3.15 | 0.160 / 0.091 | low / high |
| ff_cold_hv | 1.243 | 1.156 | 1.53 | 2.11 | 3.82 | 3.90 | 0.124 / 0.073 | low / high |
| ff_cold_hv_lv108 | 1.244 | 1.156 | 1.48 | 2.11 | not run | 3.90 | 0.124 / 0.073 | low / high |
| tt_cold_hv | 1.263 | 1.180 | 1.37 | 1.71 | 3.00 | 3.07 | 0.137 / 0.081 | low / high |
| tt_cold_hv_lv108 | 1.263 | 1.180 | 1.31 | 1.71 | not run | 3.08 | 0.137 / 0.081 | low / high |
| ss_cold_hv | 1.289 | 1.209 | 1.22 | 1.36 | not run | 2.45 | 0.149 / 0.090 | low / high |

Every flag row is met at every corner and crossing. The detector before this landing
missed the trip window at three crossings (1.263 V at tt_cold_hv and tt_cold_hv_lv108,
1.289 V at ss_cold_hv) and sat 7 mV inside it at ff_cold_hv. The trip moved 0.06 to
0.10 V toward the centre of its window everywhere: 0.98 to 1.21 V below vdd, against 1.05
to 1.29 V. The worst margin is now ss_cold_hv, 41 mV from the 1.25 V edge.

The price is current lost at the flag: 0.03 to 0.08 % more at 31 uA and 0.06 to 0.16 % at
500 uA. The binding figure is 31 uA at ff_hot, 4.71 % against 4.66 % before. On the knee
at 31 uA, where vc climbs at 0.35 to 0.6 V/us, the flag now rises 0.05 to 0.06 V of vc
after its static trip, against 0.08 to 0.12 V before, so at ff_hot the vc at which the flag
rises in the sweep moved by only 0.02 V while the trip moved by 0.095 V. At ff_hot the
sweep loses about 0.27 % more of 31 uA for each further 0.1 V that the flag moves toward
vdd: a trip 1.0 V below vdd there would lose about 4.95 %. The flag detector's supply
current fell at every corner (1.53 uA at most, at ff_cold_hv). In hand runs of the
detector alone with vc ramped at 0.54 V/us, the supply shows a spike of 2 to 4 uA for
about 10 ns as the second stage charges its output; the flag row judges the slow ramp.

## Block and short whole-driver rows

The five crossings at the low supply or with the passives against the devices:

| bench | row | limit | ss_cold_bcs | ss_hot_bcs | ff_hot_lv | ff_hot_lv_wcs | ff_hot_wcs | result |
|---|---|---|---|---|---|---|---|---|
| stab | phase margin in storage, 500 uA | at least 50 deg | 53.7 | 57.7 | 56.5 | 56.1 | 56.0 | met |
| stab | phase margin in storage, 31 uA | at least 50 deg | 62.7 | 64.4 | 64.0 | 65.7 | 65.7 | met |
| stab | phase margin in stimulation, 500 uA | at least 50 deg | 84.7 | 85.4 | 85.3 | 84.6 | 84.1 | met |
| stab | phase margin in stimulation, 31 uA | at least 50 deg | 67.8 | 71.0 | 70.3 | 69.7 | 69.4 | met |
| stab | inner loop phase margin | at least 65 deg | 81.2 | 82.8 | 82.4 | 81.6 | 81.5 | met |
| switches | S1 on-resistance | at most 500 ohm | 408 | 444 | 264 | 264 | 125 | met |
| switches | Sdac on-resistance | at most 500 ohm | 313 | 343 | 233 | 233 | 104 | met |
| switches | S2 on-resistance | at most 80 ohm | 56.5 | 76.5 | 66.5 | 66.5 | 57.0 | met |
| switches | step on g from S1, 31 uA | within 0.35 mV | 0.235 | 0.062 | 0.536 | 0.564 | 1.069 | missed at ff_hot_lv, ff_hot_lv_wcs, ff_hot_wcs |
| switches | step on g from Sbp, 31 uA | within 0.2 mV | -0.263 | -0.236 | -0.340 | -0.291 | -0.399 | missed at every crossing |
| power | quiescent power | at most 80 uW (at 3.3 V, tt) | 53.2 | 52.3 | 53.7 | 54.0 | 68.3 | met |

The five crossings at 3.6 V and 0 C:

| bench | row | limit | ff_cold_hv | ff_cold_hv_lv108 | tt_cold_hv | tt_cold_hv_lv108 | ss_cold_hv | result |
|---|---|---|---|---|---|---|---|---|
| stab | phase margin in storage, 500 uA | at least 50 deg | 52.9 | 52.9 | 53.6 | 53.6 | 54.4 | met |
| stab | phase margin in storage, 31 uA | at least 50 deg | 62.2 | 62.2 | 63.3 | 63.3 | 64.4 | met |
| stab | phase margin in stimulation, 500 uA | at least 50 deg | 84.1 | 84.1 | 83.7 | 83.7 | 83.4 | met |
| stab | phase margin in stimulation, 31 uA | at least 50 deg | 66.6 | 66.6 | 66.9 | 66.9 | 67.3 | met |
| stab | inner loop phase margin | at least 65 deg | 80.6 | 80.6 | 80.3 | 80.3 | 80.2 | met |
| switches | S1 on-resistance | at most 500 ohm | 94 | 94 | 110 | 110 | 130 | met |
| switches | Sdac on-resistance | at most 500 ohm | 82 | 82 | 99 | 99 | 121 | met |
| switches | S2 on-resistance | at most 80 ohm | 43.5 | 43.5 | 46.5 | 46.5 | 49.3 | met |
| switches | step on g from S1, 31 uA | within 0.35 mV | 1.162 | 1.162 | 0.977 | 0.977 | 0.822 | missed at every crossing |
| switches | step on g from Sbp, 31 uA | within 0.2 mV | -0.515 | -0.515 | -0.451 | -0.451 | -0.395 | missed at every crossing |
| power | quiescent power | at most 80 uW (at 3.3 V, tt) | 70.2 | 70.2 | 69.2 | 69.2 | 68.1 | met |

Every row is met at every crossing except the two pedestal rows, which stand open in
`signoff/pending` for the extracted store cell at the sign-off corners too (0.13 to 1.09
mV and -0.22 to -0.49 mV there): the step on g from S1 misses at every crossing but
ss_cold_bcs and ss_hot_bcs (1.162 mV at ff_cold_hv, the largest), and the step from Sbp at
every crossing (-0.515 mV at ff_cold_hv). At the four sign-off corners the stab bench
gives the five phase margins of the previous OTA within 0.02 degree (54.38 degrees in
storage at 500 uA at ss_cold, the lowest). The quiescent power's limit applies at 3.3 V
and tt; at the crossings the figure is printed only. The storage phase margin at 500 uA is
narrowest at ff_cold_hv, 52.9 degrees against 54.4 at the sign-off's worst corner
(ss_cold), and S2's on-resistance at ss_hot_bcs, 76.5 ohm of 80, the same as at ss_hot.

## Power bench at ss_cold_bcs

In an earlier run, with the phase logic as kit transistors and the first S1, the power
bench stopped at ss_cold_bcs with "timestep too small" at 9.3 us, on a clock edge of the
storage-to-hold sequence (node `out`); a 10 ns largest step and 1 fF on every node only
moved the stop. With the phase logic event-driven, as the power bench now runs it, the
crossing runs through.
