# Crossed corners

The locked corners pair slow devices with cold, low supply and high
passives, and fast devices with hot, high supply and low passives. Seven
crossings that the specification's ranges allow were run once outside CI,
before servo_core was drawn, so with its schematic,
each with the short benches of every block: op, amp_loop, servo_loop,
settle_loop, integ_loop, startup, dcr, leak (always at 85 C), noise,
cmgain, supply, bias_element and channel. Nothing stopped working and no
row was missed. The bias elements read as open at -40 C, where their
current is below what the simulator resolves; their row is judged hot,
where the element is weakest.

The corners are the following.

| corner           | process | VDD    | temperature | passives |
|------------------|---------|--------|-------------|----------|
| ss_cold_low      | ss      | 1.62 V | -40 C       | low      |
| ss_cold_high     | ss      | 1.62 V | -40 C       | high     |
| ff_hot_low_vdd   | ff      | 1.62 V | 85 C        | low      |
| ff_cold_high_vdd | ff      | 1.98 V | -40 C       | low      |
| ss_hot_high_vdd  | ss      | 1.98 V | 85 C        | high     |
| tt_cold          | tt      | 1.8 V  | -40 C       | typical  |
| tt_hot           | tt      | 1.8 V  | 85 C        | typical  |

The main figures at each are these (phase margins are the lowest of the
amplifier, servo, SETTLE and integrator loops in either range).

| corner           | lowest PM | R_eff +/-     | leak at 85 C | supply  | edges | delay 1 mV / 3 mV | bias elements |
|------------------|-----------|---------------|--------------|---------|-------|-------------------|---------------|
| ss_cold_low      | 74.7 deg  | 84.0 / 85.6 G | 0.035 pA     | 48.9 uA | 20/20 | 5.9 / 7.0 us      | open          |
| ss_cold_high     | 80.4 deg  | 50.9 / 52.7 G | 0.032 pA     | 33.5 uA | 20/20 | 9.0 / 7.5 us      | open          |
| ff_hot_low_vdd   | 74.3 deg  | 75.8 / 57.0 G | 0.052 pA     | 56.1 uA | 20/20 | 11.8 / 11.9 us    | 2969 / 705 G  |
| ff_cold_high_vdd | 73.5 deg  | 37.8 / 35.0 G | 0.052 pA     | 43.0 uA | 20/20 | 5.3 / 5.9 us      | open          |
| ss_hot_high_vdd  | 78.2 deg  | 45.4 / 40.0 G | 0.034 pA     | 45.5 uA | 20/20 | 7.4 / 7.0 us      | 31617 / 6877 G|
| tt_cold          | 76.0 deg  | 35.8 / 33.5 G | 0.045 pA     | 36.4 uA | 20/20 | 6.3 / 6.5 us      | open          |
| tt_hot           | 76.5 deg  | 57.7 / 47.3 G | 0.045 pA     | 49.5 uA | 20/20 | 6.0 / 6.8 us      | 9118 / 2082 G |

The closest figure to its limit is the supply current of 56.1 uA at ff,
85 C and 1.62 V against 60 uA. The figures come from `signoff sim
signoff/crossed/crossed.toml BENCH --corner NAME` for each bench and
corner above, with the PWL servo clock of the note on lost servo pulses.
